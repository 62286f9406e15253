# cid: the slicer-input level after 32 equal bits

The specification asks that after 32 equal bits the slicer-input level stays at or above 50 mV
differential on both routes, from a driver-and-channel bench in transistors (rows cid_level_long
and cid_level_short, at each corner and at -40 and 105 C). The `cid` deck, benches/cid.sp, is that
bench. Every figure below comes from a run named beside it: `signoff sim signoff/gapcap.toml cid
--corner typical,slow,fast` (ngspice 45, the schematics of predrv, capdrv and rxterm, and the
slicer's schematic or, where a table says so, its extraction), or the same command in a copy of
the project under build/cid/ whose deck had only its `.param` line of codes changed.

## What the deck does

- Both routes side by side, each with its own chain: a bench PWL source (30 ps ramps, 100 ohm)
  -> predrv -> capdrv -> tx pads -> channel (spice/channel.spice, 8 mm and 2 mm) -> rx pads ->
  rxterm, and on rxterm's node the two clocked slicers of spice/lane_rx.spice (even on ck, odd on
  ck_b, trim code 0, 1 GHz bench clocks behind 50 ohm), their outputs loaded as the lane loads
  them. The quiet neighbour of each route is terminated at both ends as the lane terminates the
  clock route's neighbour (150 fF and a Thevenin 15.9 kOhm at 1.12 V).
- Pattern, 104 bits at 2 Gb/s: 40 bits of the lane bench's PRBS7 (seed 0x7F), 32 ones, 32 zeros.
  The run of ones follows mixed data; the run of zeros follows the run of ones, the hardest start
  for a line whose level grows along a run. The PRBS's first seven bits are ones and the operating
  point is taken with the source at a one (the settled line of an endless run of ones), so those
  bits are the operating point's state until 1.5 ns; the run of ones starts at 18 ns, the run of
  zeros at 34 ns, and the transient ends at 51 ns. The slicer clocks run from 12.5 ns, 11 bits
  before the run of ones (held before: ck low, ck_b high, the four slicers on the line as its
  load).
- Codes: a plain deck cannot train, so it runs the driver's design codes of each route
  (gapcap/codes.py PRESETS, which the clock lane also runs): long cs 12, gm 6, rl 4; short cs 6,
  gm 5, rl 3. They are not the logic's register presets (codes.REG_PRESETS, the codes training
  found at typical: long cs 10, gm 4, rl 4; short cs 9, gm 4, rl 3).
- Figure: level_long_mv and level_short_mv are the least of sign x (v(rx_p) - v(rx_n)) over the
  32 bits of both runs, each bit read at its middle (the receiver's zero crossing into the run +
  (k - 0.5) UI). The least over the run, not the 32nd bit alone, because every bit of the run is
  sliced and the least is the stricter figure: a level that droops is smallest at the end of the
  run, one that grows (G x RL above Cs/Cwire) at its start. Read at the bits' middles, so the
  long route's ringing for about one UI after an edge stays out (it is in dip_*_mv). A wrong
  polarity gives a negative figure.
