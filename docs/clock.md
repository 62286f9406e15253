# Forwarded clock: receive path and delay trim

Where the numbers come from: design-time runs of the project's plain decks, the clock blocks'
schematics with their wire estimates, and on ck and ck_b the drawn slicer itself (its C-only
extraction, build/extracted/slicer.spice, which gapcap.runbench gives in place of
spice/slicer.spice), at the locked corners (typical: tt, 1.8 V, 27 C; slow: ss, 1.71 V, 105 C,
high R and C; fast: ff, 1.89 V, -40 C, low R and C; slow_cold: ss, 1.71 V, -40 C, high R and
C) and at design-time points that are not locked corners (a locked corner at another
temperature, `--temp`):

```
python -m gapcap.runbench benches/clkbuf_dly_tb.sp --corner typical   # the 16 codes (slow, fast, slow_cold alike)
python -m gapcap.runbench benches/clkpath_tb.sp --corner typical      # the path at code 0, three swings
python -m gapcap.runbench benches/clkpath_tb.sp --corner typical --temp -40   # a design-time point
```

Figures marked "15 fF" come from the earlier runs whose slicer clock pins were a 15 fF capacitor
(the schematic slicer's estimate); the drawn slicer's pin takes 26.4 fF at typical (26.4 fF on
ck in benches/clkpath_tb.sp, c_slicer_clk_ff; 25.3 to 27.7 fF over the points below).

## The path

```
clock line ==rx pads== rxterm -> clkrx -> clkbuf (dly0..dly3) -> ck   -> even slicer clk, deser1to4 (even) ck
                                                               -> ck_b -> odd slicer clk,  deser1to4 (odd) ck
                                                     ck, ck_b  -> div4 -> ck250, ck250_b -> both deserialisers,
                                                                                           the logic's clk250
```

- clkrx turns the low-swing 1 GHz pair (150..350 mV per side) into CMOS out/out_b
  (AC-coupled, self-biased inverters; spice/clkrx.spice).
- clkbuf (spice/clkbuf.spice) delays both phases by the code and buffers them to the slicers:
  per phase six equal inverters whose nodes carry switched capacitor units (an nfet switch in
  series with a pfet gate capacitor; bit k is 2 x 2^k units of one device pair, spread over the
  six nodes in alike stage pairs), then the first lane's buffer: a pre-driver, a cross-coupled
  pair between the two phases (1.4/2.8 um) and the output stage. The code reaches the switches
  through two inverters a bit inside the block.
- The even slicer decides on ck rising, the odd one on ck_b rising, so the sampling edges are
  ck rising and ck_b rising; the link model reads both at every code (its t_dly_e_s and
  t_dly_o_s tables, from benches/model_clk.sp, which steps the code on the running line).

## Why a trim, and where its range sits

With the first lane's clkbuf the slicers' sampling instants fell 0.80 / 0.92 / 0.69 UI after the
data crossing (typical / slow / fast; UI = 500 ps; from the first lane's link-model parameters:
the receive clock's delay to the slicers' clock pins plus the slicers' sampling offset), and the
eye after the next crossing is centred at 1.5 UI. Delay only adds, so the trim adds d(code) = d0
+ code x step and training picks the code: the logic scans it with its PRBS checker and takes
the centre of the error-free window. The range has to overlap the eye (1.0..2.0 UI after the
crossing) by at least 0.5 UI at every corner for that scan to find the window's centre.

The line crossing to ck (D_rx, rising and falling averaged, 250 mV per side) was 253 / 323 / 194
ps with the first lane's clkbuf (benches/clkpath_tb.sp); the delay trim's bench gives it at
every code. The sampling instant at code c is then the first lane's instant plus (D_rx(c) - D_rx
of the first lane) / 500 ps:

| corner | D_rx code 0 / 15 | sampling instant, code 0 .. 15 | overlap with the eye | eye centre at code |
|---|---|---|---|---|
| typical | 473 / 800 ps | 1.24 .. 1.89 UI | 0.65 UI | about 6 |
| slow | 614 / 968 ps | 1.50 .. 2.21 UI | 0.50 UI | about 0 |
| fast | 365 / 658 ps | 1.03 .. 1.62 UI | 0.59 UI | about 12 |

(benches/clkbuf_dly_tb.sp, D_rx_ps_c0 and D_rx_ps_c15, the drawn slicer's extraction on ck and
ck_b; the first lane's instants as stated
above, which carry the schematic slicer's sampling offset: the drawn slicer samples 13 / 17 / 16
ps later after its clock pin's crossing, docs/slicer_layout.md, which would move each instant
by 0.03 UI more. At slow_cold D_rx is 781 / 1162 ps; the first lane has no instant there.)

The block list now asks for at least 1.1 UI of range at every corner, so that every phase scan
holds an eye edge wherever the eye sits (a scan over more than the 1 UI eye meets at least one
of its edges); the overlap of 0.5 UI above was the reason for the earlier 0.6 UI target. This
trim gives 0.59 to 0.76 UI (the next section).

## The trim per corner

clkbuf's own delay, its input to ck at vdd/2, the mean of ck and ck_b, rising and falling edges
(benches/clkbuf_dly_tb.sp, clkrx at 250 mV per side, the lane's loads with the drawn slicer's
extraction on ck and ck_b):

| | typical | slow | fast | slow_cold |
|---|---|---|---|---|
| delay at code 0 / 8 / 15 | 338 / 502 / 665 ps | 438 / 616 / 793 ps | 266 / 413 / 559 ps | 447 / 643 / 828 ps |
| ck rising (even slicer) at 0 / 8 / 15 | 332 / 496 / 658 ps | 432 / 610 / 785 ps | 261 / 409 / 553 ps | 432 / 627 / 810 ps |
| ck falling at 0 / 8 / 15 | 343 / 508 / 672 ps | 445 / 623 / 801 ps | 270 / 418 / 565 ps | 463 / 660 / 846 ps |
| step min / max, mean delay | 17.2 / 24.8 ps | 18.0 / 27.5 ps | 15.8 / 21.7 ps | 22.1 / 27.3 ps |
| step min / max, ck and ck_b rising | 17.2 / 24.2 ps | 18.1 / 26.5 ps | 15.9 / 21.3 ps | 22.1 / 26.5 ps |
| step min / max, every edge | 17.0 / 25.4 ps | 17.9 / 28.7 ps | 15.7 / 22.1 ps | 22.0 / 28.0 ps |
| mean step | 21.8 ps | 23.6 ps | 19.6 ps | 25.4 ps |
| range (code 15 - code 0) | 327 ps, 0.65 UI | 354 ps, 0.71 UI | 293 ps, 0.59 UI | 380 ps, 0.76 UI |
| largest step from the mean step | 0.21 LSB | 0.24 LSB | 0.19 LSB | 0.13 LSB |
| monotonic (every step of every edge positive) | yes | yes | yes | yes |
| ck/ck_b crossing skew, all codes | 0.1..3.5 ps | 0.1..3.0 ps | 1.8..4.9 ps | 0.4..2.9 ps |
| ck duty, all codes | 49.7..50.1 % | 49.4..49.8 % | 49.5..49.8 % | 49.7..50.2 % |
| clkbuf energy at code 0 / 8 / 15 | 1.15 / 1.50 / 1.81 pJ/ns | 1.06 / 1.35 / 1.61 pJ/ns | 1.25 / 1.65 / 2.00 pJ/ns | 1.01 / 1.27 / 1.50 pJ/ns |
| D_rx (line crossing to ck) at code 0 / 15 | 473 / 800 ps | 614 / 968 ps | 365 / 658 ps | 781 / 1162 ps |

The drawn slicer's pin (26.4 against 15 fF) left the steps and the range as they were in the
runs with a 15 fF pin (typical 17.2..24.8 ps and 327 ps, slow 18.0..27.5 ps and 354 ps) and
added about 4 ps of delay at every code and 0.06 to 0.08 pJ/ns.

The first lane's clkbuf drew 0.64 pJ/ns at typical (benches/clkpath_tb.sp, 15 fF pin): at the
register's reset code 8 the trim added 0.78 pJ/ns on the same load, 0.39 pJ a bit at 2 Gb/s
(clkbuf is charged whole to its bit); with the drawn slicer's pin clkbuf draws 1.50 pJ/ns at
code 8. clkbuf has 120 device instances (176 devices with m) against 12 before.

At code 0 the path itself (benches/clkpath_tb.sp, line swing 250 / 150 / 350 mV per side; at
slow, fast and slow_cold the 250 and 150 mV runs of a design-time copy of the bench, the 350 mV
figure where given from the 15 fF runs):

| | typical | slow | fast | slow_cold |
|---|---|---|---|---|
| D_rx, line crossing to ck | 473 / 511 / 454 ps | 614 / 667 ps (15 fF: 584 at 350 mV) | 365 / 393 ps (15 fF: 350 at 350 mV) | 781 / 918 ps |
| the same with the first lane's clkbuf | 253 / 298 / 233 ps | 323 ps at 250 mV | 194 ps at 250 mV | not run |
| clkbuf's part (its input to ck, rising) | 333 / 336 / 331 ps | 432 / 438 ps | 262 / 264 ps | 432 / 450 ps |
| ck/ck_b crossing skew | 0.7 / 2.3 / 0.4 ps | 2.0 / 2.8 ps | 4.9 / 6.3 ps | 2.6 / 4.7 ps |
| ck duty | 50.2 / 49.8 / 51.0 % | 51.0 / 49.8 % | 49.5 / 49.4 % | 49.8 / 49.6 % |
| ck edge, 20..80 %, 250 mV | 44.8 ps | 53.2 ps | 37.7 ps | 55.4 ps |
| tdiv (ck rising to ck250 rising), 250 mV | 369 ps | 485 ps | 285 ps | 485 ps |
| clkbuf energy, 250 mV | 1.15 pJ/ns | 1.06 pJ/ns | 1.25 pJ/ns | 1.01 pJ/ns |
| slicer clock pin (c_slicer_clk_ff), 250 mV | 26.4 fF | 26.5 fF | 26.5 fF | 25.3 fF |
| clkrx input capacitance (cin_p_ff) | 13.5 fF | 13.1 fF | 12.9 fF | 10.4 fF |

With the 15 fF pin the typical column read 469 / 508 / 451 ps, clkbuf 329 / 333 / 328 ps, ck edge
37.7 ps, tdiv 365 ps and 1.07 pJ/ns: the drawn slicer's heavier pin slows ck's edge by 7 ps and
adds 3 to 4 ps of delay and 0.08 pJ/ns.

clkbuf's part moves by 5 ps or less over the three swings at typical: its first stage sees clkrx's CMOS
edge, so the swing's effect is mostly clkrx's (at slow_cold it moves by 18 ps between 250 and
150 mV: clkrx's output edge itself is slower there). clkrx's input capacitance is 13.5 fF at
typical; its energy fell from 0.44 to 0.40 pJ/ns at typical, since clkbuf's input is now one
1/2 um inverter instead of 2.5/5 um.

## The word clock follows the delayed clock

div4 divides clkbuf's ck/ck_b, after the trim, so ck250/ck250_b and the deserialisers' bit
clocks (their ck pins are ck and ck_b too) move together with the slicers' clock. tdiv (ck
rising to ck250 rising) does not follow the code, because ck's edge comes from the same output
stage at every code: 369 ps at code 0 (benches/clkpath_tb.sp, typical; 365 ps with the 15 fF
pin), and 366..368 ps at codes
0, 15, 7 and 8 in the code-change run below (282..284 ps at fast; read on that run's 2-ps
points; that run had the 15 fF pin). The deserialisers' timing against their slicers is
therefore the same at every code.
What moves is the whole receive clock domain against the rest: the logic's clk250 input from
div4 moves by up to the range (327 ps typical, 0.08 of its 4 ns period) between codes 0 and 15;
the logic's crossing out of that domain must allow it.

A code change while the clock runs (design-time transients at typical and fast, the bench's
circuit with the code stepping 0 -> 15 -> 0 -> 7 -> 8 -> 0 every 5 ns through 1 kohm with 50 ps
edges, the units' capacitor nodes started at 0 V, the worst charge sharing when a switch closes
on a high node) stretched or shortened one ck period by the delay change (typical: +324, -326,
+142, +18, -164 ps) and made no extra edge on ck, ck_b or the delay nodes read (d1, d3, d6);
div4 kept counting (ck250 periods 4.0 ns plus the same changes). The jump from 15 to 0 leaves
one ck high time of 260 ps (314 ps at fast); training steps the code by one, 16..29 ps.

## clkrx's delay over temperature

The specification's block list asks clkrx for at most 0.1 UI (50 ps) of delay change between -40
and 105 C at each process corner. The line crossing to ck (D_rx, clkbuf at code 0; the 250 and
150 mV runs of a design-time copy of benches/clkpath_tb.sp, the drawn slicer's extraction on ck
and ck_b; each process at its corner's supply and R and C: ss at slow and slow_cold, ff at fast
and at fast moved to 105 C, tt at typical moved to -40 and to 105 C):

| process | D_rx at -40 / 105 C, 250 mV | change | D_rx at -40 / 105 C, 150 mV | change |
|---|---|---|---|---|
| tt (1.8 V) | 492 / 473 ps (473 at 27 C) | 19 ps, 0.04 UI | 544 / 505 ps (511 at 27 C) | 39 ps, 0.08 UI |
| ss (1.71 V) | 781 / 614 ps | 167 ps, 0.33 UI | 918 / 667 ps | 251 ps, 0.50 UI |
| ff (1.89 V) | 365 / 386 ps | 21 ps, 0.04 UI | 393 / 408 ps | 15 ps, 0.03 UI |

tt and ff meet the target, ss misses it by more than three times, and at -40 C. At ss the change
is clkrx's alone: clkbuf's own part (clkrx's output to ck, rising) is 432 ps at both ends at
250 mV, while the rest goes from 182 to 349 ps between 105 and -40 C (clkrx's energy while
clocking 0.32 and 0.19 pJ/ns: its self-biased first stage carries less current at the cold slow
end, where the higher threshold outweighs the higher mobility). The failure note "clkrx: the
line-to-ck delay moves by up to 0.5 UI over temperature at ss" has the rest. Training sets the
phase once; a drift of 0.33 to 0.50 UI after it is what the lane would see at ss between the
ends of the temperature range.

The table above is the previous clkrx (standard-Vt stage 1). The present one has a self-biased
low-Vt first stage and a low-Vt copy of it as stage 2 (spice/clkrx.spice's header). On
benches/clkrx_temp_tb.sp (clkrx alone, loaded by one inverter 1/2 um like clkdly's input and its
10 fF wire; `make clkrx-temp`), the delay from the line crossing to clkrx's out moves between -40
and 105 C by +17.9 / +19.3 ps at tt, +9.8 / +9.6 ps at ss and +16.7 / +18.7 ps at ff (250 / 150
mV), against -36.5 / -49.9, -158.7 / -222.3 and -1.4 / -3.9 ps for the previous clkrx on the same
bench; duty 49.5..50.4 %, out/out_b skew at most 4.5 ps, input at most 14.5 fF at every point.
The clock path's line-to-ck figures at the six points (clkpath_tb) were not run again: the path
after clkrx is being redesigned.

## What is not met

The block targets (the specification's block list): clkbuf at least 1.1 UI of range at every
corner in steps of at most 0.05 UI; clkrx at most 0.1 UI of delay change between -40 and 105 C.

- Range at every corner: 327 / 354 / 293 / 380 ps (0.65 / 0.71 / 0.59 / 0.76 UI) at typical /
  slow / fast / slow_cold, against at least 550 ps. Fifteen steps of
  at most 0.05 UI give at most 0.75 UI: a 4-bit code cannot meet both bounds at any corner (a
  fifth bit, 31 steps, is what 1.1 UI needs; failure note "clkbuf: the delay trim's range is short
  of 1.1 UI at every corner").
- Step at the slow corners: the largest step is 27.5 ps at slow and 27.3 ps at slow_cold (26.5 ps
  on the sampling edges at both; 0.055 UI), against at most 25 ps; typical (24.8 ps) and fast
  (21.7 ps) meet it.
- clkrx over temperature at ss: with the previous clkrx, D_rx moved by 167 ps (0.33 UI) at 250 mV
  and 251 ps (0.50 UI) at 150 mV between -40 and 105 C, against at most 0.1 UI. The present clkrx
  moves by at most 19.3 ps to its own outputs at every process (the section above); the whole
  path to ck has not been run again at the six points.
- Every edge at typical: ck's and ck_b's falling edges step by up to 25.4 ps (the sampling edges,
  rising, up to 24.2 ps).
- d0 above the target: clkbuf's delay at code 0 is 338 ps at typical where about 300 was the
  target (d0 233 ps above the first lane's 101 ps, against 200, in the 15 fF runs). The
  line-to-ck delay moves by 220 ps at code 0 (473 against 253 ps); at slow it moves by 291 ps
  (614 against 323 ps), and the slow eye's centre then sits at about code 0. The d0 knob (lf_um,
  a fixed capacitor pair on the pre-driver's outputs) only raises d0; lowering it needs wider
  delay inverters or fewer stages (a four-stage candidate gave 280 ps at code 0 with less even
  steps: clkbuf's header, Sizing).
- The steps are not equal: they grow with the code (17 ps for 0 -> 1, about 24 at the top at
  typical), so the mean step (21.8 ps typical) is 0.88 of the largest.

## Why the range moves with the corner

A delay line's delay is a resistance times a capacitance: each stage's on-resistance, which
moves with the process, the supply and the temperature (ss at 1.71 V and 105 C about 1.3 times
typical, ff at 1.89 V and -40 C about 0.78 times: clkbuf's code-0 delay is 438 / 338 / 266 ps with the drawn slicer's pin),
times node and unit capacitances that move only a little. The unit interval does not move: the
data rate is fixed. So a trim whose step and range are fixed in picoseconds at typical is wider
in UI at slow and narrower at fast. If the step scaled like the delay, the step bound at slow
(25 ps) would ask for at most 25 / 1.3 = 19.2 ps at typical, and the range bound at fast (300 ps
in 15 steps, 20 ps a step) for at least 20 / 0.78 = 25.6 ps at typical: no step does both.
(That was the earlier target, 0.6 UI. Against 1.1 UI no step does either: 550 ps in 15 steps is
36.7 ps a step, above the 25 ps bound at every corner.)

This trim does better than that ratio on the step (range 354 / 327 / 293 ps, 1.08 and 0.90 of
typical, against 1.30 and 0.79 for the code-0 delay; 380 ps, 1.16, at slow_cold) because each unit's nfet switch is only
partly on near its node's crossing: at slow it conducts less, so each unit counts for less,
which offsets the weaker inverters; at fast the reverse. The rest of the spread is what is left
in the two misses above.
## Trained in the lane

The logic's clock-phase step (after ALIGN, and again after the emphasis-code search; the note
"The lane's logic: registers, sequencer, crossings and its benches") scans the 16 codes with the
PRBS checker on the link model and takes the centre of the longest error-free run; the lane then
runs that code. In `.ci/run` on a clean clone of commit d32fb48 (model bench and lane bench,
schematic, long route):

| | typical | slow | fast |
|---|---|---|---|
| error-free codes on the model (second scan) | 0..15 | 0..10, 12..15 | 0..15 |
| trained delay code, long / short route | 7 / 7 | 5 / 5 | 7 / 7 |
| sampling instant after the data crossing, even / odd slicer (lane) | 0.495 / 0.498 UI | 0.691 / 0.693 UI | 0.272 / 0.274 UI |
| sampling margin, sample_margin_ui (lane) | 0.488 UI | 0.294 UI | 0.267 UI |
| clock buffers' energy, vdd_cb (lane, trained codes) | 0.70 pJ/bit | 0.60 | 0.78 |

At slow the run ends where the delay puts the instant on the next crossing (code 11), and the
centre of 0..10 lands 0.69 UI after the crossing. At typical and fast the eye (0.99 UI at 0 V) is
wider than the trim's range, every code is error-free, and the step takes the range's centre: at
fast that instant is 0.27 UI after the crossing, 0.017 UI inside the sampling-margin row (these
from the CI run of d32fb48, schematic slicer; with the drawn slicer's extraction, in the CI run of
422cf10, slow trained code 4 and its instant 0.71 UI after the crossing, fast 0.31 UI and 0.05 UI
inside the row: the README's table). A phase
score that can find the centre of an eye wider than the range (the vertical margin through the
trim DAC at each delay code, as the emphasis search scores codes) would centre fast too; it is not
built. With the two dies at different corners on the model (the logic bench's mixed-corner cases),
the scan saw one code in error in the middle of the range (code 5 with the transmitter at slow and
the receiver at fast, code 8 the reverse: the instant on a crossing, the eye's edges narrower than
a step) and took the centre of the longer side: codes 10 and 3, both then error-free for 4096 words.

## At the slow, cold corner

The locked corner slow_cold (ss, 1.71 V, -40 C, high R and C) is slower than slow (ss at 105 C)
for the clock's receive path: clkrx's self-biased inverters sit near their trip point, where the
threshold voltage's rise in the cold outweighs the mobility's gain (temperature inversion). From the link model's clock benches (`python -m gapcap.bench model
--corner slow_cold` and `--corner typical`, design-time headers of the locked corners, extracted slicer;
benches/model_clk.sp, read once settled, and benches/model_clkdly.sp (since merged into model_clk), at the 20-ps step; typical's
path from model_clk run alone at the same commit's benches, its tables at commit eb3904f's):

| | slow_cold | typical (the same benches) |
|---|---|---|
| line crossing to ck rising / to ck_b rising, code 0 | 886.5 / 892.0 ps | 490.2 / 493.3 ps |
| the line's duty error (high time less half a period) | -0.9 ps | -1.3 ps |
| ck_b rising against ck rising less half a period, at the pins (the model's t_rxclk_fall - t_rxclk_rise) | +4.7 ps | +1.8 ps |
| the path read once settled: the last 6-cycle window from | 45 ns | 27 ns |
| delay table at code 1 / 8 / 15, ck rising (t_dly_e) | 21.9 / 195.4 / 378.1 ps | 17.9 / 162.4 / 323.6 ps |
| the same, ck_b rising (t_dly_o) | 22.0 / 195.2 / 377.8 ps | 17.8 / 162.9 / 323.9 ps |

At code 15 ck rises 1251 ps after the line's crossing at slow_cold, more than a clock period: the
delay-code bench reads every code from code 0's delay (the model's note, "The delay-code bench").
In the lane at slow_cold (`signoff sim signoff/gapcap.toml lane --corner slow_cold --samples 0` at
commit eb2cf14, extracted slicer) training picked delay code 9 on the model, and the slicers
sampled 0.385 (even) and 0.379 (odd) UI after the data crossing (sampling margin 0.355 UI), every
bit of 264 right. The lane starts its clock line at rest, so its crossings are skewed while the
line's differential mean decays (model_clk's header, Start): over that run, ck_b rising against
ck rising less a UI (gapcap.sampling.pin_skew on the run's lane_rx.txt) was -15.4 ps from 21 to
60 ns, -0.2 ps from 60 to 100 ns, +4.1 ps from 100 to 153 ns and +4.7 ps from 120 to 153 ns, -3.0
ps over the compared bits (21 to 153 ns): the lane's mean sampling instants carry the clock path's
start-up, and only its last part comes near the running state that the model takes (+4.7 ps at
code 0, +4.8 ps at code 9, model_clk read once settled; read over 9 to 15 ns, as that lane run's
own block benches did, +8.4 ps: the path settles slowly at slow_cold, where clkrx's self-bias is
slowest). At typical the same lane bench's skew held at 1.4 to 1.6 ps over every part of its run.
