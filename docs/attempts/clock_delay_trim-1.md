# clock_delay_trim, attempt 1: the delay trim as first built

- Target (the specification's block list, clkbuf): a binary, monotonic delay code with at least
  0.6 UI (300 ps) of range in steps of at most 0.05 UI (25 ps), at every corner.
- Bench: benches/clkbuf_dly_tb.sp (16 codes, clkbuf fed by the real clkrx with the lane's loads),
  schematic, design-time runs at typical, slow and fast.
- Design: six equal 1/2 um inverters a path ahead of the first clkbuf, each node with binary-
  weighted switched units (0.42/0.15 um nfet switch to a pfet gate capacitor, wu_um 0.87, lu_um
  0.85), a 4-bit code dly0..dly3 (spice/clkbuf.spice; docs/clock.md).
- Figures: largest step 24.8 / 27.5 / 21.7 ps, range 327 / 354 / 293 ps (0.65 / 0.71 / 0.59 UI),
  typical / slow / fast; monotonic everywhere.
- Why it fell short: the step at slow (27.5 ps, 0.055 UI) and the range at fast (0.59 UI). With a
  fixed code width the step and the range scale together with the stages' on-resistance (slow
  about 1.3 times typical, fast 0.78 times); meeting the fast range in 15 steps needs 20 ps a
  step at fast, which the corner ratio makes more than 25 ps at slow. The switched units track
  the corner less than the delay does (range 1.08 / 0.90 of typical), but not enough.
