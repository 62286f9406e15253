# Slicer offset, trim table and offset calibration

The slicer (a StrongARM latch with an output latch and a capacitive offset-trim DAC, one cell) is
trimmed once per slicer by the logic's offset calibration, with the line idle. This note gives the
trim table over all 64 codes at each corner, the offset over the kit's mismatch before and after
that calibration, how the calibration works and why the common mode it runs at matters.

Where the numbers come from (all on the schematic):

| run | what | how it was run |
|---|---|---|
| mm | 30 mismatch samples a corner of benches/slicer_mm.sp | `signoff sim signoff/gapcap.toml slicer_mm --corner C --samples 30 -j 2` (C = typical, slow, fast) |
| trim | the trim table, no mismatch, at the two common modes of the mm deck | `gapcap.blocks.slicer.run_trim` (benches/model_slicer_trim.sp), design-time header of the corner |
| ref | the lines' levels: the operating point of an rxterm (rl = 4) alone, and of an rxterm with a capdrv on the long route's preset (cs 12, gm 6, static data) | a design-time deck of those cells, no mismatch |
| idle | four mm samples rerun with one more read: the calibrated code at the idle level too | signoff's run decks of those samples with that read added, run by hand |
| known | the mm deck's search on a comparator with a stated threshold, trim step and memory in place of the slicer | design-time, plain elements |

## Results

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
-1.3 to -5 mV), and the mean of the two thresholds is what the offset reads.

The mm deck runs this search with 4 counted decisions a trial after one settling decision (the
logic waits after a code change; x_p and x_n start the first decision after a change from the
previous code's precharge). The deck has no noise source, so a trial's decisions repeat; the
lane's 0.55 mV rms of slicer and line noise would dither a threshold within it of zero. Run
known checked the search and the offset reading on a comparator with a stated threshold (design
time, plain elements; threshold = offset + step x t, memory +-h/2): offset +7.3 mV and step 2 mV
gave raw 7.300 mV, t = -4 and -0.708 mV after trim; -7.3 mV gave t = +3 and -1.294 mV; 5.1 mV,
2.5 mV steps and 1 mV of memory gave thresholds 4.614 / 5.591 mV after a 1 / after a 0, mean
5.103 mV, and t = -2; +80 and -80 mV stopped at the range checks (cal_fail = 1, no offset lines).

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
at the idle level with zero input; then at the data's level two bisections a code (after a 1,
after a 0) over +-100 mV in 12 halvings (0.049 mV), each test decision after a forced one of the
stated polarity, at the mid code and at the calibrated code. 138 decisions in one transient held
by `stop` at the end of each cycle. It prints offset_mv (the magnitude), raw_offset_mv (signed,
for the sigma row), trim_code, trim_step, and cal_fail / bis_fail / hold_fail flags; a failed
calibration or bisection prints no offset lines, so the row fails.

The two levels are stated in the deck (0.622 vdd, and (idle + g vdd/2) / (1 + g) with g = 0.092
from run ref at typical) rather than made by the blocks in it: with an rxterm and a capdrv in
the deck each run took five times as long (see the failure note "slicer_mm: the reference lines
in the deck made each run five times as slow"). The stated data level is within 1.4 mV (slow)
and 3.5 mV (fast) of the blocks' operating point; the trim's sensitivity to the common mode
(about 0.11 mV of trimmed offset per mV at full scale, far less at the codes used) makes that
small against the 10 mV limit.

## Known limits

- The calibration's rule (keep the last code at or below zero) leaves up to one trim step of
  offset, one-sided: up to 4.1 mV at fast. A search that ended by choosing the nearer of the two
  neighbouring codes would halve it; that is the logic's choice, not the slicer's.
- The trim's reach at slow, 37.4 mV at the idle level where the range checks run (36.4 mV at the
  data's), is 4.4 raw sigmas (8.46 mV): about 1 in 100 000 slicers would fail the range check
  there (a Gaussian estimate from 30 samples, not run).
- The deck has no noise: a trial's ones are all or nothing except where the latch's memory
  makes them alternate; the logic's trials on a real line count noisy decisions.
