# Slicer offset, trim table and offset calibration

The slicer (a StrongARM latch with an output latch and a capacitive offset-trim DAC, one cell) is
trimmed once per slicer by the logic's offset calibration, with the line idle. This note gives the
trim table over all 64 codes at each corner, the offset over the kit's mismatch before and after
that calibration, how the calibration works and why the common mode it runs at matters.

Where the numbers come from (runs mm-x2, mm-x and mm-x0 on the drawn slicer's extraction,
build/extracted/slicer.spice, which every bench simulates; the others on the schematic):

| run | what | how it was run |
|---|---|---|
| mm-x2 | 30 mismatch samples a corner of benches/slicer_mm.sp as it is now (74 decisions a run), extracted slicer | `signoff sim signoff/gapcap.toml slicer_mm --corner C -j 1` (C = typical, slow, fast; 30 samples, seeds 1..30; two corners at once, each in its own copy of the project) |
| mm-x | the same 30 samples of the deck of 100 decisions, extracted slicer (rerun beside mm-x2 with the same figures) | `signoff sim signoff/gapcap.toml slicer_mm --corner C -j 1` (C = typical, slow, fast; 30 samples, seeds 1..30) |
| mm-x0 | the same 30 samples of the deck before (138 decisions a run, the offset read as the middle of the two thresholds), extracted slicer | `signoff sim signoff/gapcap.toml slicer_mm --corner C` (typical with -j 2, slow with -j 1) |
| mm | 30 mismatch samples a corner of the deck of 138 decisions on the schematic (before the slicer was drawn; the offset read as the middle of the two thresholds) | `signoff sim signoff/gapcap.toml slicer_mm --corner C --samples 30 -j 2` (C = typical, slow, fast) |
| trim | the trim table, no mismatch, at the two common modes of the mm deck | `gapcap.blocks.slicer.run_trim` (benches/model_slicer_trim.sp), design-time header of the corner |
| ref | the lines' levels: the operating point of an rxterm (rl = 4) alone, and of an rxterm with a capdrv on the long route's preset (cs 12, gm 6, static data) | a design-time deck of those cells, no mismatch |
| idle | four mm samples rerun with one more read: the calibrated code at the idle level too | signoff's run decks of those samples with that read added, run by hand |
| known | the mm deck's search on a comparator with a stated threshold, trim step and memory in place of the slicer | design-time, plain elements |

## The offset's definition

A slicer with memory has two thresholds: the input at which its decisions turn after a 1 (thr1)
and after a 0 (thr0). A static input between them is decided by the decision before it, so an
input of either sign within the larger of |thr1| and |thr0| of zero can be decided wrong. The
offset is therefore the worse threshold against the input's zero:

    offset_mv = max(|thr1|, |thr0|)   at the calibrated code, the data's common mode

It used to be their middle, |(thr1 + thr0) / 2|, which leaves half the memory out: the memory
(thr0 - thr1) at the calibrated code is 0.63-0.83 mV at typical, 0.63-1.32 mV at slow and
1.61-1.81 mV at fast (run mm-x), so the worst offset rises by 0.37 mV at typical (2.39 -> 2.76 mV,
sample 23, run mm-x0's thresholds under either rule), by 0.49 mV at slow (1.88 -> 2.37 mV,
sample 18, the same) and by 0.85 mV at fast (3.69 -> 4.54 mV, sample 18, run mm-x's thresholds
under either rule). The row offset_trimmed (at most 10 mV, every sample) holds at each corner.

raw_offset_mv keeps the middle, (thr1 + thr0) / 2 at the mid code, signed: it is not a magnitude
held to a limit but a signed figure whose sigma over the samples is the row (offset_raw_sigma,
reported). The memory is nearly the same in every sample (0.73-0.83 mV at the mid code at
typical, run mm-x), a systematic part that the middle keeps out of the spread; the worse
threshold with its sign would move each sample away from zero by half of it and fold it into the
sigma (9.46 against 9.16 mV at typical, run mm-x0). The deck prints the worse one at the mid code
as raw_worst_mv beside it.

## Results on the drawn slicer (run mm-x)

