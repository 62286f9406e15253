# Forwarded clock: a transmit-side phase, a short receive path, a fine deskew per bit

Where the numbers come from: design-time runs of the project's plain decks (`python -m
gapcap.runbench benches/X.sp --corner C`, `--temp T` for a point that is not a locked corner; `make
clock-blocks CORNER=C` and `make clock-noise CORNER=C` run the clock's benches), the blocks'
schematics with their wire estimates, and on ck and ck_b the drawn slicer itself (its C-only
extraction, which gapcap.runbench gives in place of spice/slicer.spice), at the locked corners
(typical: tt, 1.8 V, 27 C; slow: ss, 1.71 V, 105 C, high R and C; fast: ff, 1.89 V, -40 C, low R and
C; slow_cold: ss, 1.71 V, -40 C, high R and C). Figures from CI name the CI run. The earlier clock
path (a shared CMOS delay line, clkdly, on the receive die ahead of the spine, and a 4-bit binary
fine trim in clkbuf) and its figures are in this note's history.

## The path

```
transmit die                                                       receive die
i, q, i_b, q_b (1 GHz) -> clkpi (64 codes, shared) -> predrv -> capdrv ==pads== channel ==pads== rxterm -> clkrx
        code: the sideband's 6 bits -> clkpi_code (the code register, on the clock lane's supply) -> u0p0..u15p3
