# clkpath: ck/ck_b skew 7.8 ps at slow_cold behind a spine with 0.5 ps

- Symptom: benches/clkpath_tb.sp (clkrx, the four-stage spine, clkbuf at code 0, the drawn
  slicer's extraction on ck and ck_b; design-time runs) gave ck_skew 7.84 / 9.49 / 5.93 ps at
  slow_cold for 250 / 150 / 350 mV, with ck's duty 49.25 % at 250 mV, while the spine's far end
  carries 0.52 ps there (benches/clkspine_tb.sp). With the former three-stage driver the same
  bench gave 10.83 / 8.95 / 12.65 ps. At typical and slow the new path gives 2.24 and 4.71 ps.
- Cause: what is left at ck is clkbuf's own rise/fall imbalance under the real spine's edge (84 ps
  at slow_cold at the far end): about 10 ps of skew per % of ck's duty error, and ck's duty is 0.75 %
  low. clkbuf's own bench (benches/clkbuf_dly_tb.sp, a stand-in for the spine at its input) gives
  3.33 ps at slow_cold at its worst code, so that bench's stand-in input does not show it; why was
  not looked into here.
- Fix: not made: clkbuf is outside the spine's work. The same reading as for the spine applies to
  clkbuf's chain (its number of inversions and their ratios, and its cross pairs' own imbalance);
  its bench should take the spine's far end as it now is.