- Cost: 51 ns at a largest step of 40 ps, 7970-9560 Newton iterations and 2140-2460 time points a
  run, about 1.6 CPU minutes beside other work (the deck before, 54 ns at 20 ps: 12 300-13 600
  and 3400-3650, about 2.2-2.6; the 10-ps deck: about 20 000 and 6042, about 4.1; "The deck's
  cost" below).

## The level at the route presets

The deck as it is now (40-ps step, 51 ns, the slicer clocks from 12.5 ns) on the drawn slicer's
extraction, `signoff sim signoff/gapcap.toml cid --corner typical,slow,fast -j 2`; mV:

| corner | temp | level_long_mv | long: ones / zeros | level_short_mv | short: ones / zeros |
|---|---|---|---|---|---|
| typical | -40 | 125.3 | 125.3 / 144.3 | 134.8 | 134.8 / 146.7 |
| typical | 105 | 148.7 | 161.4 / 148.7 | 163.6 | 175.1 / 163.6 |
| slow | -40 | **94.8** | 94.8 / 146.7 | **97.2** | 97.2 / 129.1 |
| slow | 105 | 161.3 | 161.3 / 172.1 | 175.9 | 175.9 / 180.6 |
| fast | -40 | 130.5 | 130.5 / 135.4 | 145.8 | 150.2 / 145.8 |
| fast | 105 | 120.1 | 152.7 / 120.1 | 137.0 | 164.1 / 137.0 |

The deck before (20-ps step, 54 ns), the same command with `--corner C` (C = slow, then
typical,fast); mV:

| corner | temp | level_long_mv | long: ones / zeros | level_short_mv | short: ones / zeros |
|---|---|---|---|---|---|
| typical | -40 | 125.4 | 125.4 / 144.4 | 134.1 | 134.1 / 147.7 |
| typical | 105 | 149.7 | 161.2 / 149.7 | 165.4 | 174.1 / 165.4 |
| slow | -40 | **94.6** | 94.6 / 146.9 | **97.3** | 97.3 / 130.2 |
| slow | 105 | 161.4 | 161.4 / 172.7 | 176.7 | 176.7 / 179.3 |
| fast | -40 | 131.8 | 131.8 / 134.0 | 145.4 | 152.3 / 145.4 |
| fast | 105 | 120.4 | 154.4 / 120.4 | 138.2 | 163.5 / 138.2 |

slicer_ok_* = 1 at every point of both. The table below is the earlier run on the schematic slicer
(the 10-ps deck), which the text of this section describes.

signoff sim, the 10-ps deck, schematic slicer; mV; in brackets the least over the run of ones /
the run of zeros.

| corner | temp | level_long_mv | long: ones / zeros | level_short_mv | short: ones / zeros |
|---|---|---|---|---|---|
| typical | -40 | 125.9 | 125.9 / 143.6 | 133.9 | 133.9 / 142.8 |
| typical | 105 | 149.4 | 161.5 / 149.4 | 164.1 | 175.7 / 164.1 |
| slow | -40 | **94.6** | 94.6 / 145.5 | **96.2** | 96.2 / 127.5 |
| slow | 105 | 161.3 | 161.3 / 171.8 | 176.2 | 176.2 / 177.9 |
| fast | -40 | 125.1 | 150.3 / 125.1 | 146.3 | 161.3 / 146.3 |
| fast | 105 | 120.0 | 154.5 / 120.0 | 138.3 | 163.5 / 138.3 |

Both slicers of each route decided every run's value on its last bits at every point
(slicer_ok_* = 1). The smallest level is at slow, -40 C, where the run of ones droops from 139 mV
in its first bit to 95 mV in its 32nd (long route). At fast the run of zeros is the smaller: its
first bits, right after the run of ones, are the low part of a level that then grows (the MIM is
16% lower at fast while G x RL holds).

## Trained codes and the lowest gm

The same deck with its `.param` line set to the codes that training found in the first lane
(long cs 10, gm 4, rl 4; short cs 9, gm 4, rl 3), then to those cs and rl with gm 1, the lowest
code of the emphasis search's gm window (GM_WIN reset: gm_min 1, gm_max 7; "The lane's logic",
section "Register map").

| corner | temp | trained: long | trained: short | gm 1: long | gm 1: short |
|---|---|---|---|---|---|
| typical | -40 | 95.8 | 147.6 | 62.1 | 99.9 |
| typical | 105 | 119.5 | 187.6 | 61.8 | 114.9 |
| slow | -40 | **72.0** | 106.4 | **47.7** | 69.1 |
| slow | 105 | 119.6 | 189.6 | 64.2 | 122.1 |
| fast | -40 | 115.1 | 177.4 | 61.6 | 110.6 |
| fast | 105 | 114.2 | 180.4 | 61.3 | 104.3 |

The trained codes meet 50 mV everywhere (72 mV at the worst point). With gm 1 the long route
falls to 47.7 mV at slow, -40 C, under the row's 50 mV: a gm window that starts at 1 lets the
search pick a code that misses cid_level_long there. With gm 2 at the same cs and rl (one run,
slow, -40 C) the levels are 56.2 mV long and 82.7 mV short; other cs codes were not run with
gm 1 or 2. The short route's trained cs 9 sits far above flat (G x RL 0.092 against Cs/Cwire
0.178) and still holds: its level falls from a first bit of 225-250 mV towards a DC value of
about 150 mV (vdd x G x RL/(1 + G x RL)).

## Why the level holds

Each side of the line takes two paths from the driver (spice/capdrv.spice): the series Cs, which
moves the line by vdd x Cs/(Cs + Cwire) on every edge, and the small Gm, which with rxterm's RL
holds a DC swing of vdd x G x RL/(1 + G x RL). Between the two the level after an edge moves
from the edge's value towards the DC value with tau = RL x (Cs + Cwire)/(1 + G x RL): about
30 ns on the long route and 18 ns on the short at the presets, so after 32 bits (16 ns) a run has
gone 41% (long) and 58% (short) of the way.

