# CI's cost

The specification aims CI at 30 minutes; the project holds it to CI's budget, 30 minutes of wall
time on 8 cores and 150 CPU-minutes (user + sys of `time bash .ci/run`), so that a 2-core machine
lands inside CI's 120 minutes. Neither is met yet: the row `ci_cost` in signoff/pending.

## The last whole run, of 1482bc4

`.ci/run` on a clean clone of 1482bc4 (the transmit-side interpolator, the four-stage spine driver,
the stage noise in the model, the two clock decks made cheaper), HOME an empty folder, CI=true, on
this 8-core machine with nothing else running: rc 0, **52.3 min of wall time, 305.6 CPU-min** (user
300.5 + sys 5.1 of `/usr/bin/time -v bash .ci/run`), 625 unit tests passed (677 s of wall beside
signoff), signoff/gapcap.toml SIGNOFF PASS (22 of 22 rows; 4 of 4 faults caught; the spec phase
2234 s, the faults phase 743 s), signoff/slicer.toml SIGNOFF PASS (its spec phase 111 s). The run
of 64350f3 before it (the same clock path with the three-stage spine driver and the clock decks as
they were) passed in 3956 s of wall, its CPU not taken; its spec phase took 2806 s.

Where the ngspice analysis time went (the `Total analysis time` of every log under the run's
build/signoff/gapcap, summed; the flow's own figure beside it):

| piece | runs | CPU-min, 1482bc4 | CPU-min, 64350f3 |
|---|---|---|---|
| lane transients | 4 | 56.6 | 53.2 |
| model_clk (the block-bench set's clock path: the lane, model and pad benches and the model-row fault) | 15 | 32.9 | 65.4 |
| model_clkpi | 15 | 19.3 | 62.3 |
| slicer_mm (spec row and the trim fault; slicer.toml not in this folder) | 180 | 32.9 | 38.0 |
| cid (row and the rxterm fault) | 12 | 18.8 | 19.3 |
| pad transients | 3 | 8.4 | 6.7 |
| model_tx, model_txmux | 30 | 5.6 | 6.4 |
| the flow (its own flow_cpu_s) | 1 | 44.3 | 28.5 (b8e4c52's) |

The two clock decks took 52.2 CPU-min against 127.7 (docs/model.md, "The clock decks cheaper"): a
quadrant of clkpi's codes with the rotation, and model_clk's launch repeated from model_clkpi's
run in place of clkpi. The flow took 2,655 CPU-s against 1,710 in b8e4c52's run on the same RTL
and settings (its OpenMP threads beside the other benches; it ran the same 963.9 s of wall as
before). The lane's transients are the clkpi and spine netlists' own cost (about 780 to 950 CPU-s
a corner). On a 2-core machine the run would take about 153 min of CPU-bound wall, over CI's 120:
the pending row ci_cost.

## The run of b8e4c52

`.ci/run` on a clean clone of b8e4c52 (the split sequencer, the model's periodic start, the logic
bench's fifteen cases), HOME an empty folder, CI=true, on this 8-core machine with nothing else
running: rc 0, **42.8 min of wall time, 255.0 CPU-min** (user 250.2 + sys 4.8), 560 unit tests
passed (469.7 s of wall beside signoff), signoff/gapcap.toml SIGNOFF PASS (22 of 22 rows met; 4 of
4 faults caught; the spec phase 1638 s, the faults phase 723 s), signoff/slicer.toml SIGNOFF PASS
(its spec phase 159 s). Its CPU was not sampled per bench; what grew against 1ac282c's 226.2 CPU-min
(beside low-priority runs there), from the run's own figures and design-time runs: the flow bench
took 1,710 CPU-s (its own figure; 22.7 CPU-min in the run of deef2ef), the logic bench runs fifteen
cases in place of seven (about 5.4 CPU-min a run in a design-time run against 4.2; the logic fault
reruns it), and tests/test_logic.py's new cases and its planted codestep bug's run (about 46 CPU-s)
run beside signoff. On a 2-core machine the run would take about 128 min of CPU-bound wall, over
CI's 120: the pending row ci_cost.

## The run of 1ac282c

`.ci/run` on a clean clone of 1ac282c (the clock path with clkdly), HOME an empty folder, CI=true, on
this 8-core machine with design-time benches running beside it at the lowest priority: rc 0, 39.4
min of wall time, 226.2 CPU-min (user 220.7 + sys 5.5), 495 unit tests passed. What grew (design-time
runs of the same netlists): every lane and block-bench deck carries clkdly (292 devices), the shared
code's table comes from a deck of its own (model_clkdly, about 25 CPU-s a corner), and model_clk
takes 86..157 CPU-s a corner against about 70 before; the lane's transient was 453..493 CPU-s a
corner in the design-time runs.

## The run of deef2ef

`.ci/run` on a clean clone of deef2ef, HOME an empty folder, CI=true, on this 8-core machine with
nothing else running: rc 0, **36.2 min of wall time, 207.2 CPU-min** (user 202.1 + sys 5.1), 468
unit tests passed, signoff/gapcap.toml SIGNOFF OPEN (21 of 22 rows met, flow_setup_slack pending;
4 of 4 faults caught), signoff/slicer.toml SIGNOFF PASS. signoff/gapcap.toml: the spec phase
1382 s, the faults phase 613 s; signoff/slicer.toml after it, its mismatch row 130 s; the unit
tests beside signoff. The runs before: b5fb42a, 44.4 min and 260.6 CPU-min; 9bb1673 (three
corners, no flow, three faults), 61 min and 317 CPU-min.

## Where the CPU went

Each process's own CPU time was sampled every 0.5 s from /proc during that run and grouped by the
signoff run folder that its SIGNOFF_DIR or its working folder names (a throwaway script beside
the run, not kept in the project; a process shorter than 0.5 s is missed; the sampled total,
204.4 CPU-min, is within 1.5 % of `time`'s). The b5fb42a column is the same sampling of that run.

| bench or fault | runs | CPU-min | a run | b5fb42a: CPU-min |
|---|---|---|---|---|
| lane (block benches, Verilator build, training, the lane transient) | 4 corners | 56.8 | 14.2 | 63.0 |
| pad (block benches, build, training, the pad transient) | 3 | 23.3 | 7.8 | 24.6 |
| flow (the stock OpenROAD flow, NUM_CORES=4; its own figure 22.7) | 1 | 22.1 | 22.1 | 32.6 |
| fault trimdac_sign_select_on_trim5 (the model bench at 4 corners, caught at each; the idle trim table measured whole) | 4 | 17.6 | 4.4 | 22.4 (stopped in the block benches) |
| slicer_mm in slicer.toml | 90 samples | 15.8 | 0.18 (10.5 s) | 18.0 |
| fault trimdac_bit4_follows_bit3 (slicer_mm, 90 samples) | 90 | 14.2 | 0.16 | 19.1 |
| model (block benches, build, training of both routes, margin) | 4 | 13.9 | 3.5 | 24.6 |
| slicer_mm in gapcap.toml | 90 samples | 12.0 | 0.13 (8.0 s) | 19.6 |
| cid | 6 | 10.8 | 1.8 | 12.4 |
| fault rxterm_return_to_vdd (cid, 6 runs) | 6 | 9.1 | 1.5 | 13.3 |
| unit tests (468) | 1 | 4.1 | | 3.4 |
| fault seq_pick_past_run (logic bench) | 1 | 1.4 | | 1.2 |
| logic bench | 1 | 0.9 | | 1.3 |
| the rest (setup, GDS, extraction, DRC, LVS, signoff itself) | | 2.0 | | 2.6 |

The lane's transient took 545 s of ngspice analysis at typical (51,035 Newton iterations, 11,789
time points; subckt expansion 6.0 s, 62.6 s in b5fb42a's run). The block benches' driver and clock
decks took 80-94 CPU-s a corner (model_clk, now with the delay code on the running line, 58-77 of
them; the two clock decks 144-184 CPU-s in b5fb42a's run), the slicer's decks most of the rest of
a set of about 2 CPU-min. slicer_mm's samples cost 8.0 CPU-s in gapcap's run, where they ran
beside the lanes and the pad bench, and 10.5 CPU-s in the slicer's run, eight at once (a
different load: CPU per run is comparable only within one run).

Run side by side, the two configurations (the clean-clone CI run of 0c9001d, `make signoff`
starting both at once, on the RTL and flow settings before the flow's third setup attempt, whose
flow took 30.0 CPU-min) took 37.6 min and 217.4 CPU-min; the slicer's mismatch samples cost 13.7
CPU-s each there, with sixteen simulations on eight cores. One after the other, as now, the wall
time is about the same (the slicer's run, 2-3 min, follows gapcap's) and the CPU less.

## What was changed, and its effect on the figures

Each change is described with its runs in the note named; every row kept its corners, samples
and bits.

| piece | change | cost | figures |
|---|---|---|---|
| slicer_mm | 2 settle + 2 counted decisions a calibration trial (1 + 4), narrower threshold reads at the stated 0.098 mV resolution, KLU | 20 -> 13-14 CPU-s a sample (-33 % side by side), 138 -> 100 decisions | trim codes identical, thresholds within 0.025 mV at typical and slow, raw sigma within 0.04 % (docs/slicer.md); offset_mv now the worse threshold, a change of definition |
| cid | largest step 10 -> 20 ps | 247 -> 150-156 CPU-s a run (-39 % side by side) | levels within 2.0 mV (1.1 %), both ways (docs/cid.md) |
| block benches | the idle common mode's trim table from six codes and a line where the line holds (typical) | 279.5 -> 228.7 CPU-s at typical (different loads) | within 0.75 % (docs/model.md); the clock decks went to the lane's 20 ps step and a settled read, which added cost and moved t_rj 21 % and the clock path 9-11 ps (explained there) |
| Verilator build | C++ at -O0 but the VPI layer and the design's fast code at -Os, --public-depth 1, no trace | 30-33 -> 21-25 CPU-s a build | the same trained codes, cycles and times (docs/logic.md) |
| lane and pad | the neighbouring pair from a bench source with the driver's impedance and edges in place of 134 transistors | -6 % Newton iterations, -7 % time points at typical and fast | fast eye -2.9 % (the crosstalk is not weaker anywhere measured), typical margin +0.006 UI (docs/lane_cost.md) |
| flow | placement density 0.40 and cell padding (the router began with 4,123 violations at 0.60); 4 cores | 50 -> 28 CPU-min on one core (design-time runs); 32.6 CPU-min on 4 in the CI run (11.9 min of wall on 4 in a design-time run) | 0 violations either way (docs/flow.md) |
| make test | the unit tests run beside signoff | -3.5 min wall | none |
| lane and pad | the kit's MOSFET file cut to the binned cards the deck's instances can select (gapcap.kitmodels) | lane: expansion and parsing 15 % of a typical run to 2.5 % (12.5 to 2.1 % at slow_cold), about 10-12 % of its transient's cost; pad: about 5 % (design-time runs) | the same iterations, time points and figures (docs/lane_cost.md, last section) |
| lane | the clock pins' drive counted as the signed charge over the pull-up intervals | none | energy_clk_pins_pj -18 % (0.0640 to 0.0523 at typical: the positive part had counted trapezoidal ringing), energy_pj -0.5 % (failure note lane-clock-pin-energy-step) |
| block benches | every deck on the kit's MOSFET file cut to the cards its instances select (gapcap.kitmodels) | model_clk's set-up 17.4 -> 2.8 s side by side; about 40 s a set | the model bench at typical under signoff: every block figure but model_tx's (changed by its own deck) equal to b5fb42a's CI run, the same training (the commit's message) |
| model_clk, model_clkdly | one transient: the delay code stepped on the running line once the path has settled, started at the running state's mean | -32 % iterations and time points at typical, -22 % at slow_cold; 144-184 -> 58-77 CPU-s in CI with the set-up cut above | every model field but the delay tables within 1 % and 0.9 ps at the four corners; the tables within 3.6 ps (the real line against a copied source; docs/model.md, "The clock decks as one transient") |
| model_tx | one code sweep for its three instances, charges integrated by the transient, trtol 14 | -30 % iterations; 25.7 -> 17.7 CPU-s side by side | energy per transition within 0.58 %, Cs within 0.43 % (docs/model.md) |
| slicer decks | the trim deck's third test every 8th code with the slope carried, narrow first brackets in the timing deck, 4 clk-to-q cycles | -20 % iterations at typical and fast, -15.5 % at slow; 50.5 -> 38.8 CPU-s side by side | tables within 0.013 mV at typical and fast, up to 1.29 mV at slow, where the drawn slicer's thresholds depend on the decisions before them (docs/model.md, "The slicer's decks cheaper") |
| slicer_mm | a calibration trial ends at its first counted decision when it repeats the one before; narrow first brackets on the same 0.098 mV grid | 100 -> 74 decisions, -25.5 % iterations and time points | trim codes, offset_mv and raw_offset_mv identical in all 90 samples but one threshold, one read step (docs/slicer.md) |
| cid | the pattern started 3 ns later (its first seven ones are the operating point's state), largest step 40 ps, the slicers clocked from 12.5 ns | -30 to -35 % iterations; 2.1 -> 1.8 CPU-min a run in CI | levels within 1.77 mV (docs/cid.md) |
| flow | the global router kept off 60 % of met1 and 40 % of met2, the first detailed-route pass without pin access, the antenna repair in its own step, OpenMP threads that sleep | the router's first iteration 3,115 -> 2,088 violations; 32.6 -> 22.7 CPU-min, 12 -> 9 min of wall (CI runs) | 0 violations; setup at slow -0.587 -> -0.498 ns with the RTL of the third setup attempt (docs/flow.md) |
| model-row fault | caught at every corner (the idle trim deck measures a flat table whole) instead of stopping in the block benches | 22.4 -> 17.6 CPU-min (with the cheaper set) | training_long 800 us at the four corners |
| make signoff | the configurations one after the other (side by side tried: more CPU, about the same wall) | the slicer run's mismatch samples 13.7 -> 10.5 CPU-s (about -5 CPU-min; the two CI runs' totals differ by the flow's changes too) | none |
| model_clkpi, model_clk | model_clkpi reads codes 0..16 and the 64-code table takes the quarter-period rotation; model_clk repeats clkpi's output at code 0 from model_clkpi's run (two behavioural pwl sources) in place of clkpi's 424 transistors | 565 -> 154 CPU-s a set at typical (design-time runs, each alone); 127.7 -> 52.2 CPU-min over CI's fifteen sets (CI runs of 64350f3 and 1482bc4) | codes 0..16 identical; the path's fields within 2.5 ps, the fine tables within 2.6 ps, the first stage's slew within 5.3 % (docs/model.md, "The clock decks cheaper") |
| block benches (the record "ci_cost, attempt 3") | model_clk's transient on KLU (its noise analysis stays on Sparse), taken back: its operating point failed at fast in the clean-clone CI run of e5297b0 (the failure note "model_clk: KLU's operating point failed at fast"); every other block deck as it was (KLU there gave no shorter factor and solve; bypass, model_clkdly's shorter windows and lead-in moved its tables) | model_clk's factor and solve 22.2 -> 15.3 s at typical and 39.0 -> 22.7 s at slow_cold, 138.9 -> 132.2 and 195.8 -> 166.0 CPU-s (means of two back-to-back pairs): about 2 % of the set at typical (328.5 CPU-s) and 3-6 % at slow_cold (520.4; design-time runs) | every model parameter within 0.28 ps, 0.0015 mV and 0.01 % at typical and the same to its last digit at slow_cold (one entry 0.01 ps), but the fine-code tables at typical within 1.4 ps: each code is read on one cycle, and the deck on Sparse with trtol 7.0001 moved them by 2.7 ps (the record "ci_cost, attempt 3") |

## What is left, and what would reach the limits

In the run of 1482bc4 (305.6 CPU-min, 52.3 min): the lane transients (57 CPU-min), the flow (44),
slicer_mm over its three uses (about 47 with slicer.toml's), the fifteen block-bench sets (their
clock decks 52, the slicer's decks and the driver's the rest), cid with its fault (19), the pad
transients (8), the Verilator builds and trainings, and the unit tests beside them. Reaching 150
CPU-min would take about half of all of it: the lane's netlist grew with clkpi and the
deserialisers' word-clock flops, the flow's CPU moves with the load beside it, and the block-bench
set runs once a bench and corner because the benches share no results. The list below is the
analysis of the run of deef2ef, kept for its per-bench floors.

- Wall time (36.2 min): the spec phase (23 min) ends with the flow, which signoff starts after
  every lane, pad, cid, slicer_mm and model run has started (the rows' order in the locked
  file): at 14 min in that run, for 9 min of wall on 4 cores. The lanes took 14-15 min at four
  corners side by side. The faults phase (10 min) follows, then the slicer's run (2-3 min).
- CPU (207 min): the lane (57), the three block-bench consumers beside it (pad, model, the
  model-row fault: 55 together), slicer_mm (42 over its three uses), the flow (22) and cid with
  its fault (20) are 95 % of the run. What is left is mostly device evaluation at the accuracy
  the figures need (the record "ci_cost, attempt 2" has each bench's floor): the lane transient's
  51,000 iterations at its clocks' 20-ps step, slicer_mm's 74 decisions of about 235 iterations
  each, the clock deck's settling and 17 code windows on a 696-transistor netlist, the router's
  first pass. Ways not taken: the lane's start nearer its running state (its slow_cold margin
  moved by 0.018 UI with the start state, docs/lane_cost.md), one Verilator build of the logic
  ahead of signoff for every bench (about 15 x 20 CPU-s; benches share no results), the flow's
  router on more threads where it runs alone at the end of the spec phase (wall only).
- The block-bench set (design-time runs of 34745a5's decks, the record "ci_cost, attempt 3"):
  328.5 CPU-s at typical and 520.4 at slow_cold. model_clk is half of it at typical (17,000
  Newton iterations at about 8 ms on its 696 transistors, its windows at the fewest its rules
  allow); at slow_cold the slicer's two whole trim tables are half of it (692 decisions each
  against 206 at typical: every code takes three tries where q and the StrongARM's output
  difference disagree), and the idle line's six codes missed their line at both corners, so the
  whole idle table followed them.
- On a 2-core machine the run is CPU-bound: about 105 min, inside CI's 120 minutes with little
  margin.
