# clock_phase_interpolator, attempt 3: equal units, a two-pole filter after the sum, a two-stage chain

- Target: as attempt 1, and at every corner (typical, slow, fast, slow_cold): steps at most 20 ps,
  each code's step within +-20 % of its mean over the four corners, a code change moving an edge in
  flight by at most one step, the walk's shortest phase at least the glitch rule's 471 ps (the drawn
  slicer's clk->q at its real clock edge plus 100 ps, at slow), out/out_b skew under 5 ps, the
  interpolator's own supply sensitivity far under the clock path's 0.5 ps/mV, drift at code 0 between
  -40 and 105 C at most 30 ps at each process, and a shorter i -> out delay and less energy than
  attempt 2's.
- Start: attempt 2 (the twin mixer on main): max steps 17.4 / 17.4 / 20.7 / 20.6 ps (typical / slow /
  fast / slow_cold), step spread -21.2 % / +28.0 %, the walk's largest one-period change 22.6 .. 30.6 ps,
  shortest phase 477.6 / 470.8 / 470.3 / 461.6 ps, skew 1.4 / 3.5 / 1.9 / 9.3 ps, 0.37 .. 0.40 / 0.51 .. 0.63 /
  0.24 .. 0.29 / 0.84 .. 0.88 ps/mV, drift -39.4 (tt) / -1.5 (ss) / -59.1 (ff) ps, i -> out 626 / 795 / 483 /
  793 ps, 3.28 pJ/ns at typical.

## What was tried

The aim was the one attempt 2 named: slower mixing waves, so that equal unit weights mix linearly
without a fit; a shorter chain from the mixing node to out; a cross pair at the outputs. The slices
(each code line's inverter, its transmission gate in each mixer from z<p> to the unit's node m<j>,
the unit resistors m<j> -> mix) are what `python -m gapcap.clkpi write` generates, so the attempt kept
their structure and changed their sizes and what sits around them. The port list, the code map and
the twin mixers (mixer B on each unit's complementary phase) were kept, and every phase drives the
same circuit and load, so the block stays symmetric under a rotation of its phases by 90 degrees.

The circuit recorded here (the candidate; not adopted, spice/clkpi.spice is attempt 2's):

- Input, each phase: the pin into an inverter 1.0 / 2.5 um (s<p>, the pin's load unchanged), then a
  phase driver 6 / 16 um (z<p>). Attempt 2's drivers were 4 / 16 um.
- Slices: transmission gates nmos 0.6 / 0.15 um, pmos 1.2 / 0.15 um (attempt 2: 0.9 / 0.6 and 2.28 /
  0.5 um); line inverters 0.42 / 0.42 um as before; unit resistors 32 kOhm, all sixteen equal (f_j = 1;
  attempt 2: 32 kOhm / f_j, f_j 0.78 .. 1.34 fitted at typical).
- A two-pole filter a mixer: mix with a 3 x 3 um MIM, then a diffusion resistor (res_generic_nd,
  0.5 x 14 um, 28 squares of n diffusion at 120 ohm a square at typical; its positive temperature
  coefficient set against the units' negative one) into mf with a second 3 x 3 um MIM; mixb -> mfb the
  same. From the parts, time constants of roughly 60 ps (2 kOhm of units on mix) and 100 ps (estimates,
  not measured).
- Output: two stages a side, mf -> a (nmos 1.2 / pmos 2.2 um) -> out (1.2 / 3 um) and mfb -> ab -> out_b,
  with one cross pair between out and out_b (0.6 / 1.5 um).
- 412 MOSFETs, 32 poly and 2 diffusion resistors, 4 MIM capacitors (attempt 2: 424, 32, 2 MIMs).

The way there, over codes 0..16 of benches/clkpi_tb.sp (design-time runs, schematic; each design
failure has its failure note):

- Slower filtering (two poles of about 250 ps, 64 kOhm units) read a delay of 790 .. 860 ps, steps
  alternating from window to window (the filter still held the previous code when the bench read its
  edge) and a duty of 32 .. 44 % ("clkpi: a slow two-pole filter after the summing node remembered the
  previous code").
- Phase drivers of 2 / 5 and 3 / 8 um tilted the steps across each quadrant to 8.8 .. 23.1 and 11.2 ..
  19.1 ps at typical; 6 / 16 um gave 13.3 .. 17.5 ("clkpi: weak phase drivers tilted the steps across
  each quadrant").
- Minimum pmos halves in the gates shifted the mixing node's mean at slow_cold (steps -1.8 .. 40.5 ps;
  "clkpi: minimum pmos halves in the transmission gates shifted the mixing node at slow_cold").
- A cross pair on the first stage's output latched, or at slow_cold bunched the steps (2.1 .. 27.0 ps;
  "clkpi: a cross pair on the first stage's output latched, or bunched the steps at slow_cold").
- A comparator first stage (mf against mfb) and a first stage AC-coupled and self-biased at its own
  threshold, both to read the wave at its middle: the first read a duty of 55 % at typical, the second
  alternating steps ("clkpi: a comparator first stage and a self-biased first stage did not centre the
  duty"). A faster self-bias (50 kOhm) brought the skew to 6.1 ps at typical and 6.3 ps at slow_cold but
  its steps alternated between 7.6 and 23.2 ps at typical.
- A three-stage chain a side (mixer A's chain ending in out_b, mixer B's in out) with cross pairs at
  the second stage and at the outputs: skew 6.2 ps at typical and 20.7 ps at slow_cold, steps 12.7 ..
  17.4 and 9.1 .. 18.2 ps.

## What it gave (the candidate; the same benches, design-time runs, schematic)

benches/clkpi_tb.sp (every code and the wrap) and benches/clkpi_step_tb.sp (the walk of all 128
single steps), each run as it stands but for its include line, which took the candidate netlist in
place of spice/clkpi.spice (design-time runs, schematic, one run a corner, three at a time); both
loaded by predrv and capdrv on the long route's codes, as for attempt 2; attempt 2's figures in
brackets:

| | typical | slow | fast | slow_cold |
|---|---|---|---|---|
| i -> out at code 0 | 526.1 ps (626.4) | 671.7 (794.7) | 407.1 (483.2) | 677.3 (793.2) |
| i falling -> out_b at code 0 | 529.5 ps (629.9) | 666.9 (789.9) | 415.9 (492.0) | 692.8 (808.7) |
| steps out rising, min / max | 13.1 / 16.8 ps (14.1 / 17.4) | 11.4 / 19.1 (12.3 / 17.4) | 12.0 / 20.7 (10.9 / 20.7) | 9.9 / 19.0 (12.8 / 20.6) |
| steps out_b rising, min / max | 13.5 / 16.8 ps (14.1 / 17.4) | 12.2 / 18.4 (12.3 / 16.6) | 12.1 / 20.7 (11.0 / 20.7) | 9.9 / 18.6 (13.0 / 20.2) |
| the wrap 63 -> 0 | 15.5 ps (15.1) | 13.7 (13.2) | 13.7 (16.8) | 10.0 (13.2) |
| monotonic, mean step | yes, 15.624 ps | yes, 15.625 | yes, 15.625 | yes, 15.624 |
| duty of out | 50.31..50.72 % (50.01..50.15) | 50.21..50.80 (50.17..50.55) | 49.76..50.23 (50.05..50.19) | 49.31..51.54 (49.05..49.53) |
| out/out_b skew, largest | 7.0 ps (1.4) | 7.4 (3.5) | 2.4 (1.9) | 14.8 (9.3) |
| supply sensitivity, codes 0 / 21 / 42 | 0.28 / 0.31 / 0.27 ps/mV (0.40 / 0.40 / 0.37) | 0.34 / 0.46 / 0.32 (0.51 / 0.63 / 0.51) | 0.20 / 0.22 / 0.19 (0.28 / 0.29 / 0.24) | 0.57 / 0.68 / 0.65 (0.87 / 0.88 / 0.84) |
| energy, codes 0 / 32 | 2.40 / 2.40 pJ/ns (3.28) | 2.19 / 2.19 (2.74) | 2.57 / 2.57 (3.68) | 2.07 / 2.07 (2.70) |
| walk: shortest high / low, out | 484.0 / 473.9 ps (479.5 / 477.9) | 478.5 / 469.3 (474.2 / 472.9) | 474.6 / 472.1 (472.7 / 474.2) | 472.6 / 459.2 (461.6 / 479.4) |
| walk: shortest high / low, out_b | 483.0 / 475.0 ps (477.6 / 478.1) | 477.2 / 468.4 (475.5 / 470.8) | 477.0 / 473.3 (476.4 / 470.3) | 471.9 / 457.2 (462.5 / 479.7) |
| walk: edges | exact | exact | exact | exact |
| walk: largest one-period change, out / out_b | 20.1 / 20.1 ps (22.6 / 25.4) | 23.2 / 23.4 (25.2 / 24.8) | 24.6 / 25.0 (30.6 / 28.5) | 24.1 / 24.5 (24.7 / 26.0) |

Each code's step over the four corners, from its mean over them (the wrap included): -24.7 % (out
rising, step 48, slow_cold; out_b rising, step 16, slow_cold) and +25.2 % (out rising, step 5, fast)
(attempt 2: -21.2 % / +28.0 %).
Drift, the instant at -40 C less the instant at 105 C at code 0 (code 32), out rising / out_b rising:
tt at 1.8 V (benches/clkpi_tb.sp at typical with --temp -40 and --temp 105, cut to its first 33 windows,
codes 0..32; such a deck ends in the expected error of its mean step after every window's figures are
printed) -20.7 (-20.7) / -7.5 (-7.5) ps (attempt 2: -39.4 / -26.2); ss (slow_cold less slow) +5.6 (+5.6) /
+25.8 (+25.8) ps (-1.5 / +18.8); ff (fast less fast at --temp 105, cut the same way) -37.7 (-37.6) /
-28.6 (-28.6) ps (-59.1 / -50.1).
Cost: clkpi_tb 257..282 s of analysis time, clkpi_step_tb 484..590 s (three runs at a time beside
other work).

## Kept or not

Not adopted: spice/clkpi.spice stays attempt 2's, and its header and the clkpi tables of the clock
note stand. The candidate is better than attempt 2 on the i -> out delay (by 76 .. 123 ps), the supply
sensitivity (by about a quarter at every corner), the energy (by 20 .. 30 %), the largest step at
typical and slow_cold, the spread's upper end and the walk's largest one-period change at every
corner (20.1 .. 25.0 ps against 22.6 .. 30.6), but worse on the skew at every corner (7.0 / 7.4 / 2.4 /
14.8 ps against 1.4 / 3.5 / 1.9 / 9.3), the duty at slow_cold (51.5 %, outside 50 +- 1), the largest
step at slow (19.1 against 17.4 ps), the smallest steps (9.9 ps at slow_cold, where the spread's lower
end reaches -24.7 % against -21.2 %), the walk's shortest phase at typical, slow and slow_cold (457.2 ps
at slow_cold against 461.6, under the glitch rule's 471) and the drift at ss (+5.6 / +25.8 ps against
-1.5 / +18.8, both within 30). The drift falls at tt (-20.7 ps, now within 30) and at ff (-37.7 ps
against -59.1, still past 30). Of the targets attempt 2 missed it meets only the largest step at
slow_cold (19.0 ps) and the drift at tt; the skew, the walk's one-period change (still past one
largest step), the glitch rule at slow_cold, the spread and the drift at ff stay missed, so it does
not replace attempt 2.

## What is left, and why

- The skew is the duty's error: out_b is out half a period later by the twin's symmetry, so
  out/out_b skew is the duty's distance from 50 % times the period. The duty is set where the first
  inverter's threshold sits against the filtered wave's mean, divided by the wave's slope there; a
  wave slowed for linear mixing has a low slope, so a few millivolts of threshold offset, which moves
  with the corner and, at slow_cold, with the code (49.3..51.5 %), cost several picoseconds. Attempt 2's
  70 ps mixing node and four stages with two cross pairs keep the slope high. Reading the wave at its
  middle without a threshold did not work as tried (failure note "clkpi: a comparator first stage and
  a self-biased first stage did not centre the duty").
- Linear mixing with equal weights held only as far as the filter dominates the phase drivers' own
  edges: at fast the sharper edges bow the curve (12.0 .. 20.7 ps), at slow_cold the slower edges and
  the weaker first stage flatten the quadrant's ends (9.9 ps), and the spread follows. More filtering
  after the switches brings back the previous code's memory (failure note "clkpi: a slow two-pole
  filter after the summing node remembered the previous code").
- The slices as `python -m gapcap.clkpi write` generates them put the switches ahead of the only
  place a slope can be set (z<p> -> gate -> m<j> -> unit resistor -> the shared node), so any slewing is
  either shared by a phase's units (its load, and so its edge, then depends on the code: failure note
  "clkpi: weak phase drivers tilted the steps across each quadrant") or done after the switches (a filter that holds the previous code). A
  design-time numerical model (not a circuit, not committed: ideal 1 GHz square phases 250 ps apart,
  first-order RC sections in 0.5 ps steps, crossings at the wave's mean; in flight, code n -> n + 1 for
  n = 0, 3, 7, 8, 12, 15, switched at 50 ps intervals over one period, the largest |period - 1 ns|) gives, for two 250 ps poles after the switches, steps of 12.5 .. 17.2 ps with an
  in-flight one-period change of up to 24.3 ps, and for two 190 ps poles ahead of the switches (and a
  40 ps one after them) 12.2 .. 18.1 ps with 17.7 ps, under one step. A fourth attempt would give
  each unit its own slewed driver (the unit's gates choose its phase at a driver's input, and a
  slew-limited unit driver, the same for all sixteen, drives the shared node), which needs the slice
  generator to write a different slice. A plain long-channel inverter a unit is not that driver: a
  design-time cut read steps of 0.8 .. 26.0 ps at typical and lost edges at slow_cold (failure note
  "clkpi: long-channel unit inverters into a shared node tilted the steps and stopped at slow_cold");
  the unit's current has to be set by a source.
- The drift and the supply sensitivity fell with the delay, but the path is still 410 .. 690 ps of
  mostly CMOS; at slow_cold 0.57 .. 0.68 ps/mV is more than the whole path's 0.5 ps/mV.