| corner | raw offset mean | raw offset sigma | worst offset after trim (the worse threshold) | mean offset after trim | worst by the middle (the rule before) | memory at the calibrated code | trim steps used (t) |
|---|---|---|---|---|---|---|---|
| typical | -2.48 mV | 9.16 mV | 2.78 mV (sample 23) | 1.47 mV | 2.42 mV | 0.63-0.83 mV | -8 .. +8 |
| slow | -2.38 mV | 9.03 mV | 2.39 mV (sample 18) | 1.27 mV | 1.88 mV | 0.63-1.32 mV | -10 .. +11 |
| fast | -2.34 mV | 9.54 mV | 4.54 mV (sample 18) | 2.20 mV | 3.69 mV | 1.61-1.81 mV | -7 .. +7 |

Run mm-x, 30 samples a corner (seeds 1..30), the extracted slicer with the kit's mismatch; run
mm-x2 (the deck now, 74 decisions) gave the same trim codes and the same four thresholds for all
90 samples but one threshold: slow sample 3's after a 0 at the calibrated code, -0.195 against
-0.098 mV (one step of the read), which is not its worse one (offset_mv 1.123 mV in both). The
specification's limit on the trimmed offset (at most 10 mV, every sample) holds at every corner
with 5.4 mV or more to spare. The trimmed thresholds lie within -4.54 .. +1.86 mV (fast) and no
calibrated read left its narrow bracket (wide_reads = 0 in all 90 runs). The raw means (-2.3 to
-2.5 mV, the same seeds at each corner) are 1.4-1.5 standard errors from zero. The drawn slicer's
own row in signoff/slicer.toml runs the same deck on the same extraction: `signoff sim
signoff/slicer.toml slicer_mm --corner typical -j 2` gave 2.7832 mV (sample 23), as above, and
so did the deck of 74 decisions (`-j 1`, the same 30 trim codes and thresholds as run mm-x2); slow
and fast were not run under that configuration.

## Results on the schematic (run mm, the deck of 138 decisions, the offset as the middle)

| corner | raw offset mean | raw offset sigma | worst \|offset after trim\| | mean \|offset after trim\| | trim steps used (t) | CPU a run |
|---|---|---|---|---|---|---|
| typical | +2.53 mV | 8.65 mV | 2.44 mV (sample 21) | 1.12 mV | -8 .. +5 | 13.2 s |
| slow | +2.62 mV | 8.46 mV | 1.39 mV (sample 19) | 0.51 mV | -11 .. +8 | 10.5 s |
| fast | +2.51 mV | 9.09 mV | 3.69 mV (sample 18) | 1.38 mV | -7 .. +4 | 11.7 s |

