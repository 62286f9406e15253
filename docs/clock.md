# Forwarded clock: receive path, delay trims and phase training

Where the numbers come from: design-time runs of the project's plain decks (`python -m
gapcap.runbench benches/X.sp --corner C`, `--temp T` for a point that is not a locked corner), the
blocks' schematics with their wire estimates, and on ck and ck_b the drawn slicer itself (its C-only
extraction, which gapcap.runbench gives in place of spice/slicer.spice), at the locked corners
(typical: tt, 1.8 V, 27 C; slow: ss, 1.71 V, 105 C, high R and C; fast: ff, 1.89 V, -40 C, low R and
C; slow_cold: ss, 1.71 V, -40 C, high R and C). Figures from CI name the CI run. The earlier clock
path (a 4-bit trim of 0.59..0.76 UI inside each clkbuf, standard-Vt clkrx) and its figures are in
this note's history.

## The path

```
clock line ==rx pads== rxterm -> clkrx -> clkdly (ct1..ct31, shared) -> spine -> clkbuf (dly0..dly3, per bit) -> ck   -> even slicer, deser1to4 (even)
                                  (clock lane, 1/16 a bit)                       (one a bit)                  -> ck_b -> odd slicer,  deser1to4 (odd)
                                                                                                   ck, ck_b  -> div4 -> ck250, ck250_b
