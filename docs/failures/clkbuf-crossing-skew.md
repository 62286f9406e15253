# clkbuf: ck/ck_b crossing skew above 10 ps at 150 mV

- Symptom: after the wire estimates were added (10 fF on clkrx's outputs, 2 fF at clkrx's gate
  nodes), ck/ck_b crossing skew was 10.4 ps at 150 mV per side, typical (benches/clkpath_tb.sp).
- Cause: ck rising goes through pull-down, pull-up, pull-down, pull-up from in_p's edge while
  ck_b falling goes through the opposite mix from in_n's edge; at a small input the stage-1
  pull-up/pull-down mismatch does not cancel and the weak cross-coupled pair (0.42/0.84 um)
  between clkbuf's middle nodes was too weak to pull the two crossings together.
- Fix: cross-coupled pair to Wn/Wp = 1/2 um (40 % of the first stage): skew 4.7 ps at 150 mV,
  1.8 ps at 250 mV, for about 10 ps more delay.
