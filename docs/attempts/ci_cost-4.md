# ci_cost, attempt 4: the clock decks on the transmit-side interpolator

- Target: as attempts 1 to 3 (CI at most 30 min of wall time on 8 cores and 150 CPU-min, every row
  with its corners, samples and bits); this attempt the two clock decks of the block-bench set,
  model_clk and model_clkpi, which the interpolator had made the set's largest part.
- Start: the clean-clone CI run of 64350f3, 3956 s of wall (its CPU not taken); model_clk and
  model_clkpi took 565 of the set's 594 CPU-s at typical, 127.7 CPU-min over the run's fifteen sets
  (the `Total analysis time` of every log of that run).

## What was changed

- model_clkpi reads one quadrant of clkpi's codes, 0..16, in place of all 64 and code 0 again:
  clkpi's four phase paths are equal, so code c + 16 is code c with every input a quarter period
  later, and gapcap.blocks.clock builds the 64-code table from codes 0..15 and that rotation. Code
  16's reading must be code 0's plus 250 ps within 5 ps, or the table is refused. The run of
  64350f3 read all 64 codes: every code c + 16 within 0.6..1.8 ps of code c plus 250 ps at the four
  corners.
- model_clk no longer holds clkpi: its predriver takes one period of clkpi's output at code 0 from
  model_clkpi's run, cut in out's low phase, kept to within 2 mV and repeated by two behavioural
  sources (gapcap.blocks.clock.launch_replay, with its known-answer tests in
  tests/test_launch_replay.py). A pwl voltage source was tried first and dropped: its corners are
  breakpoints, and the transient's time points doubled (11,916 against 5,633 at typical).

## What it gave

| | typical | slow | fast | slow_cold |
|---|---|---|---|---|
| model_clkpi + model_clk, CPU-s (design-time runs, each corner alone) | 54.7 + 99.6 | 51.6 + 91.7 | 64.6 + 125.9 | 52.6 + 87.4 |
| the same decks in the CI run of 64350f3 (beside the rest of CI) | 271.5 + 293.6 | 268.7 + 258.8 | 300.9 + 426.4 | 271.5 + 257.0 |

Against the deck with clkpi (the CI run of 64350f3's lane folders; design-time runs, schematic,
extracted slicer): t_tx_clk +0.45 to +1.75 ps, t_rxclk_rise / fall -1.1 to +1.5 ps, the fine tables
within 2.6 ps, the first stage's noise identical and its slew within 5.3 % (docs/model.md, "The
clock decks cheaper"). In the clean-clone CI run of 1482bc4 the two decks took 52.2 CPU-min over the
fifteen sets, and the whole run 52.3 min and 305.6 CPU-min (rc 0, both configurations SIGNOFF PASS).

## What is left, and why

The budget is still missed by about half of the run: the lane transients (56.6 CPU-min: clkpi's and
the deserialisers' transistors in the lane's netlist), the flow (44.3, against 28.5 in b8e4c52's run
on the same RTL: its threads beside the other benches), slicer_mm's three uses, the fifteen
block-bench sets (each bench runs its own, since the benches share no results) and cid with its
fault. docs/ci_cost.md has the split.
