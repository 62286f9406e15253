# ci_cost, attempt 1: the first round of cheaper benches

- Target: `.ci/run` whole, on a clean clone with an empty HOME, at most 30 minutes of wall time on
  this 8-core machine and at most 160 CPU-minutes (user + sys of `time bash .ci/run`; the CI
  budget in known-here.md says 150), every row with its corners, samples and bits.
- Start: the clean-clone CI run of 9bb1673, 61 min and 317 CPU-min (three corners, no flow, three
  faults).
- What was changed (docs/ci_cost.md, "What was changed" for each with its runs): slicer_mm's
  calibration trials and narrower reads (20 -> 13-14 CPU-s a sample), cid's largest step 10 ->
  20 ps (-39 %), the idle trim table from six codes, a cheaper Verilator build, the aggressor pair
  as a bench source, the flow spread at placement density 0.40 on 4 cores, the unit tests beside
  signoff.
- Figure: the clean-clone CI run of b5fb42a, 44.4 min of wall time and 260.6 CPU-min, with a fourth
  corner (slow_cold, lane and model), the flow (32.6 CPU-min) and a fourth fault added since
  9bb1673.
- Why it fell short: the block-bench set (3.8 CPU-min) ran 15 times, the lane transient (about
  10 CPU-min) 4 times, slicer_mm 270 samples of 13 s, the flow's router 22 CPU-min; none of them
  came down to the third or half it needed, and the new corner, flow and fault added about 70
  CPU-min.
