# div4 bench: "timestep too small" at 16 ns

- Symptom: benches/div4_tb.sp (clkbuf + div4, 1 GHz clock from two pulse sources with 25 ps
  ramps, tran 2 ps) stopped at exactly 16 ns with "Timestep too small" (node named: vrst, eckb,
  vckb, xdut.o3_b in different tries), at every corner; a scratch deck of the same blocks did too.
- Cause: a simulator step-control failure at a clock-source breakpoint that falls on the 2 ps
  output grid; not a circuit event (the same blocks run through in benches/clkpath_tb.sp and
  benches/deser1to4_tb.sp). .option trtol=1 cured it at typical only; one pulse source plus a
  bench VCVS for the complement did not cure it.
- Fix: tran 2.5p in that bench (max step 2.5 ps); all three corners then run.