Run mm, 30 samples a corner (seeds 1..30, the same at each corner). The limit on the trimmed
offset (locked: at most 10 mV, every sample) holds at every corner with 6 mV or more to spare;
the raw sigma is reported. Raw = the threshold at the mid code (000000) at the data's common mode,
signed (in_p - in_n at which the decisions turn); trimmed = the same at the calibrated code.
The codes used (register values) lie within 0-5 and 33-40 at typical, 0-8 and 33-43 at slow,
0-4 and 33-39 at fast;
no sample came near the trim's reach (the largest raw offset, 19.2 mV at fast, needed t = -7 of
31). The raw means (+2.5 mV at each corner, the same seeds) are 1.6 standard errors from zero;
without mismatch the offset is 0.02 mV (trim, code 0). The input pair alone predicts 7.6 mV of
sigma (the slicer cell's header); the rest comes from the latch and the trim units.
CPU a run: user time of the whole 30-sample command over 30, two runs at once beside other work;
ngspice alone on one run's deck (typical sample 21, 138 decisions, run by hand beside other work)
took 9.0 CPU s and printed the same figures (run idle: 187 decisions, 12.4-13.0 s).

### Trim table (run trim, no mismatch)

| corner | common mode | monotonic over 64 codes | step min | step max | mean step | first step (code 0 -> 1) | reach +31 / -31 | codes 0 and 32 |
|---|---|---|---|---|---|---|---|---|
| typical | data 1.1011 V | yes | 0.95 mV | 2.80 mV | 1.88 mV | 2.52 mV | +58.20 / -58.25 mV | 0.020 / -0.019 mV |
| typical | idle 1.1196 V | yes | 0.93 mV | 2.91 mV | 1.95 mV | 2.60 mV | +60.29 / -60.34 mV | 0.021 / -0.019 mV |
| slow | data 1.0460 V | yes | 0.36 mV | 1.81 mV | 1.18 mV | 1.70 mV | +36.41 / -36.45 mV | 0.007 / -0.019 mV |
| slow | idle 1.0636 V | yes | 0.34 mV | 1.90 mV | 1.21 mV | 1.78 mV | +37.39 / -37.43 mV | 0.008 / -0.018 mV |
| fast | data 1.1562 V | yes | 1.39 mV | 4.13 mV | 2.74 mV | 3.49 mV | +84.86 / -84.92 mV | 0.027 / -0.020 mV |
| fast | idle 1.1756 V | yes | 1.43 mV | 4.26 mV | 2.83 mV | 3.61 mV | +87.53 / -87.59 mV | 0.027 / -0.019 mV |

Monotonic: the threshold rises at every step along the signed trim t = -31 .. +31 (codes 63 .. 33,
0, 1 .. 31; code 32 is the second mid code). Reach = threshold at code 31 (63) minus code 0.
The largest steps sit at the binary carries (t = 7 -> 8, 15 -> 16 and their mirrors), the
smallest between t = 27 and 28, and the table compresses towards full scale (typical, data: code
16 gives 35.0 mV, code 31 58.2 mV). Trim deck CPU: 40-44 s a corner for both common modes.
The thresholds after a 1 and after a 0 differ (the latch's memory, threshold after a 0 minus
after a 1): -2.9 .. +0.4 mV at typical, -5.3 .. -1.3 mV at slow, -1.1 .. +2.2 mV at fast over the
codes (the table holds their mean).

## How the calibration works

The sequencer's step IDLE_CAL (rtl/seq.sv), with the driver idle and the line at the receiver
load's level, on each slicer at once:

1. Range checks. At t = +31 (threshold fully up) nearly all ones (at least 15/16 of a trial's
   decisions), or at t = -31 nearly no ones (at most 1/16), means the offset is beyond the trim's
   reach: the sequencer stops in FAIL (reason: offset beyond trim range).
2. A 6-bit successive approximation on u = t + 32, MSB first from u = 0: the trial at u | bit
   keeps the bit when the ones are at least half of its decisions (the threshold is still below
   zero). The result is t = u - 32, clamped to -31.
3. Trims are signed steps t; the register holds sign-magnitude codes (bit 5 the sign, 1 = down;
   bits 4..0 = |t|), so t = -6 is code 38.

The search keeps the largest t whose threshold is still at or below zero input: it leaves the
threshold between one step below zero and zero, not centred on it. That is most of the residual:
the signed trimmed offsets of run mm lie at -2.44 .. +0.61 mV (typical), -0.85 .. +1.39 mV (slow),
-3.69 .. +0.90 mV (fast), mean -1.08 / +0.11 / -1.16 mV, and the worst of each corner is within
the largest trim step there (2.80 / 1.81 / 4.13 mV at the data's common mode). The latch's memory
adds to it: with no noise, a static zero input between the thresholds after a 1 and after a 0
gives a trial that repeats the decision before it (fast: +2 mV of memory) or alternates (slow:
-1.3 to -5 mV). (These figures are run mm's, the schematic, whose offset was the mean of the two
thresholds; on the drawn slicer the memory is +0.6 to +1.8 mV at every corner, and the offset is
now the worse threshold: "The offset's definition" above.)

The mm deck runs this search with 2 decisions let pass after each code change (the logic waits
trial_settle_i cycles of 8 decisions after a code change; x_p and x_n start the first decision
after a change from the previous code's precharge, and at slow a change took two decisions to
settle, docs/failures/slicer-mm-cheaper-reads.md), then counts one decision where it repeats the
last settling one (the trial is steady) and 2 where it does not (alternating or still settling;
an even count takes an alternating trial as half, as 4 did). It was one settling decision and 4
counted, then 2 and 2. In run mm-x2 every trial of the 90 samples but three was steady at its
first counted decision; slow samples 7, 8 and 30 had one trial each that counted 2 (75 decisions;
the rest 74, or 76 where t = 0 leaves the mid code's read the whole +-25 mV), and all three kept
their codes. The deck has no noise source, so a trial's decisions repeat; the
lane's 0.55 mV rms of slicer and line noise would dither a threshold within it of zero. Run
known checked the search and the offset reading on a comparator with a stated threshold (design
time, plain elements; threshold = offset + step x t, memory +-h/2): offset +7.3 mV and step 2 mV
gave raw 7.300 mV, t = -4 and -0.708 mV after trim; -7.3 mV gave t = +3 and -1.294 mV; 5.1 mV,
2.5 mV steps and 1 mV of memory gave thresholds 4.614 / 5.591 mV after a 1 / after a 0, mean
5.103 mV, and t = -2; +80 and -80 mV stopped at the range checks (cal_fail = 1, no offset lines).
That was the deck of 138 decisions. tests/test_slicer_mm.py runs the deck as it is now on the same
comparator (tests/cases/slicer_known.spice): +7.3 and -7.3 mV as above; 5.1 mV, 2.5-mV steps and
1 mV of memory of either sign give t = -2 and offset_mv 0.6 mV, the worse of -0.4 and +0.6 mV
whichever polarity it follows (their middle would read 0.1 mV); a common-mode gain that leaves the
calibrated code's threshold at -18.9 mV is read over the whole bracket (18.9 mV, not the narrow
bracket's edge); +80 mV stops at the range check.

## Why the idle and the data common mode differ, and what it costs

The calibration runs with the driver idle: the line sits at the receiver load's level, 0.622 vdd
(run ref: 1.11905 / 1.06280 / 1.17563 V at typical / slow / fast). With data running, the
driver's Gm (a linear conductance from a rail-level copy of the data, mean vdd/2) pulls the line
towards vdd/2: run ref gave 18.4 / 18.9 / 15.9 mV lower with the long route's preset. The slicer
decides at that lower level, where:

- the trim is weaker: a trim capacitor slows its side's integrating node, and the input-referred
  size of that scales with the input pair's overdrive. Code 31 moves the threshold 58.2 mV at the
  data's level against 60.3 mV at the idle level (typical; -3.5 %); at 0.9 V it is 35.5 mV (the
  slicer cell's header);
- the offset that the mismatch makes moves with the overdrive too (the pair's current-factor
  mismatch and the latch's part referred to the input).

So the code found at the idle level leaves a slightly different offset at the data's level. Run
idle measured both for four samples: the trimmed offset moved by -0.49 mV (typical sample 5:
-0.19 mV idle, -0.68 mV data), -0.02 mV (typical 21: -2.42 / -2.44), +0.27 mV (fast 18: -3.96 /
-3.69) and +0.10 mV (slow 19: +1.29 / +1.39). This is why the mm deck calibrates at the idle level
and reads the offset at the data's: that is the offset the lane decides with. It is well under
the search's own step.

## The bench (benches/slicer_mm.sp)

One slicer cell (xdut) with the kit's mismatch of the run's sample (signoff draws it with the
kit's mismatch section and a seed per sample; seeds 1 and 2 gave raw offsets +1.59 and +10.18 mV
at typical, the same in two runs), a 1 GHz clock behind 50 ohm with 58 ps ramps, q into the
deserialiser's input inverter, each input from a source behind 50 ohm and 1 pF. The search above,
at the idle level with zero input; then at the data's level two bisections a code, at the mid
code and at the calibrated code: the threshold after a 1 (at the mid code in the half of +-25 mV
on the side that the kept trim's sign gives, 8 halvings, or all of it in 9 where t = 0; at the
calibrated code in -5.47..+0.78 mV, 6 halvings), then after a 0 (in -0.39..+2.73 mV from the
first, 5 halvings), each final bracket 0.098 mV on the grid of +-100 mV, each test decision after
a forced one of the stated polarity 20 mV beyond the bracket; a narrow bracket that does not hold
its threshold gives way to +-100 mV in 11 halvings (wide_reads counts it). 74 decisions in one
transient held by `stop` at the end of each cycle (100 before: 2 settling and 2 counted a trial,
the mid code's threshold after a 1 over +-100 mV in 11 halvings, the calibrated one's over
+-12.5 mV in 8, each after a 0 within +-6.25 mV of the one after a 1 in 7; 138 before that: one
settle and 4 counted a trial, 12 halvings over +-100 mV for every threshold). It prints offset_mv (the worse threshold's magnitude), raw_offset_mv (the middle,
signed, for the sigma row), raw_worst_mv, trim_code, trim_step, wide_reads and cal_fail /
bis_fail / hold_fail flags; a failed calibration or bisection prints no offset lines, so the row
fails.

The trim fault (tests/faults/trimdac_bit4_follows_bit3.patch, [[fault]] in signoff/gapcap.toml,
fails spec:offset_trimmed) on this deck of 74 decisions: applied to a copy of the project (the
patch, its build line, `make extract`), `signoff sim signoff/gapcap.toml slicer_mm --corner
typical -j 1` missed the row: sample 13 (t = -8 on the good slicer) ends at t = -24, whose code
turns on bit 3's 8 units and bit 4's 16 that now follow them, and reads 28.08 mV (its calibrated
read left the narrow bracket and was read wide, 96 decisions); the other 29 samples, which need
under 8 units, stay within 0.39-4.54 mV (the search finds the same units by another code). The
deck of 100 decisions gave the same in the same test (sample 13, t = -24, 28.08 mV).

The two levels are stated in the deck (0.622 vdd, and (idle + g vdd/2) / (1 + g) with g = 0.092
from run ref at typical) rather than made by the blocks in it: with an rxterm and a capdrv in
the deck each run took five times as long (see the failure note "slicer_mm: the reference lines
in the deck made each run five times as slow"). The stated data level is within 1.4 mV (slow)
and 3.5 mV (fast) of the blocks' operating point; the trim's sensitivity to the common mode
(about 0.11 mV of trimmed offset per mV at full scale, far less at the codes used) makes that
small against the 10 mV limit.

## The bench's cost

CI runs slicer_mm over 30 samples at three corners three times (the row in signoff/gapcap.toml,
the same row in signoff/slicer.toml, the trim fault's rerun): 270 runs. The deck of 138 decisions
cost about 20 CPU s a run beside CI's other work; that of 100 decisions about 13-14; it is now 74
decisions and about 10 (-25 % in Newton iterations and time points, the same figures).

| run | deck | decisions a run | Newton iterations a run | time points a run | CPU a run |
|---|---|---|---|---|---|
| mm-x0, typical (-j 2) | 138 decisions | 138 | 32 175 (sample 23, its run deck by hand) | 9 280 | 20.8 s |
| mm-x0, slow (-j 1) | 138 decisions | 138 | | | 19.7 s |
| mm-x, typical (-j 1) | 100 decisions | 100 | 23 609 (-27 %) | 6 742 | 14.1 s |
| mm-x, slow (-j 1) | 100 decisions | 100 | 23 254 | 6 739 | 14.6 s |
| mm-x, fast (-j 1) | 100 decisions | 100 | 24 392 | 6 738 | 16.4 s |
| side by side: typical samples 5 and 23, their run decks by hand, both decks at once | 138 / 100 | 138 / 100 | 32 035-32 175 / 23 424-23 443 | 9 280 / 6 734 | 19.6-20.1 s / 13.2-13.3 s (-33 %) |
| mm-x rerun, typical / slow / fast (-j 1) | 100 decisions | 100 | 23 609 / 23 254 / 24 392 | 6 742 / 6 739 / 6 738 | 12.9 / 12.0 / 12.9 s |
| mm-x2, typical / slow / fast (-j 1, two corners at once) | 74 decisions | 74-76 | 17 608 / 17 326 / 18 166 (-25.4 / -25.5 / -25.5 %) | 5 025 / 5 021 / 5 022 | 10.5 / 10.7 / 10.8 s |
| in turn: typical sample 23, its run deck by hand, the two decks alternately twice | 100 / 74 | 100 / 74 | 23 424 / 17 366 (-25.9 %) | 6 734 / 4 992 | analysis 13.3, 16.8 s / 10.7, 11.4 s (-26 %) |

CPU a run: user + sys of the whole 30-sample command (`time`), over 30, beside other work (the
machine's load was 13-15 on 8 cores), so the rows compare only roughly; iterations and time
points (ngspice's `rusage all`, which the deck now prints) do not depend on the load.

What was changed, one at a time, and what each did (the figures over the same seeds; "sample 23"
runs are its signoff run deck at typical, run by hand with signoff's start-up file):

| change | figures | Newton iterations | kept |
|---|---|---|---|
| largest step 20 -> 50 ps (with a breakpoint at the hold point) | sample 23: thresholds moved by up to 0.49 mV (raw after a 1: -16.87 against -16.38; a 10-ps step gave -16.43) | 34 695 -> 24 318 | no |
| largest step 20 -> 30 ps | sample 23: the calibration found t = 8 where 20 and 10 ps found 7 (its trial at t = 8 turned: that threshold at the idle level lies near zero), so the trimmed offset moved by a trim step | 34 695 -> 28 931 | no |
| largest step 50 ps with trtol 1 | sample 23: up to 0.10 mV off the 10-ps run, as the 20-ps step | 34 811 | no (no saving) |
| reltol 1e-3 -> 2e-3 | sample 23: trimmed thresholds 0.10 mV lower | 34 695 -> 34 275 | no |
| KLU | sample 23: the same thresholds to the last bit | 34 695 -> 34 978; factor + solve 21 % of the load time under both | yes (neutral) |
| forced decisions 3 mV instead of 20 mV beyond the bracket | sample 23: the same four thresholds to the last bit | 32 175 -> 32 218 | (a check) |
| tests after tests (no forced decisions), 1 settle + 2 counted a trial | typical, 30 samples: the same codes, thresholds within 0.07 mV; slow, 30 samples: thresholds after a 0 up to 0.42 mV lower, and sample 30 trimmed to t = 4 instead of 3 (docs/failures/slicer-mm-cheaper-reads.md) | 15 996 a run (typical, 65-73 decisions) | no |
| the deck now (last row), with its hold point (and the level and code changes) at 0.971 ns, on the clock's own breakpoint, and thr0 within +-3.125 mV in 6 halvings (96 decisions) | typical, 30 samples: the same codes, thresholds within 0.098 mV | 23 609 -> 23 690 a run, time points 6 742 -> 6 855 | no |
| 2 settle + 2 counted a trial (40 -> 32 decisions); thr0 within +-6.25 mV of thr1 (7 halvings), thr1 at the calibrated code within +-12.5 mV (8), thr1 at the mid code +-100 mV in 11: every bracket 0.098 mV (was 0.049); each test after a forced decision, as before | see below | 23 609 a run (typical) | yes (the deck of 100 decisions) |
| clock from a B source (the same ramps, no breakpoints), 20-ps step | sample 1: one threshold one step of the read off; sample 19: raw thresholds +0.10 / +0.20 mV (the pulse at a 10-ps step reads them as at 20 ps) | 23 762 -> 19 202 (sample 1; time points 6 741 -> 5 335) | no (docs/failures/slicer-mm-clock-without-breakpoints.md) |
| that clock and a 25-ps step, with the cheaper reads below | typical, 30 samples: 3 trim codes changed (samples 8, 16, 18), raw thresholds up to 0.29 mV off | 13 330 a run (82 decisions) | no |
| the rise's corners from a source (its breakpoints kept), the fall from a B source (none), deck of 74 decisions | sample 19: the same four thresholds and code | 17 318 -> 17 253 (-0.4 %), time points 4 992 -> 4 900 | no (too little) |
| pulse clock, 25-ps step | sample 8: t = -7 -> -6 (its trial at -7 lies within about 0.1 mV of zero); sample 19 the same | 23 762 -> 20 680 (sample 1) | no |
| largest step 100 ps with trtol 1, 2 or 3 (B-source clock) | sample 1: trtol 1 one step of the read off, 2 up to 0.5 mV, 3 a code changed | 20 681 / 15 377 / 15 500 (against 19 202 at 20 ps) | no |
| a calibration trial ends at its first counted decision when that repeats the last settling one, else counts 2 (32 -> 24 decisions) | with the brackets below: see the next table | | yes |
| narrow first brackets on the whole bracket's grid, falling back to +-100 mV: thr1 at the mid code +-25 mV in 9 halvings (half of it, in 8, on the side the kept trim's sign gives), at the calibrated code -5.47..+0.78 mV in 6, thr0 thr1 -0.39..+2.73 mV in 5 (68 -> 50 decisions) | typical, 30 samples, with the trial count above and the half bracket not yet: every figure the same (76 decisions, 17 971 iterations, -23.9 %) | 23 609 -> 17 608 (typical, all of it) | yes |
| ngspice without `ngbehavior=hsa` (signoff's start-up file sets it; the deck cannot unset it before its netlist is read), by hand on sample 1 | a different mismatch draw: raw offset -16.97 against -10.82 mV, so not the same sample; expansion 1.18 against 0.65 s, transient load time 7.4 against 8.1 s (one run each, beside other work) | 23 513 | no |
| no settling decision before the two reads (74 -> 72) | typical, 30 samples: one threshold after a 0 one step of the read off | 17 147 (-27.4 %) | no |

The deck now against the deck of 138 decisions, the same 30 seeds (runs mm-x and mm-x0):

| corner | trim codes | largest threshold change | worst offset (worse threshold) | worst offset by the middle | raw sigma |
|---|---|---|---|---|---|
| typical | all 30 the same | 0.025 mV | 2.783 against 2.759 mV (sample 23) | 2.417 against 2.393 mV | 9.160 against 9.157 mV |
| slow | all 30 the same | 0.073 mV (one threshold; the rest 0.025) | 2.393 against 2.368 mV (sample 18) | 1.880 against 1.880 mV | 9.026 against 9.028 mV |

The changes are within the read's resolution (0.098 mV now, 0.049 mV before, and about 0.1 mV of
the transient's own accuracy) and the raw sigma within 0.04 %. At fast the deck of 138 decisions
was not rerun here; CI's run of it (README) gave a worst of 3.71 mV by the middle and a sigma of
9.54 mV, and run mm-x 3.69 mV by the middle (sample 18) and 9.54 mV.

The deck now (74 decisions) against the deck of 100, the same 30 seeds (runs mm-x2 and mm-x):

| corner | trim codes | thresholds changed | offset_mv | raw_offset_mv | worst offset | raw sigma | Newton iterations a run |
|---|---|---|---|---|---|---|---|
| typical | all 30 the same | none | all 30 the same | all 30 the same | 2.783 mV (sample 23) in both | 9.160 mV in both | 23 609 -> 17 608 |
| slow | all 30 the same | one: sample 3's after a 0 at the calibrated code, -0.098 -> -0.195 mV (not its worse one) | all 30 the same | all 30 the same | 2.393 mV (sample 18) in both | 9.026 mV in both | 23 254 -> 17 326 |
| fast | all 30 the same | none | all 30 the same | all 30 the same | 4.541 mV (sample 18) in both | 9.542 mV in both | 24 392 -> 18 166 |

Where the cost now goes: 74 decisions a run (the calibration 24: 8 trials of 2 settling and 1
counted decisions; the reads 50: 2 settling decisions and 24 halvings of a forced and a test
decision), about 235 Newton iterations and 68 time points a decision (50 of them the 20-ps step
over the 1-ns cycle, about 14 the step cuts at the clock's four ramp corners, about 3 the hold
and its source changes). The 6 CPU s a run that would halve the bench's cost is not reached:
the decisions cannot go much lower (8 trials of at least 3 decisions; each threshold needs a
forced decision before every test, and 0.098 mV from the brackets that the 90 samples need is
24 halvings; a threshold read by a ramp of the input across many decisions was not tried: each
decision of a ramp follows a near-threshold one of the same polarity, the read that set the
threshold after a 0 up to 0.42 mV low at slow, docs/failures/slicer-mm-cheaper-reads.md), and the
cheaper decisions that were tried (a clock without breakpoints, a 25-ps
step, a looser truncation-error control) each moved a trim code or a threshold by more than the
read's resolution (table above and docs/failures/slicer-mm-clock-without-breakpoints.md).

## Known limits

- The calibration's rule (keep the last code at or below zero) leaves up to one trim step of
  offset, one-sided: up to 4.1 mV at fast. A search that ended by choosing the nearer of the two
  neighbouring codes would halve it; that is the logic's choice, not the slicer's.
- The trim's reach at slow, 37.4 mV at the idle level where the range checks run (36.4 mV at the
  data's), is 4.4 raw sigmas (8.46 mV): about 1 in 100 000 slicers would fail the range check
  there (a Gaussian estimate from 30 samples, not run).
- The deck has no noise: a trial's ones are all or nothing except where the latch's memory
  makes them alternate; the logic's trials on a real line count noisy decisions.
