# clkrx: first cut too slow (D_rx about 307 ps)

- Symptom: clkrx with three stages (stage 1 Wn/Wp = 1/2 um) into a two-stage clkbuf gave
  D_rx = 307 ps at typical, 250 mV per side, in a scratch bench of clkrx and clkbuf with cap loads.
- Cause: stage 1 works as a linear amplifier (about 125 mV each way at its gate): its output
  edge is set by gm/C, and a weak stage (25 uA at the trip point) loaded by an equal stage 2 was
  slow (about 90 ps a stage for stages 1 and 2); the third stage added another inverter delay.
- Fix: stage 1 sized up to Wn/Wp = 2.2/7 um (input capacitance kept under 15 fF per side), stage 2
  made the output stage (two stages, out follows in_p), clkbuf's first stage 2.5/5 um:
  D_rx = 209 ps before the wire estimates were added, 253 ps with them (benches/clkpath_tb.sp).