The level is flat when G x RL = Cs/Cwire; the presets sit within 3% of it at typical (long 0.103
against 0.100, short 0.115 against 0.112: the driver's design note, "The route code sets"), and
the DC value alone, 163 mV long and 179 mV short (benches/capdrv_tb.sp at typical, the same note,
"Results"), is three times the row's 50 mV. So the row holds with margin as long as G x RL holds,
and G x RL holds over process because G and RL are the same xhigh_po resistor.

What moves it here is the receiver load's switches at cold. rxterm joins each pull-down resistor
to the line through a PMOS whose source is the line (~1.1 V), gate at 0 and body at vdd: at low
temperature, and most at the slow corner, its overdrive is small and its resistance depends on
the line's voltage. DC operating points of rxterm alone (line held at 1.1 and 1.2 V, rl = 4, a
design-time deck under build/cid/) give its resistance per side over that 100 mV, against
15.9 kOhm at typical, 27 C:

| corner | -40 C | 27 C | 105 C | drop across the pull-down switch at 1.1 V, -40 / 27 C |
|---|---|---|---|---|
| typical | 12.1 kOhm | 15.9 kOhm | 15.8 kOhm | 171 / 49 mV |
| slow | 9.5 kOhm | 17.9 kOhm | 18.1 kOhm | 345 / 58 mV |
| fast | 12.9 kOhm | 13.6 kOhm | 13.4 kOhm | 87 / 43 mV |

The driver's G moves by less than 5% over the same temperatures (5.3-5.45 against 5.55 uS at slow
on the long codes, the same design-time deck). So at slow, -40 C the line's G x RL is about half of Cs/Cwire and the run
droops (139 -> 95 mV long); on the trained long codes, which already sit under flat (G x RL
0.069 against Cs/Cwire 0.082 at typical), it droops to 72 mV, and with gm 1 (G x RL 0.017) to
48 mV. A wider pull-down switch, or one that does not sit with its source on the line, would take
most of this back; that is a change to rxterm, not made here.

Two further facts the runs rest on: the kit's xhigh_po body is a voltage-dependent resistor
(r = {expression}), and ngspice 45 does not apply its model's temperature coefficient to it (the
current through a lone 13.2 um unit at 0.7 V was the same to 0.03% from -40 to 105 C in the same
design-time deck); so in every run here G and RL keep their 27 C values over temperature, which
leaves G x RL unchanged but not tau. And the slicers' kickback and input capacitance are in the
figures (real slicers, clocked).

## The deck's cost

CI runs cid at three corners and two temperatures for the rows, and again for the rxterm fault:
12 runs (2.1-2.2 CPU minutes a run in the clean-clone CI run of b5fb42a, docs/ci_cost.md). Three
changes since the 20-ps deck, nothing else:

- The PRBS's first seven bits are ones, and the operating point is taken with the source at a
  one: the deck before held that static state from the operating point to 4.5 ns. It now starts
  3 ns later in the pattern (a whole number of clock periods, so the slicer clocks keep their
  phase to the data): the first zero leaves the source at 1.5 ns, the run of ones at 18 ns, the
  transient ends at 51 ns.
- The largest step went from 20 to 40 ps.
- The slicer clocks start at 12.5 ns, 11 bits before the run of ones, in place of the start of
  the preamble; before, ck is held low and ck_b high (the even slicers precharged, the odd ones
  holding a decision), so all four slicers still load the line.

The first two each alone, on signoff's run deck for one point run by hand with signoff's start-up
file (design-time runs under build/cid/, the extracted slicer; such a run reads within about
0.4 mV of the same deck under `signoff sim`): at slow, -40 C the 3 ns less moved the levels by
-0.12 mV (long 94.62 -> 94.50, short 97.31 -> 97.19 mV) for 4.8 % fewer Newton iterations
(12 534 -> 11 930) and 5.2 % fewer time points (3401 -> 3224); with the 40-ps step as well, 94.76
and 97.80 mV, 9326 iterations, 2431 points. At typical, 105 C the 40-ps step alone (54 ns) read
149.10 and 164.08 mV against 149.73 and 165.38 mV, 9536 against 12 380 iterations, 2521 against
3420 points. The first two together and then all three, `signoff sim signoff/gapcap.toml cid
--corner typical,slow,fast` (-j 1, then -j 2): the held clocks moved the levels by -0.8 to
+0.2 mV (typical, 105 C, long route: 149.49 -> 148.73 mV; slow, -40 C, short: 97.89 -> 97.21) for
8.8-9.8 % fewer Newton iterations.