receive die, clock lane (shared by 16 bits, 1/16 charged to each)        each bit (charged whole)
clkrx -> clkspine (driver, and the spine's wire both ways) ---------------> clkbuf (dt1..dt20) -> ck   -> even slicer, deser1to4 (even)
                 \-> div4 (on the spine) -> ck250, ck250_b -> the port's 32 deserialisers and the logic     -> ck_b -> odd slicer,  deser1to4 (odd)
```

- clkpi (spice/clkpi.spice, new): the clock lane's phase interpolator on the transmit die, ahead of
  the clock lane's predriver. Code c puts the clock c x T/64 late (T = 1 ns = 2 UI: 1/32 UI a code),
  and 63 -> 0 is one step: the range wraps. Sixteen units share the mixing node; unit j takes phase
  floor((c + j)/16) mod 4 of i, q, i_b, q_b, so a +-1 step moves one unit by 90 degrees and nothing
  else. The code crosses to the transmit die over the sideband, as cs and gm do, and the transmit
  die's code register (rtl/clkpi_code.sv) decodes it into the 64 one-hot lines u<j>p<p>, a
  flip-flop each.
- clkrx (spice/clkrx.spice): the low-swing 1 GHz pair to CMOS, as before.
- clkspine (spice/clkspine.spice, new): the spine's driver in the clock lane, in the middle of the
  port, and the spine's wire both ways to the 16 bits' clkbufs, with the floorplan's load in its
  header.
- clkbuf (spice/clkbuf.spice): one bit's buffers, with a fine deskew by thermometer code, dt1..dt20
  (21 codes), buffered on its own supply.
- div4 (spice/div4.spice): now on the spine in the clock lane, driving the port's word clock to the
  32 deserialisers and the logic.

## Why the phase is set on the transmit side

Two ways to a UI-referenced phase were weighed. (a) An interpolator on the transmit die's
quadrature clocks, ahead of the clock lane's driver. (b) A delay-locked loop on the receive die,
locked to the forwarded clock's period, with an interpolator shared in the clock lane. (a) is built:

- its step is a fraction of the transmit clock's own period, the same at every corner by
  construction, with no loop to lock, settle or simulate (a DLL's lock and its loop's start-up
  would run in every lane and block bench, whose cost already exceeds CI's budget);
- the receive path shrinks to clkrx, the spine and the bit's buffer: the shared line of 31 steps,
  and its 0.47 ns of delay at code 0, leaves the receive die;
- noise on the transmit die's supply reaches the clock and the data alike where they share cells
  (predrv and capdrv are the data bits' own cells, on one transmit supply), leaving only the
  interpolator's own delay to count;
- the code goes over the sideband as the driver's codes do; the training steps it at most once
  every 32 ns plus the sideband's latency (CPI_SETTLE, 48 cycles).

What (a) costs: the interpolator's own delay (i to out at code 0) is in the clock's path and not in
the data's, so its supply sensitivity and drift count whole (below), and the phase code waits on
the sideband's latency.

## clkpi per corner

benches/clkpi_tb.sp (every code 0..63 and the wrap back to 0, one code a window on the running
clock, supply steps) and benches/clkpi_step_tb.sp (the in-flight walk: every single step up over
all 64 codes with the wrap and back down, each landing at ten clock phases), clkpi loaded by the
clock lane's predriver and capdrv at the long route's codes, from the quadrature clocks through the
clock distribution's last buffer (a kit inverter 1.0 / 2.5 um and 10 fF); design-time runs,
schematic (the second attempt: a twin mixer, out_b from the complementary phases, so its edges sit
half a period from out's by symmetry; docs/attempts/clock_phase_interpolator-1.md and -2.md):

| | typical | slow | fast | slow_cold |
|---|---|---|---|---|
| i -> out at code 0 / 32 | 626.4 / 1126.4 ps | 794.7 / 1294.7 | 483.2 / 983.2 | 793.2 / 1293.2 |
| steps, out rising, min / max | 14.1 / 17.4 ps | 12.3 / 17.4 | 10.9 / 20.7 | 12.8 / 20.6 |
| steps, out_b rising, min / max | 14.1 / 17.4 ps | 12.3 / 16.6 | 11.0 / 20.7 | 13.0 / 20.2 |
| mean step (the period over 64) | 15.625 ps | 15.625 | 15.625 | 15.625 |
| monotonic | yes | yes | yes | yes |
| duty | 50.01..50.15 % | 50.17..50.55 | 50.05..50.19 | 49.05..49.53 |
| out/out_b skew | 1.4 ps | 3.5 | 1.9 | 9.3 |
| its own supply sensitivity at codes 0 / 21 / 42 | 0.40 / 0.40 / 0.37 ps/mV | 0.51 / 0.63 / 0.51 | 0.28 / 0.29 / 0.24 | 0.87 / 0.88 / 0.84 |
| energy (1/16 charged to a bit) | 3.28 pJ/ns | 2.74 | 3.68 | 2.70 |
| walk: shortest phase of out / out_b | 477.6 ps | 470.8 | 470.3 | 461.6 |
| walk: largest one-period change, out / out_b | 22.6 / 25.4 ps | 25.2 / 24.8 | 30.6 / 28.5 | 24.7 / 26.0 |
| walk: edges | exact | exact | exact | exact |

fast at 105 C (fast_hot): steps 13.1..17.7 ps, duty 50.33..50.54 %, skew 5.4 ps, 0.21 ps/mV. The
drift at code 0 between -40 and 105 C, out / out_b: -39.4 / -26.2 ps at tt, -1.5 / +18.8 ps at ss,
-59.1 / -50.1 ps at ff. Each code's step spreads -21.2 % / +28.0 % over the four corners. The block
list's clkdly, the clock lane's shared delay trim, is clkpi here: its range wraps (at least the
list's 1.1 UI), its steps are at most 0.05 UI at every corner and it is monotonic; a code change
moves an edge in flight by up to about 1.5 of its largest steps, which the list asks to be one
(the pending rows clock_phase_steps and clock_glitch_rule). 424 transistors, 16 poly resistors and
wire capacitors; the code lines arrive at its own supply's levels from the code register, which runs
on the clock lane's transmit supply (rtl/clkpi_code.sv, a flip-flop a line).

## The receive path

### clkrx over temperature

`make clkrx-temp` (benches/clkrx_temp_tb.sp: clkrx alone from the bench line, out and out_b each
loaded by clkspine's input stage, a 2 / 4.8 um inverter; d_rx from the line's crossing to out at
vdd/2; each process at its corner's supply and R and C; design-time run of e88a848's netlists,
schematic):

| process | d_rx -40 / 105 C, 250 mV | change | d_rx -40 / 105 C, 150 mV | change |
|---|---|---|---|---|
| tt (1.8 V) | 119.2 / 140.8 ps | +21.6 ps | 139.9 / 163.2 ps | +23.3 ps |
| ss (1.71 V) | 165.2 / 178.6 ps | +13.4 ps | 197.9 / 211.2 ps | +13.4 ps |
| ff (1.89 V) | 92.9 / 112.8 ps | +19.9 ps | 106.0 / 127.9 ps | +21.9 ps |

Over the six points and both swings: out's duty 48.86..50.09 % (out_b the same within 0.01 %),
out/out_b crossing skew 0.95..11.38 ps (the most at ss 105 C, both swings; 9.87 ps at ss -40 C,
150 mV), input capacitance 9.83..14.61 fF, energy 0.29 (ss -40 C) .. 1.06 (ff 105 C) pJ/ns at
250 mV, idle current 178 (ss -40 C) .. 731 uA (ff 105 C). Against the lighter load clkrx was sized
on (one 1 / 2 um inverter: +17.9 / +19.3 ps tt, +9.8 / +9.6 ss, +16.7 / +18.7 ff, skew at most
4.5 ps; clkrx's netlist header) clkspine's input stage delays clkrx's out by 8.8..17.0 ps and
raises the worst skew from 4.5 to 11.4 ps (the spine's far end carries 26.7 ps at slow, below).
The change over temperature grows by 3.2..4.0 ps and stays within the block's 0.1 UI (50 ps) at
each process.

### clkspine and the floorplan

clkspine's header has the estimate: two microbumps a bit at 40..55 um pitch (80..110 um of port a
bit; the drawn slicer pair, 44.6 x 23.8 um each, side by side needs 89.2 um), 110 um taken; the clock
lane in the middle, 8 bits each side, the far bit's clkbuf 880 um away; metal 4, 0.8 um wide, with
vss shields 1.2 um away on both sides (0.14 fF/um and 0.059 ohm/um from the kit's standard-cell
technology LEF values, the shields as parallel plates, 10 % for crossings); the 15 other bits'
clkbuf inputs at 3 fF a phase; about 300 fF a phase in all (against 92 fF in the former estimate of
20 um a bit). The driver is four inverters a phase (2/4, 4/9.2, 8.5/20, 15.6/42 um) with no cross
pair: an even number of inversions puts each edge through two pull-ups and two pull-downs, so one
stage's rise/fall imbalance is undone by the next and the out/out_b skew left at the far end moves
little with temperature (the former three-stage driver's own part swung by 25.8 ps between ss at
-40 and 105 C; failure note "clkspine: out/out_b crossing skew from the driver's odd number of
inversions"). benches/clkspine_tb.sp (250 mV line -> clkrx -> clkspine, div4 at the driver node, a
small inverter at the far end; design-time runs, schematic):

| | typical | slow | fast | slow_cold |
|---|---|---|---|---|
| clkrx out -> the far bit's spine | 197.0 ps | 249.5 ps | 150.4 ps | 240.2 ps |
| line crossing -> the far bit's spine | 324.6 ps | 425.2 ps | 241.4 ps | 403.4 ps |
| out/out_b crossing skew at the far end | 0.5 ps | 4.2 ps | 1.1 ps | 0.5 ps |
| edge 20..80 % at the far end | 65.0 ps | 75.4 ps | 55.5 ps | 83.9 ps |
| energy (the spine's supply) | 3.38 pJ/ns | 3.09 | 3.68 | 3.00 |
| supply sensitivity: the spine's / clkrx's and the spine's together | 0.128 / 0.236 ps/mV | 0.171 / 0.356 | 0.088 / 0.151 | 0.234 / 0.511 |

At the design-time points the skew is 0.3 / 2.1 ps at tt -40 / 105 C and 4.5 ps at ff 105 C. The
former three-stage driver gave 10.7 / 26.7 / 3.0 / 6.2 ps at the four corners (19.4 ps at tt 105 C,
12.5 at ff 105 C) with 311.1 / 408.6 / 231.4 / 385.2 ps from the line and 3.16 / 2.89 / 3.45 / 2.81
pJ/ns: the fourth stage costs 10..19 ps of delay (14 ps at typical) and 6.4..6.6 % of the spine's
energy (the attempt record "clock_skew, attempt 3: a four-stage spine driver"). The drift of clkrx's
out to the far end between -40 and 105 C: +16.2 ps at tt, +9.3 ps at ss, +25.0 ps at ff; from the
line, clkrx included, +36.8 / +21.8 / +44.1 ps.

### clkbuf: the fine deskew

benches/clkbuf_dly_tb.sp and benches/clkbuf_step_tb.sp (the spine's far end as a bench stand-in with
the other 15 inputs on a wire ladder, the drawn slicer's extraction on ck and ck_b, a deserialiser
pin; design-time runs):

| | typical | slow | fast | slow_cold |
|---|---|---|---|---|
| in -> ck at code 0 / 10 / 20 | 233.3 / 289.7 / 348.4 ps | 294.0 / 359.7 / 421.6 | 184.1 / 232.4 / 285.4 | 293.2 / 346.3 / 399.4 |
| range (code 20 - code 0) | 115.1 ps | 127.6 ps | 101.3 ps | 106.3 ps |
| step min / max, every edge | 3.02 / 7.90 ps | 2.70 / 8.21 | 2.78 / 7.36 | 2.30 / 7.35 |
| monotonic | yes | yes | yes | yes |
| ck/ck_b crossing skew, worst code | 3.51 ps | 4.49 | 4.50 | 3.33 |
| duty | 49.92..50.35 % | 49.55..49.99 | 49.89..50.45 | 49.88..50.33 |
| ck edge 20..80 %, worst code | 48.3 ps | 52.7 | 43.7 | 63.6 |
| energy at code 0 / 10 / 20 | 1.030 / 1.169 / 1.328 pJ/ns | 0.940 / 1.052 / 1.175 | 1.134 / 1.305 / 1.523 | 0.899 / 0.984 / 1.089 |
| supply sensitivity at code 0 / 10 / 20 | 0.165 / 0.163 / 0.155 ps/mV | 0.211 / 0.208 / 0.194 | 0.127 / 0.124 / 0.117 | 0.317 / 0.312 / 0.298 |
| the dt lines' level (the logic's supply) stepped alone | <= 1.3e-4 ps/mV | <= 2.5e-4 | <= 1.3e-4 | <= 1.9e-4 |
| step walk (every step 0 -> 20 -> 0 at ten phases): shortest phase / largest one-period change | 489.6 / 8.2 ps | 487.7 / 8.7 | 489.3 / 7.5 | 490.0 / 7.9 |
| code 0 -> 20 -> 0 with the lines spread over 8 ns: shortest phase / largest change | 486.0 / 21.3 ps | 482.8 / 23.5 | 487.1 / 19.6 | 486.2 / 20.5 |
| edges counted (ck, ck_b, in, in_b) | 512 each, exact | exact | exact | exact |

The slow_cold column of the three step-bench rows is a design-time run of e88a848's netlists
(benches/clkbuf_step_tb.sp at slow_cold, extracted slicer; 22 CPU-min): the walk's shortest phase
490.0 ps (ck low; ck high 492.7, ck_b the same), its largest one-period change 7.9 ps on ck and
7.8 on ck_b, 0.55 ps above the largest static step there (7.35 ps, every edge); with the lines
spread, 486.2 ps (ck_b low; ck 486.5 high, 490.5 low) and 19.1 / 20.5 ps.

The range (at least 0.2 UI, 100 ps) and the steps (at most 0.02 UI, 10 ps) hold at every corner,
and the thermometer is safe to step while data runs: any mix of lines is a code, so lines arriving
up to a clk125 period apart (the spread runs) leave no edge missing or extra and no phase under the
glitch rule (below); where two or three lines land in one period, that period moves by two or three
steps. The drift at code 10 between -40 and 105 C: +20.1 ps at tt, +13.3 ps at ss, +24.4 ps at ff.
clkbuf is 164 transistors and 8 wire capacitors; its input is one 0.6 / 1.5 um inverter a phase
(2.30..2.64 fF, Miller charge included).

### div4 on the spine and the deserialisers' word clock

div4 takes the spine at the driver (clkspine's spc/spc_b) and drives the port's word clock: 30
deserialiser pins, the logic's clk250 input and the wire along the port (metal 3, 0.4 um, 202 fF a
phase), 272 fF a phase inside it, 276 fF with the lane's own bit; its output stage is 10 / 22 um
(div4's header; benches/div4_tb.sp at the four corners: 0 bad runs of 40 + 14 at each, tdiv from
the spine at div4 to ck250 at the far bit 461.8 / 596.2 / 377.6 / 608.1 ps, ck250 high 37.4 / 38.1 /
36.6 / 37.0 % of its period, which rising-edge detection does not mind). Both deserialisers of a
bit detect ck250's rising edge on their own bit clocks; a first word-clock flop, r0, on a late copy
of the bit clock, puts the handover after the odd instance's sampling edge and before the even
one's, so that both words hold the same stretch of the stream (the failure note "deser1to4: the
odd word held one word-bit late"). benches/deser1to4_tb.sp (two bits, their bit clocks at clkbuf's
delays at fine codes 0 and 20 after the spine, from a per-corner table; clkspine and div4 real;
design-time runs, schematic) gives c250's rising edge against r0's sampling edge, setup / hold:

| | typical | slow | fast | slow_cold |
|---|---|---|---|---|
| even, bit 0 (fine code 0) | 145.0 / 857.9 ps | 182.2 / 821.9 | 121.9 / 880.0 | 142.8 / 859.8 |
| odd, bit 0 (fine code 0) | 666.0 / 337.7 ps | 706.1 / 298.7 | 639.9 / 363.0 | 665.8 / 338.1 |
| even, bit 1 (fine code 20) | 260.6 / 742.8 ps | 310.0 / 694.2 | 223.9 / 778.7 | 249.1 / 753.5 |
| odd, bit 1 (fine code 20) | 781.1 / 222.6 ps | 833.5 / 171.3 | 741.2 / 261.7 | 772.0 / 231.9 |
| r0 to r1, smallest setup | 256.0 ps | 145.0 | 330.6 | 194.9 |
| wrong bits, every instance | 0 | 0 | 0 | 0 |
| lag of the even / odd words at ck250's rising edge (both bits) | 25 / 25 | 25 / 25 | 25 / 25 | 25 / 25 |

The smallest window, 121.9 ps at fast, holds the whole fine range at every corner. r0's 1 GHz clock
adds about 0.07 pJ/ns a deserialiser (0.393 / 0.375 pJ/ns even / odd at typical). deser1to4 is 188
devices.

## The glitch rule at the clock's real edge

benches/slicer_clkq_edge.sp (`make -f benches/slicer_clkq_edge.mk`: the drawn slicer's extraction, a
clock shaped by CMOS stages to each 20..80 % edge, alternating 10 mV; design-time runs):

| edge | 30 ps | 50 ps | 60 ps | 70 ps | 90 ps | 110 ps |
|---|---|---|---|---|---|---|
| clk->q at slow | 362.6 ps | 368.5 | 371.2 | 373.7 | 378.2 | 382.1 |
| the shortest phase allowed (slow's clk->q + 100 ps) | 462.6 ps | 468.5 | 471.2 | 473.7 | 478.2 | 482.1 |

slow is the slowest corner at every edge (typical 288.1..303.3 ps, fast 236.3..245.9, slow_cold
357.4..379.6 ps). clkbuf's ck edge at slow is 52.7 ps, so the rule there is about 469.3 ps; clkbuf's
own walks keep 482.8 ps or more. The model's sampling offset is taken at clkbuf's measured edge at
each corner (gapcap.blocks.slicer.CLK_EDGE_20_80_S): 50.0 / 72.8 / 32.6 / 62.8 ps at typical / slow / fast / slow_cold (the parameter files; 47.0 / 67.2 / 33.0 / 53.2 ps from the 58 ps ramp before).

## Supply sensitivity and supply noise

benches/clkpath_noise_tb.sp and benches/clkpath_droop_tb.sp (`make clock-noise CORNER=C`): clkpi at
code 21 from the quadrature clocks through the clock distribution's last buffer, loaded by the clock
lane's predriver and driver; beside it the receive path from a bench line source (250 mV per side)
through clkrx, clkspine and clkbuf at code 10 into the drawn slicer pair. The instants' errors of
the two parts add edge by edge. The noise: an independent seeded stream on each supply and on the
code lines' high levels, 10 mV rms from 10 MHz to 1 GHz (benches/supply_noise.inc, generated by
gapcap/supply_noise.py), over the 90 edges from 10 to 100 ns. The droop: 50 mV on one supply at a
time. predrv and capdrv are the data bits' own cells on one transmit supply, so their share moves
the data's edges as well and is not counted. Design-time runs on a6fd0fe's netlists (schematic,
extracted slicer):

| | typical | slow | fast | slow_cold |
|---|---|---|---|---|
| jitter under supply noise at ck, rms / peak to peak | 4.98 / 25.7 ps | 6.50 / 32.9 | 3.37 / 18.1 | 9.08 / 46.0 |
| of which clkpi's part / the receive path's, rms | 3.26 / 3.25 ps | 4.62 / 4.04 | 2.81 / 2.00 | 6.80 / 5.25 |
| at ck_b, rms / peak to peak | 4.50 / 21.3 ps | 6.38 / 30.6 | 3.35 / 17.7 | 8.94 / 42.8 |
| sensitivity (50 mV droop), clkpi's supply | 0.379 ps/mV | 0.574 | 0.312 | 0.911 |
| the code register's supply (clkpi's code lines' level) | 0.069 ps/mV | 0.114 | 0.042 | 0.138 |
| clkrx's (vdd_ck) | 0.109 ps/mV | 0.215 | 0.058 | 0.338 |
| clkspine's and div4's (vdd_cd) | 0.211 ps/mV | 0.341 | 0.138 | 0.455 |
| clkbuf's (vdd_cb) | 0.158 ps/mV | 0.239 | 0.105 | 0.322 |
| the logic's, on clkbuf's dt lines | 0.006 ps/mV | 0.022 | 0.000 | 0.020 |
| every supply together | 0.927 ps/mV | 1.385 | 0.658 | 2.038 |

The receive path alone (clkrx, the spine, clkbuf) takes 0.48 ps/mV at typical (0.76 to 1.87 ps/mV
before, on the path with the receive-side delay line), and nothing of the logic's supply reaches the
instant (the dt lines are buffered on clkbuf's supply: 0.006 ps/mV). The interpolator's own 480 to
800 ps of CMOS adds 0.31 to 0.91 ps/mV, so the whole path misses the 0.5 ps/mV asked at every corner
(the pending row clock_supply_sensitivity). The model's 1e-12 margin takes the jitter under noise
as t_sj_rms_s (gapcap.blocks.clock.SUPPLY_JITTER_RMS_PS: the ck rms of this table) beside the random
jitter t_rj_rms_s of clkrx's first stage (docs/model.md).

## The path's own noise beyond clkrx's first stage

The model's random jitter t_rj_rms_s is clkrx's first stage alone (benches/model_clk.sp: its noise
over its slew). The stages after it switch rail to rail, and clkpi's noise on the transmit die is
the clock's own (the data shares none of it). benches/clkpath_stage_noise.sp (`python -m
gapcap.runbench benches/clkpath_stage_noise.sp --corner C --netlist schematic`) measures them: each
stage's output noise voltage at its own switching point over its output's slope there, the stages
summed in quadrature (each is its own devices' noise). Each stage's input is held by a noiseless
source at its switching level (where its output equals its input, from a DC sweep in the deck); its
load is the next stage as netlisted, with that stage's outputs pinned at their own switching level;
a cross-coupled stage is read one side at a time, the other side's output tied to the same level
(the pair's symmetric point is a latch's, where ngspice's operating point did not converge); the
slope is the node's dv/dt at the same level in the deck's own transient of the path (12 ns, steps
of at most 2 ps, three edges of each sign). The receive path is clkrx's second stage, clkspine's
four stages with the spine's wire, and clkbuf's four at fine code 10 into the two slicers' pins,
from benches/clkpath_tb.sp's line (250 mV a side); clkpi is at code 0, driven and loaded as in
benches/clkpi_tb.sp. The band is 10 kHz to 10 GHz, benches/model_clk.sp's own, so that these figures
add to t_rj on one footing: nothing tracks the clock's phase after training, so a slow wander
moves the instant against the data as a fast one does (1 MHz to 10 GHz and 10 kHz to 100 GHz below,
for the band's ends). Design-time runs of the deck at 25028f5, schematic (the slicer too), supplies
quiet, on clkspine's four-stage spine driver (in, n0, n1, n2, spc: four inversions, so ck rises with
clkrx's out rising, where on the former three-stage driver it rose with out_b falling):

| ps rms on the sampling edge | typical | slow | fast | slow_cold | typical: noise / slope |
|---|---|---|---|---|---|
| clkrx stage 2 (out rising) | 0.133 | 0.240 | 0.077 | 0.151 | 1.88 mV / 14.1 V/ns |
| clkspine stage 0 (n0 falling) | 0.099 | 0.173 | 0.058 | 0.100 | 2.72 mV / 27.4 V/ns |
| clkspine stage 1 (n1 rising) | 0.061 | 0.100 | 0.038 | 0.075 | 1.79 mV / 29.5 V/ns |
| clkspine stage 2 (n2 falling) | 0.033 | 0.056 | 0.020 | 0.038 | 1.22 mV / 36.7 V/ns |
| clkspine driver and the wire (the far end rising) | 0.039 | 0.060 | 0.026 | 0.056 | 0.72 mV / 18.6 V/ns |
| clkbuf stage 1, trim on n1 (n1 falling) | 0.223 | 0.375 | 0.148 | 0.234 | 3.51 mV / 15.7 V/ns |
| clkbuf stage 2, trim on n2 (n2 rising) | 0.154 | 0.247 | 0.104 | 0.170 | 2.56 mV / 16.7 V/ns |
| clkbuf stage 3, cross pair (n3 falling) | 0.086 | 0.138 | 0.053 | 0.093 | 2.08 mV / 24.3 V/ns |
| clkbuf stage 4, cross pair (ck rising) | 0.047 | 0.073 | 0.029 | 0.062 | 1.31 mV / 27.8 V/ns |
| **receive path, ck rising** (ck_b rising) | **0.342** (0.342) | **0.575** (0.577) | **0.220** (0.220) | **0.373** (0.374) | |
| clkpi input inverter (s0 falling) | 0.198 | 0.323 | 0.123 | 0.215 | 2.88 mV / 14.6 V/ns |
| clkpi phase driver (z0 rising) | 0.084 | 0.137 | 0.053 | 0.121 | 1.01 mV / 12.0 V/ns |
| clkpi mixer (mix rising) | 0.032 | 0.045 | 0.023 | 0.045 | 0.13 mV / 3.9 V/ns |
| clkpi stage a (a falling) | 0.260 | 0.449 | 0.151 | 0.329 | 3.75 mV / 14.4 V/ns |
| clkpi stage c, cross pair (c rising) | 0.097 | 0.204 | 0.059 | 0.133 | 3.10 mV / 32.1 V/ns |
| clkpi stage e, cross pair (e falling) | 0.129 | 0.233 | 0.080 | 0.131 | 3.21 mV / 25.0 V/ns |
| clkpi output stage (out rising) | 0.119 | 0.181 | 0.082 | 0.147 | 3.08 mV / 26.0 V/ns |
| **clkpi, out rising** (out_b rising) | **0.393** (0.393) | **0.675** (0.675) | **0.241** (0.241) | **0.477** (0.477) | |

| band | typical | slow | fast | slow_cold |
|---|---|---|---|---|
| receive, ck rising: 1 MHz..10 GHz / 10 kHz..10 GHz / 10 kHz..100 GHz | 0.314 / 0.342 / 0.345 | 0.530 / 0.575 / 0.579 | 0.202 / 0.220 / 0.223 | 0.331 / 0.373 / 0.374 |
| clkpi, out rising: the same | 0.366 / 0.393 / 0.396 | 0.629 / 0.675 / 0.679 | 0.224 / 0.241 / 0.244 | 0.424 / 0.477 / 0.478 |
| the other edge (ck falling / out falling) | 0.343 / 0.393 | 0.535 / 0.625 | 0.241 / 0.257 | 0.380 / 0.481 |
| t_rj, the first stage (the link model's parameters) | 0.158 | 0.353 | 0.091 | 0.247 |
| all three in quadrature: t_rj (the first stage), the receive path, clkpi | 0.544 | 0.954 | 0.338 | 0.654 |

The receive path's own noise adds 0.22..0.57 ps rms to ck's rising edge and clkpi's 0.24..0.68 ps
to the launch, both larger than the first stage's t_rj (0.09..0.35 ps, the link model's
parameters from the design-time lane runs of 4eb0f1b); the three together are 0.34..0.95 ps rms,
against 3.37..9.08 ps of supply-induced jitter (t_sj, above). slow (ss at 105 C) is the worst
corner here, not slow_cold: hot, the noise is larger and the edges slower (clkbuf's stage 1: 4.17
against 3.55 mV, 11.1 against 15.1 V/ns). The largest parts are the
first, smallest stages of each chain: clkbuf's stage 1 (0.6 / 1.5 um, its trim units on n1) and
clkpi's stage a (0.84 / 2.6 um, behind the 70 ps mixing node). On the path to ck the other edge
(ck falling) reads 0.24..0.54 ps; ck_b reads as ck to within 0.002 ps and out_b as out to within
0.001 ps. Against the former three-stage driver (design-time runs of the deck at 3f3454e: 0.333 /
0.552 / 0.218 / 0.362 ps on ck rising) the receive path is 0.002..0.023 ps larger: clkrx's second
stage now takes ck's rising edge on its out rising, a pull-up (14.1 V/ns at typical, 1.88 mV), where
out_b fell at 19.0 V/ns (1.84 mV): 0.133 against 0.097 ps at typical; the spine's four stages
together are 0.127 ps at typical against the three's 0.131.

What the figures leave out or may overstate:
- The kit's poly resistors (xhigh_po) carry their body as a resistance that depends on the voltage
  across it, which ngspice evaluates as a behavioural element with no thermal noise: clkpi's
  mixer counts only its resistors' heads. A design-time copy of clkpi with plain resistors of the
  units' values (32 kOhm / f_j), levels 13..16 of the deck at typical, read the mixing node's noise
  343 uV against 126 uV and its jitter 0.086 ps against 0.032 ps, which puts clkpi's total at about
  0.401 ps against 0.393 ps. (clkrx's feedback resistor in benches/model_clk.sp's first stage is the
  same kind.)
- The estimate is stationary: a real edge passes through the switching point in tens of ps, so the
  part of a stage's noise below the inverse of its edge time, which the held input lets rise with
  the stage's DC gain, is likely overstated; a cross-coupled pair's regeneration on its own noise is
  not counted (its devices' noise and load are).
- Not counted: the clock lane's predrv and capdrv (the clock's own devices too), the transmit die's
  clock distribution, and the supplies (t_sj).

The link model takes them as stated constants per corner (gapcap.blocks.clock.STAGE_NOISE_RMS_PS:
clkpi's out rising as t_pn_tx_rms_s, ck rising as t_pn_rx_rms_s, the 10 kHz..10 GHz band) beside
SUPPLY_JITTER_RMS_PS, and its 1e-12 margin convolves sigma_t = sqrt(t_rj^2 + t_sj^2 + t_pn_tx^2 +
t_pn_rx^2) (docs/model.md), from the runs above (25028f5's netlists, the four-stage spine driver).

## Drift over temperature, and an ss die trained hot and run cold

`make hot-cold` (gapcap.hot_cold: the block benches at slow and slow_cold, the logic trains the long
route on the slow parameters, then the model's figures at those codes with each parameter set;
here run on the parameter files tests/cases/model_params_slow.json and model_params_slow_cold.json,
the block benches' design-time runs on the netlists with the four-stage spine driver, extracted
slicer):

| | trained at 105 C, run at 105 C | the same codes at -40 C |
|---|---|---|
| trained codes | cs 9, gm 4, rl 4, trims 33 / 33, dly 10, cdly 19 | (the same) |
| the model's 1e-12 margin | 0.386 UI | 0.268 UI |
| even / odd instant after each corner's own pulse centre | +0.008 / +0.012 UI | -0.101 / -0.089 UI |
| vertical opening at the instants, even / odd | 226.7 / 225.8 mV | 223.2 / 223.1 mV |

The cold die's even instant moves 54.6 ps (0.11 UI) earlier at the same codes (57.2 ps with the
three-stage spine driver, 93.4 ps on the path with the receive-side delay line). Its parts (even
slicer, cold less hot): the line's crossing -5.4 ps, the receive path at codes 0 (clkrx, the spine,
clkbuf) -28.5 ps, clkpi's table at code 19 -8.0 ps, clkbuf's table at code 10 -15.0 ps (its units'
steps shrink in the cold), the slicer's sampling offset -9.5 ps, and the pulse centre's own move
+11.9 ps. The drift is asked to be at most 30 ps at each process, and the margin cold at least 0.40
UI: both are missed (the pending row clock_path_drift). The margin hot, 0.386 UI, is itself below
0.40 now that the model counts the clock's supply-induced jitter, 6.50 ps rms at slow and 9.08 ps at
slow_cold, beside its random jitter (0.35 / 0.25 ps) and the stage noise (clkpi 0.68 / 0.48, the
receive path 0.58 / 0.37 ps): at 1e-12 the bathtub's edges move in by about 7 sigma each. Nothing
follows the drift after training (no background tracking is built).

## Phase training on the interpolator's code

The sequencer's phase step (docs/logic.md, section The clock-phase step) scans the interpolator's
64 codes (two UI) with the trims 24 steps above the calibrated ones, finds the closed zones around
the data crossings, and takes the centre between two zones, or one zone's centre plus or minus
n_half (16 codes, half a UI at every corner by construction); every step of the code waits
CPI_SETTLE (48 clk125 cycles) for the sideband. The lane then runs the trained codes on its own
clock edges (`signoff sim signoff/gapcap.toml lane --corner C`, design-time runs of 4eb0f1b, long
route, extracted slicer, 264 bits):

| | typical | slow | fast | slow_cold |
|---|---|---|---|---|
| trained phase code (cdly) / fine code (dly, held) | 41 / 10 | 20 / 10 | 25 / 10 | 23 / 10 |
| sampling instant after the data crossing, even / odd slicer | 0.501 / 0.497 UI | 0.511 / 0.506 | 0.487 / 0.484 | 0.477 / 0.473 |
| sampling margin (sample_margin_ui) | 0.478 UI | 0.469 | 0.480 | 0.471 |
| bit errors | 0 of 264 | 0 of 264 | 0 of 264 | 0 of 264 |
| eye height / width | 244.0 mV / 0.982 UI | 246.2 / 0.983 | 236.6 / 0.987 | 226.6 / 0.967 |
| the model's eye against the lane's | 1.5 % | 0.8 % | 2.9 % | 1.3 % |
| training, long route | 168.6 us | 176.1 | 168.9 | 176.0 |

Every instant lands within 0.03 UI of the eye's centre (0.42 to 0.53 UI on the path before) and
every margin is 0.47 UI or more (0.416 to 0.471 before). The training is longer than before (86 to
98 us): the scan has twice the codes and waits for the sideband at each (docs/logic.md; the
specification's limit is 250 us).

## Energy

The lane at typical (the design-time lane run of 4eb0f1b below, trained codes; pJ/bit): the whole
2.28 (1.84 on the receive-side delay line, the CI run of b8e4c52), of which transmit (4:1 stage,
predriver, driver) 0.594, receive (load, slicers, deserialisers) 0.709, the slicers' clock buffers
(vdd_cb) 0.587, the 4:1 stage's clock pins 0.066, and 1/16 of the clock lane 0.325: its transmit
side (clkpi, predrv, capdrv) 2.907, its receive side (rxterm, clkrx) 0.365, the spine with div4
1.919 and the quadrature pins 0.014 before the share. The clock per bit, clkbuf with its loads and
1/16 of the shared blocks, is 0.91 pJ/bit against the 0.30 asked (0.39 + 0.07 before). Where it goes:
clkbuf 1.03..1.33 pJ/ns on its bench (its loads about 0.32 of it; the cross pairs' contention, the
output drains and the trim units the rest), the spine's 300 fF a phase from the floorplan 3.16 pJ/ns
shared (0.10 pJ/bit; 3.38 pJ/ns, 0.106 pJ/bit, with the four-stage driver, benches/clkspine_tb.sp,
after that lane run), clkpi 3.28 pJ/ns shared (0.10 pJ/bit), div4 with the port's 276 fF word-clock
load 0.68 pJ/ns shared (the pending row clock_energy).

## What is not met

Each item is a row of signoff/pending, with its figures there:

- clkpi's steps reach 20.7 / 20.6 ps at fast / slow_cold against 20, each code's step spreads
  -21 % / +28 % over the corners against +-20 %, and an edge in flight when a unit moves can move by
  about 1.5 largest steps against one (clock_phase_steps; three attempts recorded, the third not
  adopted); its walk leaves a phase of 461.6 ps at slow_cold against the glitch rule's 469..471 ps
  (clock_glitch_rule).
- The receive path from the line to ck at fine code 0 takes 534.2 ps at typical against 400
  (clock_insertion_delay); 548.8 ps with the four-stage spine driver (benches/clkpath_tb.sp,
  design-time run).
- The sampling instant moves by 0.93 / 1.39 / 0.66 / 2.04 ps/mV at typical / slow / fast / slow_cold with every supply of the path together, against 0.5
  (clock_supply_sensitivity): the interpolator's own CMOS delay is the larger part.
- The trained instant's drift over temperature (clock_path_drift): the cold die's instant moves 54.6 ps earlier at the hot die's codes (make hot-cold, ss), against 30 ps, leaving the model's 1e-12 margin at 0.268 UI against 0.40.
- The clock's energy per bit is 0.91 pJ/bit at typical in the lane against 0.30 pJ/bit (clock_energy).
- The ck/ck_b crossing skew is 2.24 / 4.71 / 4.35 / 7.84 ps at typical / slow / fast / slow_cold
  (benches/clkpath_tb.sp at 250 mV, clkbuf at code 0; 9.49 ps at slow_cold, 150 mV) against 5
  (clock_skew): the spine's far end carries 0.5..4.2 ps at the four corners since the four-stage
  driver, and what is left at ck is mostly clkbuf's own under the real spine's edge.
