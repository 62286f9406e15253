# clock_delay_trim, attempt 2: larger and more evenly switched units

- Target: as attempt 1 (at least 0.6 UI of range, steps of at most 0.05 UI, every corner).
- Bench: benches/clkbuf_dly_tb.sp, schematic, design-time runs (`python -m gapcap.runbench` on a
  copy of the deck whose clkbuf instance sets lu_um = 0.875 and wsw_um = 0.6) at typical, slow
  and fast.
- What was changed, and why: the unit capacitor 2.9 % longer (lu_um 0.85 -> 0.875) for the fast
  range, and the unit switch 0.42 -> 0.6 um wide, which clkbuf's header gives as making the steps
  more even (first step 0.84 of the mean against 0.77), so that the largest step at slow would
  come closer to the mean one.
- Figures: largest step 28.0 / 32.8 / 23.9 ps, range 379 / 437 / 331 ps (0.76 / 0.87 / 0.66 UI),
  largest step error 0.15 / 0.16 / 0.14 LSB, typical / slow / fast; monotonic everywhere.
- Why it fell short: the wider switch conducts better at every corner, so each unit counts for
  more and the range grows; but it grows most at slow (437 against 354 ps), where the switch had
  been only partly on: the largest slow step to the mean fast step went from 1.41 (attempt 1) to
  1.49. Scaling the units down to 25 ps at slow would leave 331 x 25 / 32.8 = 252 ps of range at
  fast. Not kept: spice/clkbuf.spice is unchanged.
- Next: the step would have to track the corner less than the range does, or the code gain a
  fifth bit (31 steps of 10 to 14 ps would meet both bounds at every corner, at the cost of the
  register field, the ports and a clock-phase scan twice as long).