The deck as it is now against the deck before, `signoff sim` as above (the runs of the first two
tables of "The level at the route presets"); mV, and ngspice's counts (`rusage all`):

| corner | temp | level_long_mv | level_short_mv | Newton iterations | time points |
|---|---|---|---|---|---|
| typical | -40 | 125.40 -> 125.33 (-0.1 %) | 134.08 -> 134.80 (+0.5 %) | 12 761 -> 8630 (-32 %) | 3454 -> 2269 |
| typical | 105 | 149.70 -> 148.73 (-0.6 %) | 165.40 -> 163.63 (-1.1 %) | 12 394 -> 8288 (-33 %) | 3419 -> 2239 |
| slow | -40 | 94.62 -> 94.78 (+0.2 %) | 97.31 -> 97.21 (-0.1 %) | 12 534 -> 8368 (-33 %) | 3401 -> 2230 |
| slow | 105 | 161.39 -> 161.31 (-0.0 %) | 176.68 -> 175.91 (-0.4 %) | 12 275 -> 7968 (-35 %) | 3401 -> 2137 |
| fast | -40 | 131.85 -> 130.48 (-1.0 %) | 145.39 -> 145.77 (+0.3 %) | 13 561 -> 9558 (-30 %) | 3643 -> 2455 |
| fast | 105 | 120.42 -> 120.11 (-0.3 %) | 138.18 -> 136.95 (-0.9 %) | 12 570 -> 8648 (-31 %) | 3591 -> 2363 |

Every level is within 1.8 mV of the deck before (typical, 105 C, short route: -1.77 mV, 1.1 %;
fast, -40 C, long: -1.37 mV, 1.0 %), both ways; the worst point, slow at -40 C, reads 0.16 mV
higher (long) and 0.10 mV lower (short); slicer_ok_* = 1 everywhere. CPU, user + sys of the
command: 588 s over the six runs, 98 s a run, two at a time beside other work (load about 15 on
8 cores; the first two changes alone, one at a time: 101 s a run); the deck before, the same
command on the same day: 136 s a run (typical, both temperatures) and 132 s (slow, -40 C) at a
load that rose from about 2 to 15. So a run costs about 1.6 CPU minutes against the 1.2 aimed
at: not reached.

What was tried and not kept, or not done:

- A shorter preamble. At slow, -40 C, where the run of ones droops most, the pattern started 11 ns
  later (the operating point at a one, then the last 19.5 bits of the preamble) read level_long_mv
  78.8 and level_short_mv 85.2, 15.8 and 12.1 mV under the 20-ps deck's (first bit of the run of
  ones 106.0 against 137.5 mV, long route; a run by hand as above, on the 20-ps deck). The line's slow state at the start
  of the run is set by the whole preamble and by the operating point's endless run of ones
  before it, so the preamble stays as it is. The same run says that the level at slow, -40 C
  depends on the history before the preamble as well: a longer preamble, or another starting
  state, would read other levels there (not run).
- A larger step. 100 ps (trtol 10, typical, 105 C, 54 ns) read level_long_mv 144.1 (-3.7 %) at
  2438 time points: past 40 ps the points are the slicer clock edges' (about a dozen for each
  edge; both clocks switch every 500 ps, one slicer of each route evaluating, the other
  precharging), not the step's. With trtol 1 and 100 ps the same point read 148.5 and 162.0 mV
  at 8821 points, 1.2 and 3.4 mV under the 20-ps deck: the levels are read at the middles of the
  bits, where the slicer clocks' edges fall, in the slicers' kickback, and the 20-ps deck's
  short-route level is 2 % from that tighter run, about as much of the integration's error as
  its figures carry there.
- Not run: the slicer clocks held for more of the preamble, a looser reltol or trtol.

### The step from 10 to 20 ps (the deck before)

The largest step went from 10 to 20 ps; nothing else changed then. The deck already saved only
the 9 vectors it reads.

