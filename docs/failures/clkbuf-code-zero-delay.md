# clkbuf: the delay at code 0 stays above 160 ps at typical

- Symptom: the thermometer clkbuf's delay from in to ck at code 0 is about 230 ps at typical
  (184 ps at fast, 294 ps at slow; benches/clkbuf_dly_tb.sp, design-time runs; the header of
  spice/clkbuf.spice has this netlist's figures) against the 160 ps that the path's 400 ps
  leaves it.
- Cause: the chain itself. From an input of about 2.6 fF to ck's load (the drawn slicer's clock
  pin, a deserialiser pin, 20 fF of wire, about 49 fF) with an edge of 60 ps or less at slow,
  three inverters with no trim units at all took 157 and 175 ps at typical for two sets of sizes
  (design-time runs of a static-code copy of the delay bench); the twenty off units, each a
  switch's junction and overlap on n1 or n2, add about 30 ps more, and the input's own 60..70 ps
  edge counts in the first stage.
- Tried: three inverters a phase, each phase driven from the other input (in_b -> ck, so that
  ck still follows in): 205 ps at code 0 at typical, but ck/ck_b's crossing skew reached 12.9 ps
  at code 0 and 19.6 ps at code 20 at fast (the same copy), where the nfet / pfet balance of an
  odd chain moves; four inverters with smaller stages: 246 ps.
- Fix: not made. What it needs: fewer stages and less off load on the trimmed nodes (units that
  share their switch's diffusion, or a trim on a node ahead of a larger stage 1 with a larger
  input on the spine), traded against the input capacitance that the spine carries 16 times.
