# model_clk: KLU's operating point failed at fast

- Symptom: the clean-clone CI run of e5297b0 stopped the lane and the model benches at the fast
  corner in the block benches: model_clk's transient ended at once with "Transient op failed,
  timestep too small", so neither bench printed a figure there (SIGNOFF FAIL on every lane and
  model row at fast). The other three corners ran.
- Cause: the deck's transient had been put on KLU (`option klu` ahead of `tran`) to shorten its
  factor and solve; that was measured at typical and slow_cold only (design-time runs). At fast,
  KLU did not find the transient's operating point from the deck's start-up (the Gm chain and the
  line at the line's level), where ngspice's default Sparse solver does, as it did in every CI run
  before.
- Fix: the transient back on Sparse, ngspice's default (the header's Solver paragraph says why).
  A change of solver or option in a block deck is now checked at all four corners before it lands:
  `python -m gapcap.blocks --corner fast --own-only` ran model_clk to the end on Sparse (design-time
  run of this fix).
