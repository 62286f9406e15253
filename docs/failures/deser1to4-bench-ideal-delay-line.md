# deser1to4 bench: an ideal delay line for the bit clocks cost several times the run

- Symptom: the first cut of benches/deser1to4_tb.sp made each bit clock from the spine's far end
  through a lossless matched line (a VCVS, 50 ohm, T with td = the stand-in delay, 50 ohm, a VCVS
  at the pin). At typical the nominal run advanced about 15 ns of its 90 ns in the first four
  minutes of the transient, several times slower than the same deck with pulse sources (about
  10 ns a minute beside other runs on the machine).
- Cause: the line's delay is a breakpoint source for every edge it carries and keeps the history
  of its ports; with four delayed clock phases the simulator took far more time points.
- Fix: the bit clocks are pulse pairs timed from the clock source by the spine's delay, which run 0
  measures at the corner (tsp_est), so their 50 % crossings come 110 and 360 ps after the spine's
  far end; their ramps are the spine's far-end edge at typical (110 ps, 66 ps from 20 to 80 %). The
  run prints bit0_clock_after_spine_ps and bit1_clock_after_spine_ps from the nominal run to show it.
