# clkbuf: pfet-switched trim units stepped twice as far at slow as at fast

- Symptom: with the alternating nfet / pfet units (0.84 um pfet switches), the step of line 2
  (a pfet unit on n1) was 10.0..10.4 ps at slow against 5.0..5.1 ps at fast, above the 10 ps
  step limit, while the nfet units moved 6.5 / 5.8 ps (design-time runs of a static-code copy
  of benches/clkbuf_dly_tb.sp). Shortening that unit's capacitor by a sixth (0.24 -> 0.20 um)
  took only 0.4 ps off at slow.
- Cause: the wide pfet switch's own junctions (its source side joins the unit when on, and its
  body is vdd) were a large part of the unit, and the pfet's on-resistance, which changes with
  the process and the temperature far more than the nfet's, set how much of the unit's
  capacitor followed the edge.
- Fix: minimum pfet switches (0.42 um), the pfet units' capacitors sized at fast for about 4 ps
  and the nfet units' for about 6 ps, so that the range holds 100 ps at fast and the pfet units'
  steps stay under 10 ps at slow (spice/clkbuf.spice's header gives the runs of the result).