| corner | temp | level_long_mv, 10 ps -> 20 ps | level_short_mv, 10 ps -> 20 ps | Newton iterations | time points |
|---|---|---|---|---|---|
| typical | -40 | 126.29 -> 125.40 (-0.7 %) | 134.25 -> 134.08 (-0.1 %) | 20 256 -> 12 761 | 6042 -> 3454 |
| typical | 105 | 149.37 -> 149.70 (+0.2 %) | 164.00 -> 165.40 (+0.9 %) | 19 895 -> 12 394 | 6042 -> 3419 |
| slow | -40 | 95.6 -> 94.62 (-1.0 %) | 96.4 -> 97.31 (+0.9 %) | -> 12 534 | -> 3401 |
| slow | 105 | 161.0 -> 161.39 (+0.2 %) | 174.7 -> 176.68 (+1.1 %) | -> 12 275 | -> 3401 |
| fast | -40 | 132.3 -> 131.85 (-0.3 %) | 145.0 -> 145.39 (+0.3 %) | -> 13 561 | -> 3643 |
| fast | 105 | 119.7 -> 120.42 (+0.6 %) | 137.9 -> 138.18 (+0.2 %) | -> 12 570 | -> 3591 |

10 ps at typical: `signoff sim signoff/gapcap.toml cid --corner typical -j 1` with the 10-ps deck
on the extracted slicer; at slow and fast the 10-ps figures are the README's, from the clean-clone
CI run on the extracted slicer (one decimal; its typical figures are those of the run here to
0.1 mV). 20 ps: the runs of the table above. CPU, user + sys of each command over its runs,
beside other work (load 13-15 on 8 cores): 247 s a run with 10 ps (typical), 150 s (slow) and
156 s (typical and fast) with 20 ps. Side by side, the same run deck (typical, 105 C) with either
step started at once by hand with signoff's start-up file: 185 against 113 CPU s (-39 %), the
same figures as the signoff runs. So a run costs about 1.9-2.6 CPU minutes against the 1.5 aimed
at; the rest is device evaluation (the transient's load time is 74 % of it) at one point every
20 ps, and the netlist's expansion (about 27 s of the 10-ps run's log).

The levels move by up to 2.0 mV (1.1 %), both ways; the worst point, slow at -40 C on the long
route, reads 1.0 mV lower, and every point keeps more than 44 mV over the specification's 50 mV.

## The fault it catches

tests/faults/rxterm_return_to_vdd.patch returns one pull-down unit of rxterm's rl2 segment on
side n to vdd instead of vss (one resistor line). With rl = 4 (the long route) the n line sits
about 150 mV high (common mode 1178 against 1100 mV at typical, 105 C), an offset that only one
polarity sees. The deck applied to a copy of the project with the patch (build/cid/ft,
`signoff sim ... --corner typical,slow,fast`):

| corner | temp | level_long_mv | long: ones / zeros | level_short_mv |
|---|---|---|---|---|
| typical | -40 | 27.6 | 27.6 / 261.3 | 133.6 |
| typical | 105 | 6.9 | 6.9 / 302.5 | 163.8 |
| slow | -40 | 51.7 | 51.7 / 221.2 | 96.1 |
| slow | 105 | 16.8 | 16.8 / 316.2 | 174.9 |
| fast | -40 | -4.6 | -4.6 / 280.0 | 146.2 |
| fast | 105 | -7.0 | -7.0 / 281.0 | 138.9 |

cid_level_long fails at five of the six points (it passes at slow, -40 C, where the pull-down
switches are weakest, see above); the short route (rl = 3 leaves rl2 off) is
untouched. The 20-ps deck (extracted slicer), in a copy of the project with the patch (`make
extract` there, `signoff sim signoff/gapcap.toml cid --corner typical -j 1`): level_long_mv 28.09
at -40 C and 6.96 at 105 C (ones 28.09 / 6.96, zeros 262.4 / 290.0), the row missed at both;
level_short_mv 135.3 / 165.2. The deck as it is now (40-ps step, 51 ns, clocks from 12.5 ns),
the same way (a copy of the project under build/cid/ with the patch applied by `patch -p1`, the
extracted slicer copied in, `signoff sim signoff/gapcap.toml cid --corner typical -j 2`):
level_long_mv 26.30 at -40 C and 7.29 at 105 C (zeros 258.4 / 285.5), cid_level_long missed at
both; level_short_mv 135.0 / 164.5. (With the clocks from 0.5 ns, -j 1: 26.04 and 6.33 mV.) Slow
and fast were not rerun with the fault. The run of zeros alone would have passed at every point, and the slicers still decided
right at typical and slow (no noise, no offset in this deck): the level is what shows the fault.

## Files

| file | what |
|---|---|
| benches/cid.sp | the deck (signoff bench `cid`, cells predrv capdrv rxterm slicer) |
| tests/faults/rxterm_return_to_vdd.patch | the fault above ([[fault]] in signoff/gapcap.toml, fails spec:cid_level_long) |
| docs/failures/cid-control-redirect.md | failure note: the deck's first control block |
