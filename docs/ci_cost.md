# CI's cost

The specification aims CI at 30 minutes; the project holds it to 30 minutes of wall time on 8
cores and 160 CPU-minutes (user + sys of `time bash .ci/run`), so that a 2-core machine lands
inside CI's 120 minutes. Neither is met yet: the row `ci_cost` in signoff/pending.

## The run

`.ci/run` on a clean clone of b5fb42a, HOME an empty folder, CI=true, on this 8-core machine with
nothing else running: rc 0, **44.4 min of wall time, 260.6 CPU-min** (user 254.8 + sys 5.9).
signoff/gapcap.toml: the spec phase 1700 s, the faults phase 769 s; signoff/slicer.toml about
3 min; the unit tests ran beside signoff (3.5 min wall). The run before this work (9bb1673, three
corners, no flow, three faults) took 61 min and 317 CPU-min.

## Where the CPU went

Each process's own CPU time was sampled every 0.5 s from /proc during that run and grouped by the
signoff run folder that its SIGNOFF_DIR or its working folder names (a throwaway script beside
the run, not kept in the project; a process shorter than 0.5 s is missed, and the sampled total,
258.1 CPU-min, is within 1 % of `time`'s).

| bench or fault | runs | CPU-min | a run |
|---|---|---|---|
| lane (block benches, Verilator build, training, the lane transient) | 4 corners | 63.0 | 15.8 |
| flow (the stock OpenROAD flow, NUM_CORES=4) | 1 | 32.6 | 32.6 |
| pad (block benches, build, training, the pad transient) | 3 | 24.6 | 8.2 |
| model (block benches, build, training of both routes, margin) | 4 | 24.6 | 6.2 |
| fault trimdac_sign_select_on_trim5 (the model bench at 4 corners; each stops in its block benches) | 4 | 22.4 | 5.6 |
| slicer_mm in gapcap.toml | 90 samples | 19.6 | 0.22 (13 s) |
| fault trimdac_bit4_follows_bit3 (slicer_mm, 90 samples) | 90 | 19.1 | 0.21 |
| slicer_mm in slicer.toml | 90 samples | 18.0 | 0.20 (12 s) |
| fault rxterm_return_to_vdd (cid, 6 runs) | 6 | 13.3 | 2.2 |
| cid | 6 | 12.4 | 2.1 |
| unit tests (446) | 1 | 3.4 | |
| logic bench | 1 | 1.3 | |
| fault seq_pick_past_run (logic bench) | 1 | 1.2 | |
| the rest (setup, GDS, extraction, DRC, LVS, signoff itself) | | 2.6 | |

The block-bench set runs inside every lane, pad and model run and every model-fault run: 15 times,
about 3.8 CPU-min each (docs/model.md, "The block benches' cost"), some 57 CPU-min in all.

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

## What is left, and what would reach the limits

- Wall time: the spec phase (28 min) ends with the flow, which signoff starts among the last
  benches; the lane at slow_cold took about 20 min. The faults phase (13 min) runs after it.
- CPU: the lane (63), the flow (33), the three block-bench consumers beside the lane (pad,
  model, the model-row fault: 71 together) and slicer_mm (57 over its three uses) are 85 % of
  the run. Taken since that run (not yet in a CI run): one transient for model_clk and
  model_clkdly, started at the running state's mean (-32 % Newton iterations and time points
  at typical, -22 % at slow_cold, -13 % CPU side by side at typical; docs/model.md, "The clock
  decks as one transient"). Ways not yet taken: a model-row fault that is caught early at every
  corner rather than one that stops in the block benches, a flow that the router starts cleaner (fewer antenna repairs, pin access
  once), and a cheaper decision in slicer_mm (a decision costs about 235 Newton iterations at the
  20 ps step its accuracy needs).
