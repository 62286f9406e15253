# model_clk: the fine-code tables reproducible to a few ps at typical

- Symptom: benches/model_clk.sp's transient run on KLU in place of Sparse (the same equations)
  moved t_dly_e_s and t_dly_o_s by up to 1.38 and 1.24 ps at typical (rms 0.98 / 0.69 ps), while
  every other figure of the deck moved by at most 0.28 ps and at slow_cold nothing moved by more
  than 0.01 ps (design-time runs, extracted slicer). The same deck on Sparse with trtol 7.0001 in
  place of ngspice's 7 moved the tables by up to 2.68 / 2.19 ps (rms 1.95 / 0.83 ps) and took one
  settle window more; the deck's own code 0 read again at the end of the run differs from the
  start by 1.51 ps (ck rising) in the run before either change.
- Cause: each fine code is read on one cycle of the running line (ck rising after one rising
  crossing, ck_b rising after one falling one), and at typical one cycle's edge moves by a few ps
  with the integration's step sequence, which any change of rounding or tolerance reshuffles;
  the path's own figures are means over six cycles and move ten times less.
- Not fixed: reading each code over more cycles would cost a window a cycle on the 696-transistor
  netlist. The tables are known to about 2-3 ps at typical, not to the 0.01 ps they print; a
  change to the deck is compared against that spread (the record "ci_cost, attempt 3").
