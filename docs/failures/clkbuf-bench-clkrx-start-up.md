# clkbuf delay-trim bench: duty read from a clkrx that had not settled

- Symptom: the first version of benches/clkbuf_dly_tb.sp read ck's duty at slow as 52.6 % at
  code 0 growing to 54.2 % at code 15, and a four-stage candidate of the delay line as 58 ps
  apart between ck's rising and falling delays at code 15 (duty near 56 %), while
  benches/clkpath_tb.sp (read after 14 ns) gave 50.9 % at code 0. Design-time runs, slow.
- Cause: the sources started at their first level (in_p low, in_n high), so the operating point
  charged clkrx's coupling caps to a mean the running clock does not have, and clkrx's
  self-bias loop (17 ns open loop) had not settled when the bench read its edges (9..12 ns):
  clkrx's outputs were 51.6 % and 45.7 % high there. The loaded delay nodes at slow shrink the
  shorter phase further, the more so the more load a node carries, so the error grew with the
  code and with fewer, more loaded stages.
- Fix: a step in series with each source holds both sides at the common mode until the first
  edge (as benches/model_clkdly.sp does), so the operating point starts clkrx near its running
  state: duty 49.3..49.7 % at slow over all 16 codes, the mean delays within 1 ps of the first
  version's. The four-stage candidate, run again with the fix (codes 0, 1, 2, 8, 15), gave
  49.3..49.9 % at slow and 49.7..50.3 % at typical. The duty figures of the other candidates
  tried before the fix (pfet-switched units beside the nfet-switched ones, delay inverters at
  Wp/Wn 2.4 and 3) were not run again.
