# ci_cost, attempt 2: the block benches, the transients' set-up, the router

- Target: as attempt 1 (at most 30 min of wall time on 8 cores and 160 CPU-min; the CI budget in
  known-here.md says 150), every row with its corners, samples and bits.
- Start: the clean-clone CI run of b5fb42a, 44.4 min and 260.6 CPU-min.
- What was changed (the note "CI's cost", section "What was changed", with the runs of each):
  - the kit's MOSFET file cut to the binned cards a deck's instances select (gapcap.kitmodels),
    in the lane, the pad bench and every block bench: the same simulation, set-up 15 % -> 2.5 %
    of a lane run, model_clk's 17.4 -> 2.8 s;
  - model_clk and model_clkdly as one transient started at the running state's mean (-32 %
    iterations at typical, -22 % at slow_cold);
  - model_tx on one code sweep with its charges integrated by the transient (-30 % iterations);
  - the slicer's trim and timing decks with a carried slope and narrow first brackets (-20 %);
  - slicer_mm 100 -> 74 decisions a sample (-25 % iterations);
  - cid started 3 ns into its pattern at a 40-ps largest step (-30 to -35 % iterations);
  - the flow's global router kept off met1 and its first detailed-route pass without pin access
    (the router's first iteration 3,115 -> 2,088 violations and the flow 32.6 -> 22.7 CPU-min, CI
    runs of b5fb42a and deef2ef);
  - the model-row fault caught at every corner instead of stopping in the block benches.
- Figure: the clean-clone CI run of deef2ef, 36.2 min of wall time and 207.2 CPU-min (user 202.1
  + sys 5.1), green, with 468 unit tests.
- Why it fell short: what is left is mostly device evaluation at the accuracy each bench's
  figures need: the lane transient (545 s of analysis at typical in the CI run: about 51,000 Newton iterations
  at 4.3 an accepted point, the step held at 20 ps by its clocks' edges; a smoother clock, looser
  tolerances and a shorter start-up each moved the sampling instants or the model's eye by more
  than the figures allow, docs/lane_cost.md), slicer_mm's 74 decisions of about 235 iterations
  each (its 20-ps step and the clock's edges; the note on its clock without breakpoints), the
  block-bench set (about 2 CPU-min, run 15 times; its driver and clock decks 80-94 CPU-s in the
  CI run, of which model_clk 58-77: the clock deck must settle and step 17
  codes on the 696-transistor path), and the flow's detailed router (9 CPU-min in its first
  pass). The wall time ends with the flow, which signoff starts after every lane, pad, cid,
  slicer_mm and model run has started (the rows' order in the locked file), and the faults
  phase (10 min) that follows.