```

- clkrx (spice/clkrx.spice): AC-coupled self-biased inverters, now low-Vt, and a low-Vt copy of
  stage 1 as stage 2: the low-swing 1 GHz pair to CMOS.
- clkdly (spice/clkdly.spice, new): the clock lane's shared delay trim, 31 steps, driven by the
  logic as 31 thermometer lines (one unit pair a line), with the spine's load (60 fF of wire and 15
  other bits' clkbuf inputs) inside it. Its supply is vdd_cd in the lane, charged 1/16 to each bit.
- clkbuf (spice/clkbuf.spice): four inverters a phase with a 4-bit binary fine trim (switched
  units on two nodes of opposite edges), a weak cross pair; its supply vdd_cb is charged whole to
  the bit.
- The logic (rtl/codestep.sv) moves both codes one step at a time, at least 32 ns apart, and gives
  the shared code as 31 flip-flop lines (cdly_th_o), so a step toggles exactly one line.

## Why the trim is split

The specification's block list asks the clock's delay trim for at least 1.1 UI (550 ps) of range at
every corner in steps of at most 0.05 UI (25 ps), monotonic and glitch-free, so that every phase
scan holds a data crossing. Fifteen steps of at most 25 ps give at most 375 ps, so the trim needs 31
steps (five bits); and a line of 31 steps in each bit, with its 600..660 ps of delay, would cost
each bit more than the 0.30 pJ/bit that its clock buffers are allowed (clkdly alone draws 1.7 to
2.9 pJ/ns at typical, model_clkdly). So the long trim is shared: one line in the clock lane moves
the 16 bits' clocks together, and each bit's clkbuf keeps a fine trim of about 0.2 UI for what
differs between bits. The block list puts the trim in clkbuf with four code bits; here the 1.1 UI
is clkdly's, ahead of clkbuf, and clkbuf's four bits are the fine part. A UI-referenced phase (a
shared DLL with a per-bit interpolator) would hold the step in UI over the corners, which this
line does not (its step moves with the process, below); it was not built.

Why thermometer lines and no retiming in clkdly: a step toggles one unit pair, so an edge in
flight when it switches sees a delay between the two codes' delays, never more than one step away
(a binary code's 15 -> 16 could read as 0 or 31 for one edge). With the largest step under 25 ps
no phase of out or out_b shortens by more than 42 ps (500 - 358 - 100), the slicer's room. An
earlier clkdly with a binary code and the retiming inside it (51 flip-flops, 1492 devices against
292) kept 461.8 ps at slow but only 362.6 ps at slow_cold in the same walk, and cost five times the
simulation; it was not kept.

## clkrx over temperature

The block list asks clkrx for at most 0.1 UI (50 ps) of delay change between -40 and 105 C at each
process. `make clkrx-temp` (benches/clkrx_temp_tb.sp at six points: clkrx alone, loaded like
clkdly's input; each process at its corner's supply and R and C; line crossing to clkrx's out):

| process | 250 mV, -40 / 105 C | change | 150 mV, -40 / 105 C | change | previous clkrx (250 / 150 mV) |
|---|---|---|---|---|---|
| tt 1.8 V | 110.0 / 127.9 ps | +17.9 ps | 128.1 / 147.4 ps | +19.3 ps | -36.5 / -49.9 ps |
| ss 1.71 V | 154.7 / 164.5 ps | +9.8 ps | 184.6 / 194.2 ps | +9.6 ps | -158.7 / -222.3 ps |
| ff 1.89 V | 84.1 / 100.8 ps | +16.7 ps | 94.8 / 113.5 ps | +18.7 ps | -1.4 / -3.9 ps |

Over the six points and both swings: duty 49.5..50.4 %, out/out_b skew 0.4..4.5 ps, input
capacitance at most 14.5 fF. The low-Vt first stage keeps its current at ss, -40 C (178 against
291 uA idle at 105 C; the standard-Vt one fell from 207 to 24.6 uA). The failure note "clkrx: the
line-to-ck delay moves by up to 0.5 UI over temperature at ss" has the cause and the fix.

The whole path from the line to ck at both codes 0 (benches/clkpath_tb.sp through clkdly and
clkbuf) moves more than clkrx: at tt 822.7 / 884.0 ps at -40 / 105 C (250 mV; 845.2 / 907.7 ps at
150 mV), +61.3 / +62.6 ps against the 50 ps asked, of which clkrx +17.9, clkdly +29.1 and clkbuf
+11.7 ps (design-time runs at typical moved to -40 and 105 C). At ss (slow and slow_cold) the path
is longer than a period and the bench reads it modulo one period (129.7 / 95.4 ps): 1129.7 / 1095.4
ps at 105 / -40 C, -34.3 ps (150 mV: -32.8 ps), inside the 50 ps at codes 0; at the trained codes the
model's hot-cold case below reads -93 ps, since clkdly's step shrinks in the cold. The ff points of
the whole path: 652.9 ps at -40 C (fast; 666.2 ps at 150 mV), the 105 C point not finished in this work.

## The shared trim (clkdly) per corner

benches/model_clkdly.sp (the block benches' deck that gives the link model its table: a bench source
of 250 mV per side into clkrx and clkdly, the source's crossing to the spine's out rising, and half a
period later to out_b rising) and benches/clkdly_step_tb.sp (the glitch walk: all 62 single steps
0 -> 31 -> 0 landing at ten clock phases), design-time runs:

| | typical | slow | fast | slow_cold |
|---|---|---|---|---|
| source crossing to out, code 0 / 16 / 31 | 597 / 916 / 1222 ps | 788 / 1133 / 1447 ps | 457 / 753 / 1042 ps | 759 / 1066 / 1339 ps |
| range (code 31 - code 0) | 624.6 ps, 1.25 UI | 658.8 ps, 1.32 UI | 584.6 ps, 1.17 UI | 579.4 ps, 1.16 UI |
| step min / max, out and out_b rising | 15.7 / 21.7 ps | 18.3 / 23.4 ps | 14.4 / 20.4 ps | 17.4 / 20.9 ps |
| mean step | 20.15 ps | 21.25 ps | 18.86 ps | 18.69 ps |
| monotonic | yes | yes | yes | yes |
| energy at code 0 / 31 (vdd_cd) | 1.69 / 2.93 pJ/ns | 1.55 / 2.52 | 1.81 / 3.32 | 1.48 / 2.22 |
| glitch walk: shortest phase of out / out_b | 471.0 / 469.6 ps | 469.4 / 467.9 ps | 472.0 / 473.1 ps | 473.3 / 471.3 ps |
| glitch walk: edges (273 expected) | exact | exact | exact | exact |
| glitch walk: largest one-period change | 27.3 ps | 26.1 ps | 31.6 ps | 28.6 ps |

The block list's targets for the trim: range at least 1.1 UI at every corner (met: 1.16 UI at
slow_cold binds), steps at most 0.05 UI (met: 23.4 ps at slow), monotonic (met), codes that change
without a glitch (met for the shared code: no phase under 467.9 ps against 458 asked, no edge
missing or extra). The largest step at slow over the mean step at fast is 1.24; 31 steps of at most
25 ps can hold 550 ps at fast up to 1.41. The steps move with the process (the mean step 18.7 to
21.3 ps: a CMOS delay, not a UI-referenced phase), which is what the phase step's half-UI count
(the n_half field of PHASE_SET, bits 12:8, reset 12 codes) has to live with: half a UI is 11.8 codes at slow and 13.4 at slow_cold,
so a pick made from one crossing lands within about 0.05 UI of the eye's centre (0.5 UI after the
crossing).


## The fine trim (clkbuf) per corner

benches/clkbuf_dly_tb.sp (clkrx at 250 mV per side into clkdly at code 0, the spine into clkbuf, the
lane's loads with the drawn slicer's extraction on ck and ck_b; delays from clkbuf's input to its
outputs, the mean of ck and ck_b, rising and falling) and benches/clkbuf_step_tb.sp (every step
0 -> 15 -> 0 one at a time, landing at ten clock phases), design-time runs:

| | typical | slow | fast | slow_cold |
|---|---|---|---|---|
| delay at code 0 / 15 | 260.7 / 361.9 ps | 344.8 / 458.2 ps | 202.7 / 292.6 ps | 337.1 / 450.9 ps |
| step min / max, every edge | 6.2 / 7.2 ps | 6.4 / 8.2 ps | 5.6 / 6.5 ps | 6.9 / 8.3 ps |
| range | 101.2 ps | 113.4 ps | 90.0 ps | 113.8 ps |
| monotonic | yes | yes | yes | yes |
| ck/ck_b crossing skew, all codes (the spine's own) | 3.5..4.5 ps (3.7) | 1.6..3.6 ps (2.3) | up to 4.7 ps (0.1) | 6.7..7.7 ps (4.6) |
| ck duty | 50.3..50.4 % | 49.8..50.3 % | 50.3..50.4 % | 49.2..49.3 % |
| ck edge 20..80 %, worst code | 84.4 ps | 106.0 ps | 68.6 ps | 96.8 ps |
| energy at code 0 / worst (vdd_cb) | 0.690 / 0.854 pJ/ns | 0.633 / 0.768 | 0.751 / 0.944 | 0.603 / 0.721 |
| step walk: shortest phase of ck / ck_b | 489.1 / 485.7 ps | 481.6 / 482.6 ps | 489.4 / 489.4 ps | not run |
| step walk: edges | exact | exact (first count: ck_b's window) | exact (the same) | not run |

(At slow and fast the step walk ran before its ck_b count window was put on in_b's edges, and
counted one ck_b edge short of in's; the typical run after the fix counts 100 of 100 on both.)

A binary step can pass through other codes for the few tens of ps in which its bits change (7 -> 8
through 0 or 15), so one edge may then see up to eight steps, about 55 ps, either way: the walk
landed no such edge at its ten phases (shortest phase 481.6 ps at slow against 458), but the bound
itself is above the 42 ps of room. The training holds the fine code at its register's value (DLY,
reset 8); the sampling instant is the shared code's.


## The path at code 0

benches/clkpath_tb.sp at typical (clkrx -> clkdly at shared code 0 -> clkbuf at fine code 0 -> div4,
the drawn slicer's extraction on ck and ck_b; design-time run):

| | 250 mV per side | 150 mV | 350 mV |
|---|---|---|---|
| line crossing to ck (D_rx) | 851.7 ps | 875.2 ps | 838.1 ps |

At 250 mV: clkdly 468.7 ps and clkbuf 260.9 ps of it (clkrx's output to the spine, the spine to ck),
ck/ck_b crossing skew 3.7 ps, ck duty 50.4 %, ck edge 71.4 ps (20..80 %), ck rising to ck250 rising
381.7 ps; clkdly 1.68 pJ/ns, clkbuf 0.69 pJ/ns. The previous path read 473 ps here: the shared line's
eight stages and its off units' junctions are the difference, the price of 1.25 UI of range in one
CMOS line (the pending row clock_insertion_delay). The path at the six temperature points was not
run on this netlist.


## Phase training that centres

The sequencer's phase step (docs/logic.md, section The clock-phase step) scans the shared code 0..31
with the trims 24 steps above the calibrated ones (a stressed threshold, so that the closed zone
around a data crossing is wider than one step and no crossing falls between two codes), finds the
closed zones, and takes the centre of an error-free run between two zones, or, with one zone seen,
its centre plus or minus n_half codes (half a UI, 12), whichever lies inside the range with more room;
two more trials at the calibrated trims plus and minus 24 steps reject a phase whose vertical
opening dips there. The lane then runs the trained codes on its own clock edges (`python -m
gapcap.bench lane --corner C`, design-time runs on this commit's netlists, long route, extracted
slicer, 264 bits):

| | typical | slow | fast | slow_cold |
|---|---|---|---|---|
| trained shared code (cdly) / fine code (dly, held) | 11 / 8 | 20 / 8 | 20 / 8 | 23 / 8 |
| sampling instant after the data crossing, even / odd slicer | 0.523 / 0.527 UI | 0.507 / 0.511 UI | 0.451 / 0.456 UI | 0.419 / 0.423 UI |
| sampling margin (sample_margin_ui) | 0.457 UI | 0.471 UI | 0.448 UI | 0.416 UI |
| bit errors | 0 of 264 | 0 of 264 | 0 of 264 | 0 of 264 |
| training, long route | 93.2 us | 95.3 us | 85.9 us | 97.5 us |

Every instant lands within 0.5 +- 0.1 UI of the crossing and every margin is above 0.40 UI (the
earlier trim's CI run of deef2ef: 0.453 / 0.275 / 0.300 / 0.303 UI). slow_cold sits lowest: half a
UI there is 13.4 codes against n_half's 12, so the one-zone pick lands about 1.4 codes (26 ps) early.


## An ss die trained hot and run cold

`make hot-cold` (gapcap.hot_cold: the block benches at slow and slow_cold, the logic trains the long
route on the slow parameters, then the model's figures at those codes with each parameter set),
here on the parameter files of the design-time block runs at slow and slow_cold
(`python -m gapcap.hot_cold --hot tests/cases/model_params_slow.json --cold
tests/cases/model_params_slow_cold.json`, the model with the line entering bit 0 in the pattern's
periodic steady state):

| | trained at 105 C, run at 105 C | the same codes at -40 C |
|---|---|---|
| trained codes | cs 9, gm 4, rl 4, trims 33 / 33, dly 8, cdly 20 | (the same) |
| the model's 1e-12 margin | 0.468 UI | 0.299 UI |
| even / odd instant after each corner's own pulse centre | +0.005 / +0.010 UI | -0.182 / -0.175 UI |
| vertical opening at the instants, even / odd | 226.0 / 224.6 mV | 223.5 / 223.5 mV |

The cold die's even instant moves 93.4 ps (0.19 UI) earlier against its pulse centre at the same
codes. Its parts (the same run, even slicer; cold less hot): the line's crossing -6.9 ps, the path
at codes 0 -32.4 ps, clkdly's table at code 20 -53.2 ps (its step falls from 21.25 to 18.69 ps at
ss between 105 and -40 C), clkbuf's table at code 8 +1.3 ps, the slicer's sampling offset -14.1 ps,
and the pulse centre's own move +11.9 ps (which brings the instant back). 0.30 UI of margin is
left; nothing follows the drift after training (the pending row clock_path_drift).


## Energy

The lane at typical (design-time run above, trained codes; pJ/bit): the whole 1.84 (the earlier
path's CI run of deef2ef: 2.11), of which the slicers' clock buffers (vdd_cb) 0.390 (0.73 before),
and 1/16 of the clock lane 0.171: its transmit side 1.192, its receive side (rxterm, clkrx, div4)
0.424, clkdly with the spine 1.093, the quadrature pins 0.028 before the share. clkbuf takes 0.69 to
0.85 pJ/ns on its bench, against 0.6 pJ/ns (0.30 pJ/bit) aimed at: the loads alone take about 0.45
(the pending row clock_buffer_energy).


## What is not met

- The trim's range is clkdly's, a shared block that the block list does not have; clkbuf's own
  four bits are the fine part (pending row clock_trim_split).
- The clock buffers take 0.39 pJ/bit at typical in the lane against 0.30 (clock_buffer_energy).
- The line-to-ck delay at code 0 is 851.7 ps against 300 (clock_insertion_delay).
- The ck/ck_b skew reaches 7.7 ps at slow_cold against 5 (clock_skew).
- A binary step of the fine code can show an edge up to eight fine steps (about 55 ps) for one
  edge while its bits change; the step walk saw none below 481.6 ps, but the bound is above the 42
  ps of room. Training does not move the fine code.
- The path drifts by 0.19 UI at ss between the temperature ends, and nothing tracks it
  (clock_path_drift).

