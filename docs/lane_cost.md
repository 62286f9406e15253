# The lane bench's simulation cost

The lane bench (`gapcap/lane.py`, one ngspice 45 transient of the whole lane in kit transistors,
one thread) was the project's slowest check: 3.8 to 5.5 CPU seconds a simulated bit. This note
gives each change made to its cost, measured one at a time, and what each did to the figures.
The section "The four-corner budget" has the round before the last: where the CPU went, the
aggressor's bench source, the word clock's pin load; the last section has the latest: the kit's
binned cards cut to those the deck can select, the clock pins' energy count, and what was tried
and not kept.

Result: with the settings below, the full 36-word run costs 2.1 to 2.2 CPU s a bit at typical,
1.9 to 2.0 at slow and 3.4 to 3.5 at fast, three corners side by side beside other runs (the
README's runs: 4.9, 4.1 and 5.5), with every figure within 0.4 % of the README's (three digits)
at each corner except the energy, which the deserialiser change below lowers by 3 %. Newton
iterations fell by 35 % and time points by 40 % at typical; what is left is device evaluation
(about three quarters of the transient). A run with the machine to itself was not possible
here, so the figure for `make lane` alone is not measured; the fast corner stays above 2 s a bit.

How to read the numbers:
- CPU is ngspice's whole CPU time (user and system, netlist expansion included). The machine is
  shared (8 cores, other users' runs beside these); CPU seconds of one batch can be compared
  with each other, not with another batch. Newton iterations and time points (ngspice's
  `rusage all`) do not depend on the load, and are the measure of a change's effect.
- "8-word" runs: `--words 8` at typical, long route: 64 bits sent, 40 compared, 52 ns
  simulated (the drain was 16 ns in these runs). They were run with
  `python -m gapcap.lane --corner typical --words 8` and the module's settings changed one at a time
  (the option string, the save list and the step).
- "Full" runs: `python -m gapcap.lane --corner C` (36 words, 288 bits sent), three corners side
  by side.

## Final settings

| setting | before | now | why |
|---|---|---|---|
| reltol | 2e-3 | 5e-3 | 26 % fewer Newton iterations at typical; figures within 0.1 % |
| integration | gear | trap | with reltol 5e-3: rejected time points 799 -> 64 at typical |
| matrix solver | Sparse 1.3 (ngspice's default) | KLU (`.options klu`) | factor and solve time 2.4 times shorter at the same iterations |
| device bypass | off (ngspice's default) | `bypass=1` | device load time -9 % at typical |
| saved vectors | every node (1.7 GB for the lane) | only what `analyse()` reads (`save` before `run`) | memory; no figure moves |
| drain after the last word | 16 ns | 12 ns | the 8-word run had 15 bits of received stream to spare after the compared ones |
| largest step | 20 ps | 20 ps (kept) | 40 and 80 ps saved under 8 % of the time points (table below), and moved eye_ui by up to 0.6 % |
| abstol / vntol | 1e-12 / 1e-6 | kept | 1e-9 / 1e-4 took 6 % of the iterations off and no CPU |
| trtol | 7 (ngspice's default) | 10 | 3.5 % fewer Newton iterations and 5 % fewer time points on an 8-word run at typical; figures within 0.1 % (table below) |
| minbreak | default | default (kept) | `minbreak=35p` (to merge each bench ramp's two breakpoints) stopped the run with "timestep too small" at 48.2 ns (8-word run, typical) |
| integration at fast | trap | trap (kept) | gear takes 13 % of the iterations off at fast but needs 14 % more at typical (20458 against 18004 at reltol 5e-3) |
| the kit's MOSFET cards | every binned card of every kit MOSFET (models_fet.spice, 2.0 MB) | only the cards the deck's instances can select (gapcap.kitmodels, 0.12 MB) | subcircuit expansion and parsing 88 + 26 s of wall to 11 + 6 at typical; the same iterations, time points and figures (last section) |

## One change at a time (8-word runs, typical, static deserialiser)

Batch A (base, reltol, all four), batch B (bypass, loose, trap), batch C (tmax 40 and 80 ps,
beside B's trap run) and batch F (KLU, save; made later, under the heaviest load)
ran up to three at a time beside other users' runs, so their CPU columns differ by load as
well: the KLU and save runs took the base run's iterations within 0.3 % and the same time
points, KLU with factor and solve 2.4 times faster than the base run's in a heavier batch, save
with the same figures to 5 digits and 0.34 GB less peak memory in an 8-word run (the full runs
with it peak at 1.45 GB).

| run | options | errors / bits | eye_mv | eye_ui | energy_pj | Newton iterations | time points (rejected) | load s | factor + solve s | CPU s (user + sys) | peak memory |
|---|---|---|---|---|---|---|---|---|---|---|---|
| base (today's deck) | reltol=2e-3 gear, Sparse, every node saved | 0 / 40 | 301.98 | 0.98946 | 1.6892 | 27734 | 7206 (799) | 273.6 | 101.6 | 485.4 | 1.78 GB |
| reltol | reltol=5e-3, the rest as base | 0 / 40 | 301.77 | 0.98924 | 1.6891 | 20458 (-26 %) | 5040 (379) | 208.3 | 79.1 | 386.5 | 1.69 GB |
| trap | method=trap, the rest as base | 0 / 40 | 301.91 | 0.99119 | 1.6904 | 24371 (-12 %) | 6187 (701) | 261.9 | 103.9 | 468.1 | 1.73 GB |
| KLU | `klu`, the rest as base | 0 / 40 | 301.98 | 0.98946 | 1.6893 | 27658 | 7193 (790) | 289.9 | 41.7 | 476.3 | 1.78 GB |
| save | `save` of the vectors read, the rest as base | 0 / 40 | 301.98 | 0.98946 | 1.6892 | 27734 | 7206 (799) | 309.8 | 117.9 | 544.1 | 1.44 GB |
| reltol + trap + KLU + save | | 0 / 40 | 302.10 | 0.98856 | 1.6909 | 18004 (-35 %) | 4326 (64) | 176.8 | 25.3 | 311.7 | 1.44 GB |
| the same + bypass=1 (final) | | 0 / 40 | 302.11 | 0.98829 | 1.6913 | 18125 (-35 %) | 4338 (70) | 160.6 | 25.6 | 299.3 | 1.44 GB |
| the same + abstol=1e-9 vntol=1e-4 (no bypass) | | 0 / 40 | 302.09 | 0.98802 | 1.6909 | 17072 (-38 %) | 4337 (68) | 173.6 | 25.0 | 313.3 | 1.44 GB |
| reltol + trap + KLU + save, tmax 40 ps | | 0 / 40 | 302.12 | 0.98369 | 1.6929 | 17165 | 4037 (224) | 175.0 | 25.2 | 300.6 | 1.44 GB |
| reltol + trap + KLU + save, tmax 80 ps | | 0 / 40 | 302.25 | 0.98678 | 1.6929 | 17109 | 4002 (220) | 179.1 | 25.1 | 311.9 | 1.44 GB |

Every figure of the final settings is within 0.12 % of the base run (eye_ui -0.12 %, eye_mv
+0.04 %, energy +0.13 %), errors equal. About 54 s of every run is netlist expansion (the
kit's 48 binned models an instance); it does not change with these settings.

What the time points are spent on (final settings): 43 % of the steps are at the 20-ps largest
step and the rest crowd around the bench's source edges (ck1g and its quadrature ck_q, the
aggressor's PRBS9 100 ps after ck1g): after every source breakpoint ngspice restarts at a tenth
of the previous step and first order. Device evaluation (the load time) is 70 to 75 % of the
transient, and it is what is left: about 9 ms a Newton iteration for the lane's 1362 kit
transistors (1282 after the deserialiser change below; 1450 with div4's reset synchroniser,
clkbuf's delay trim, the receive half's next-stage loads and the deserialiser's word-clock
sampling clock: the full typical run `python -m gapcap.lane --corner typical` then took 512 CPU s,
1.78 a bit, 54925 Newton iterations, 12776 time points (33 rejected), 0 errors of 264, beside
other ngspice runs; 5.8 ms a Newton iteration of device load).

## trtol (8-word runs, typical, after the deserialiser change, two runs side by side)

| run | errors / bits | eye_mv | eye_ui | energy_pj | Newton iterations | time points | CPU s a bit |
|---|---|---|---|---|---|---|---|
| the final settings above, trtol 7 | 0 / 40 | 301.174 | 0.98999 | 1.64257 | 16765 | 4010 | 4.27 |
| the same with trtol=10 | 0 / 40 | 301.444 | 0.98976 | 1.64251 | 16174 (-3.5 %) | 3797 (-5.3 %) | 4.18 |

(`python -m gapcap.lane --corner typical --words 8` with the option string changed; an 8-word
run's CPU a bit carries about 54 s of netlist expansion over 64 bits.) trtol 10 is kept.

## The fast corner (8-word runs, fast, dynamic-master deserialiser, drain 12 ns: 48 ns simulated)

| run | errors / bits | eye_mv | eye_ui | energy_pj | Newton iterations | time points (rejected) | CPU s |
|---|---|---|---|---|---|---|---|
| final settings (trap) | 0 / 40 | 272.15 | 0.99050 | 1.7540 | 28200 | 4740 (326) | 317.7 |
| the same with gear | 0 / 40 | 270.39 | 0.99122 | 1.7647 | 24598 (-13 %) | 4728 (351) | 294.5 |
| the same with trap xmu=0.49 | 0 / 40 | 272.29 | 0.99151 | 1.7560 | 28237 | 4530 (217) | 327.1 |

The fast corner (ff, -40 C, 1.89 V) takes about 1.7 times the iterations of typical per
simulated ns under trap (5.9 a time point against 4.2); gear takes 13 % of them off there
but needs 14 % more at typical, so one method is kept for all corners (trap, for the typical run
that `make lane` makes).

## Full runs with the final settings

Batch D: the three corners side by side with the static deserialiser, batch E: the
same with the dynamic-master deserialiser, each beside other users' runs. The
README's figures (gear, reltol 2e-3, every node saved) are the baseline.

| corner | run | errors / bits | eye_mv | eye_ui | energy_pj | Newton iterations | time points (rejected) | CPU s | CPU s a bit |
|---|---|---|---|---|---|---|---|---|---|
| typical | README | 0 / 264 | 301 | 0.989 | 1.68 | | | 1411 | 4.9 |
| typical | D, static deserialiser | 0 / 264 | 300.96 | 0.98786 | 1.6782 | 56278 | 13328 (181) | 615 | 2.14 |
| typical | E, dynamic-master deserialiser | 0 / 264 | 301.06 | 0.98678 | 1.6305 | 56481 | 13348 (187) | 642 | 2.23 |
| slow | README | 0 / 264 | 330 | 0.986 | 1.58 | | | 1181 | 4.1 |
| slow | D | 0 / 263 | 330.82 | 0.98816 | 1.5794 | 50187 | 12616 (25) | 553 | 1.92 |
| slow | E | 0 / 263 | 330.44 | 0.98810 | 1.5376 | 49720 | 12578 (23) | 586 | 2.03 |
| fast | README | 0 / 264 | 265 | 0.989 | 1.79 | | | 1584 | 5.5 |
| fast | D | 0 / 264 | 265.26 | 0.98994 | 1.7932 | 101316 | 16247 (1243) | 988 | 3.43 |
| fast | E | 0 / 264 | 265.92 | 0.99004 | 1.7387 | 100898 | 16274 (1223) | 1006 | 3.49 |

All these CPU figures come from design-time runs beside three to five other ngspice runs on the
8 cores; no lane run had the machine to itself, and none was made under signoff with these
settings (signoff's lane bench is now `gapcap.bench lane`, which runs the block benches and the
training before this same deck; one `signoff sim ... lane` was stopped during its block benches).
The deck, the settings and the netlist are the same under signoff, whose header inlines the
kit's model section instead of including it.

The slow runs compare 263 bits, not 264: with the drain at 12 ns the last received word at ss,
105 C ends one bit short of the last sent bit (the floor is 254).

## The deserialiser: dynamic masters

Each of the ten flops of `spice/deser1to4.spice` lost its master latch's feedback (an inverter
and a clocked transmission gate): 204 devices a copy became 164 (the lane: 1362 kit transistors
became 1282), and the 1 GHz local clock drives 60 transmission-gate gates instead of 80. The
slave latches keep their clocked feedback, so every flop output is static; a master node floats
only while the bit clock is low, 0.5 ns of every period, and is rewritten every period.
benches/deser1to4_tb.sp, three runs at each corner (nominal, ck250 and data 100 ps late, 100 ps
early):

| corner | design | energy pJ/ns (even / odd) | word-clock windows: even setup, odd hold (ps) | ck-to-q s0 (ps) | wrong bits nominal / late / early | master float change, even / odd (mV) |
|---|---|---|---|---|---|---|
| typical | static (block header) | 0.35 / 0.34 | 281 / 202 | 53..62 | 0 / 0 / 0 | - |
| typical | dynamic masters | 0.300 / 0.291 | 269 / 216 | 70 / 60 | 0 / 0 / 0 | 54 / 53 |
| slow | static | 0.32 | 189 / 292 | - | 0 / 11 (even) / 0 | - |
| slow | dynamic masters | 0.276 / 0.266 | 174 / 309 | 112 / 97 | 0 / 11 (even) / 0 | 61 / 60 |
| fast | static | 0.38 | 335 / 150 | - | 0 / 0 / 0 | - |
| fast | dynamic masters | 0.326 / 0.317 | 325 / 162 | 42 / 36 | 0 / 0 / 0 | 44 / 42 |

Why it is a design improvement and not a bench shortcut: the chip's deserialiser does the same
work with 20 % fewer devices and a quarter fewer clocked gates, and the lane's energy falls by
0.048 pJ/bit at typical (1.678 to 1.631), 0.042 at slow (1.579 to 1.538) and 0.055 at fast (1.793 to 1.739):
the two deserialisers' share of the specification's energy. The alignment after reset is
unchanged at every corner (typical 23/23, slow 23/19, fast 23/23) and the word-clock windows
move by 17 ps at most. The one known limit stays as it was: at slow, ck250 moved 100 ps late
shifts the even instance by a bit. For the simulation cost the change is small: the two
deserialisers are 408 of the lane's 1362 transistors, and 80 fewer is a 6 % cut of the device
count; the full runs of batches D and E cannot resolve it (the same iterations and time points,
CPU within the spread of a shared machine).

Side by side (batch G, 8-word runs at typical with the final settings, drain 12 ns, started
90 s apart):

| deserialiser | errors / bits | eye_mv | eye_ui | energy_pj | Newton iterations | time points (rejected) | load s | CPU s |
|---|---|---|---|---|---|---|---|---|
| static (204 devices a copy) | 0 / 40 | 302.11 | 0.98829 | 1.6913 | 16709 | 4000 (63) | 131.7 | 261.6 |
| dynamic masters (164) | 0 / 40 | 302.68 | 0.98722 | 1.6425 | 16780 | 4011 (67) | 142.4 | 274.3 |

The iterations and time points stay within 0.4 %; the load time did not fall with the 80
devices fewer (8 % more here, within the spread of runs that overlap others' on a shared
machine), so the change is kept for its energy and device count, not for the simulation cost.

## Under signoff

`signoff run signoff/gapcap.toml` in the project's work tree (the lane bench at the three corners
side by side with the model and logic benches, the lane at the codes that training found; lane
transient alone, netlist expansion included; the final settings, trtol 10 included):

| corner | CPU s | CPU s a bit | Newton iterations |
|---|---|---|---|
| typical | 667 | 2.32 | 54626 |
| slow | 609 | 2.11 | 49298 |
| fast | 929 | 3.23 | 97764 |

The same benches in `.ci/run` on a clean clone, with little else running on the 8 cores (the same
figures to the last digit), in two runs: 1.63 and 1.75 CPU s a bit at typical, 1.55 and 1.65 at
slow, 2.36 and 2.51 at fast. The aim of at most 2 is met at typical and slow in those runs and
missed at fast (signoff/pending, sim_time). What is
left is device evaluation, and the fast corner takes about 1.8 times typical's iterations; the
next things to try are the fast corner's rejected time points (about 1,200 of 16,000) and the
aggressor's and trim DACs' devices.

One more try at fast, after the rest (8-word runs at fast, trtol 10 in both, side by side):
trap 27352 Newton iterations, 4407 time points (182 rejected), 240 CPU s; gear 26518 (-3 %), 4321
(136), 236 CPU s, with eye_ui 0.9858 against trap's 0.9919 (-0.6 %) and energy +0.6 %. Gear does not
pay at fast either once trtol is 10, so trap stays for every corner.

## With clkbuf's delay trim, lane_rx's flop loads, the deserialisers' word-clock flop and div4's reset synchroniser

The lane grew by 164 devices in clkbuf (the delay trim: six stages a path with their switched
units and the code buffers), 20 in lane_rx (the logic's input-flop loads, the slicers' q_b
dummies), 8 in the deserialisers (the word-clock sampling flop's own clock) and 32 in div4 (its
reset synchroniser). In `.ci/run` on a clean clone of commit d32fb48 (the lane bench at the
three corners beside the other benches; lane transient alone, netlist expansion included):

| corner | CPU s | CPU s a bit | Newton iterations | time points |
|---|---|---|---|---|
| typical | 593 | 2.06 | 54713 | 12658 |
| slow | 567 | 1.97 | 49622 | 12419 |
| fast | 654 | 2.27 | 65871 | 14251 |

Against the first lane's clean-clone runs that is 18 to 27 % more at typical and slow; at fast the
iterations fell (65871 against 97764 in the work-tree run; the trained codes differ), and the
figure is under the first lane's 2.36..2.51. A second clean-clone run (the next commit, docs only)
gave 2.43 / 2.16 / 2.71 CPU s a bit with the same iterations: the spread is the machine's. The aim
of 2 is now missed at typical and fast (signoff/pending, sim_time); nothing further was tried in
this round.

## The four-corner budget: where the CPU goes now, the aggressor's bench source, the word clock's load

With the lane at four corners (slow_cold added), its transient costs 13 to 16 CPU minutes a run
under signoff. This round measured where that goes, replaced the aggressor's transistors by a
bench source, and loaded the word clock with the logic's pin; the target of about 8 CPU minutes
a run is not reached (the end of the full-run section has what is left). Runs of this round
(design-time, long route, the route presets cs 12 gm 6 rl 4, trims at mid code, clkbuf's reset
delay code; the sampling margin from the slicer's sampling offset in
tests/cases/model_params_CORNER.json, the block benches that made the logic bench's parameter
files), each beside other simulations on the 8 cores (four to twelve of them, fewer in the last
runs):

- "8-word": `python -m gapcap.lane --corner typical --words 8` (64 bits sent, 40 compared, 48 ns),
  the module changed one step at a time; the runs before a change ran the code of commit fc19ff7;
- "full": `python -m gapcap.lane --corner C --params tests/cases/model_params_C.json` (288 bits
  sent, 264 compared, 160 ns), typical and fast, before (commit fc19ff7) and after this round.
- No run of this round was made under signoff, and none at slow or slow_cold.

### Where it goes (full runs before this round)

ngspice's own timers (`rusage all`) count wall seconds of a process that got 65 to 68 % of a core
here, so they give shares, not CPU; the CPU column is the process's user and system time.

| corner | CPU s | expansion and parsing | operating point | transient | of the transient: device load / factor / solve / step control | Newton iterations (op + transient) | time points (rejected) |
|---|---|---|---|---|---|---|---|
| typical | 853 | 12 % (153 of 1250 s) | 5 % (3779 iterations) | 85 % | 76 % / 9 % / 2 % / 3 % | 3779 + 54433 | 12764 (21) |
| fast | 1002 | 14 % (218 of 1531 s) | 2 % (1037) | 86 % | 76 % / 9 % / 2 % / 3 % | 1037 + 64037 | 14014 (355) |

- Devices: 1576 kit MOSFETs. lane_tx 348 (ser8to4 120, mux4to1 112, predrv 16, capdrv 100);
  lane_rx 710 (rxterm 18, the two extracted slicers 336, the two deserialisers 336, the logic's
  input loads and the q_b dummies 20); clk_tx 116; clk_rx 244 (rxterm 18, clkrx 12, clkbuf 120,
  div4 94); the aggressor pair's predrv, capdrv and rxterm 134; the twelve pads 24. Every one of
  them has a terminal that moves each bit or clock period, so bypass spares few of them; device
  evaluation is three quarters of the transient.
- Time points: the largest step is 20 ps, so 8000 of typical's 12764 points are the floor that
  tmax alone sets over 160 ns; the other 4764 are ngspice's restarts after breakpoints (after each
  ramp corner of a bench source the step starts again at a tenth of the distance to the next
  one): ck1g and its complement with the data and ck250 edges that fall on them, ck_q 250 ps later,
  and the aggressor's PWL 100 ps after ck1g, six 30-ps ramps a nanosecond. With every source's
  breakpoints gone (the experiment below) an 8-word run took 2424 points for 48 ns: the tmax floor.
- Expansion: about 2 minutes of every run at these loads, whatever the settings (the kit's 48
  binned models an instance).

### One change at a time (8-word runs, typical)

| run | errors / bits | eye_mv | eye_ui | sample_margin_ui | sampling instant e / o (UI) | energy_pj | Newton iterations (op + transient) | time points (rejected) |
|---|---|---|---|---|---|---|---|---|
| before (fc19ff7) | 0 / 40 | 304.41 | 0.98983 | 0.4056 | 0.5800 / 0.5819 | 2.2277 | 3779 + 16293 | 3856 (13) |
| + the logic's clk250 pin on ck250r (10 fF) | 0 / 40 | 304.07 | 0.98923 | 0.4054 | 0.5799 / 0.5816 | 2.2279 | 3779 + 16318 | 3868 (16) |
| + the aggressor's bench source, first cut (one Gm and one load unit, a 40-ps lead: see below) | 0 / 40 | 302.31 | 0.98744 | 0.4123 | 0.5703 / 0.5737 | 2.2235 | 2465 + 15111 (-7.3 %) | 3541 (9) (-8.2 %) |
| + the aggressor's bench source as adopted (every unit, 40-ps lead) | 0 / 40 | 303.23 | 0.98705 | 0.4121 | 0.5703 / 0.5734 | 2.2236 | 3321 + 15143 (-7.1 %) | 3542 (11) (-8.1 %) |
| the same first cut with tmax 25 ps (not adopted) | 0 / 40 | 300.51 | 0.98718 | 0.4106 | 0.5714 / 0.5754 | 2.2278 | 2465 + 13840 (-8.4 %) | 3153 (8) (-11 %) |
| before, the aggressor's transistors taken out and its neighbour left quiet (a bound, not a bench) | 0 / 40 | 312.47 | 0.99797 | 0.4175 | 0.5759 / 0.5788 | 2.2222 | 4298 + 15846 (-2.7 %) | 3765 (6) |
| before, every bench source a B source (not adopted) | 0 / 40 | 303.88 | 0.99026 | 0.4067 | 0.5798 / 0.5815 | 2.3679 | 3779 + 11532 (-29 %) | 2424 (6) (-37 %) |

The CPU of these runs (364, 352, 263, 259, 248, 339 and 294 s) moved with the machine's load as much
as with the change; the iterations and time points are the measure.

#### The logic's clk250 pin on the word clock

spice/lane.spice left ck250r (div4's ck250, the deserialisers' word clock) without the logic's
clk250 pin, which div4's header counts in its output stage's load (20 fF of wire, two
deserialiser pins, 10 fF for the logic's input) and which its block benches (benches/div4_tb.sp,
benches/deser1to4_tb.sp) carry. The lane now has `cl_clk250 ck250r vss 10f`: a stand-in for the
logic's 8:16 stage's clock input and its wire, the figure those benches assume (the logic's own
clock tree after synthesis is not built). Only ck250r carries it: the logic takes one phase, and
ck250_b goes to the deserialisers alone. What moved (8-word runs above): vdd_ck's energy +1.3 %
(0.3230 to 0.3271 pJ/bit, 1/16 of it in energy_pj: +0.0003), the received words' settled phase
+0.0004 UI, every other figure within 0.1 % or 0.0006 UI, the same iterations. The full runs
below carry it.

#### The aggressor's bench source

The specification has the line coupled to "a neighbouring pair driven by bench sources"; the
lane drove it with a copy of the IP's own predriver, capacitive driver and receiver load, 134 kit
transistors (8.5 % of the lane's) switching on every aggressor edge, with its own breakpoints
100 ps after ck1g's. It is now a bench source with the driver's source impedance and edges,
gapcap/aggressor.py, on the same pads and channel ports (the pair's core ends are now lane ports,
like the quiet neighbour's); the pad bench drives its neighbour with the same source:

- per side, a B source `pwl(time)` of the PRBS9 bits (no breakpoints) behind R_on = 1.8 kOhm / cs
  (the segment inverters' on-resistance), cs kit MIM units to the line, 15 - cs units from the
  line to vss, gm kit xhigh_po units of capdrv's Gm conductance from the plate waveform, 10 fF of
  wire; at the far end rl units of the receiver load's R_up and R_dn in kit xhigh_po, and 15 fF;
- the plates cross 50 % at the bits' source edges + t_tx_clk_s (the driver's launch delay that the
  model uses for the aggressor), with ramps of 0.8 times the driver's plate 10-90 % rise and fall
  (t_bot_rise_s, t_bot_fall_s), all from the block benches of the corner (bench.run_lane and the
  pad bench read them from the run's ModelParams; a design-time run takes them from --params, or
  the typical figures in aggressor.TYPICAL); the B source leads by 40 ps, about the delay that
  R_on and the plates' load add at typical.

Its crosstalk against the transistor aggressor's, measured on the channel (`gapcap.xtalk`: the
long route twice side by side in one deck, a quiet victim each (driver idle, pads, channel, pads,
receiver load), one neighbour the transistor aggressor, the other the bench source, the same
PRBS9, 120 bits; each victim's differential at its receiver over 8..63 ns; the timing from
tests/cases/model_params_CORNER.json). First the ramp, on a first cut of the source that had one
Gm and one load unit whatever the codes (the kit's resistor ignores a multiplier: failure note
"Aggressor bench source: the kit's xhigh_po resistor ignored its multiplier") and a fixed 40-ps
lead; the edges' part of the crosstalk, which the ramp sets, is the same in it:

| typical, first cut | crosstalk peak-to-peak (mV) | crosstalk rms (mV) | aggressor's own far-end peak-to-peak (mV) | its near-end crossing (ns) |
|---|---|---|---|---|
| transistor aggressor (before) | 28.50 | 6.262 | 422.4 | 9.1761 |
| bench source, ramp 0-100 % = 1.25 x the plate's 10-90 % (a linear ramp of the same 10-90 %), no lead | 21.70 (-24 %) | 5.976 (-4.6 %) | 433.0 | 9.2297 |
| the same, ramp = 1.0 x, no lead | 26.57 (-6.8 %) | 6.283 (+0.3 %) | 498.9 | 9.2197 |
| the same, ramp = 0.8 x, no lead | 30.83 (+8.2 %) | 6.522 (+4.2 %) | 547.2 | 9.2172 |
| ramp = 1.0 x, 40 ps lead | 26.83 | 6.258 | 499.0 | 9.1799 |

A linear ramp with the driver's 10-90 % time gives less crosstalk than the driver's own edge,
whose middle is steeper; 0.8 times is the first ramp tried that gives no less, and is kept. The
adopted source (all units, the 40-ps lead), each corner its own run of
`python -m gapcap.xtalk --corner C --params tests/cases/model_params_C.json`:

| corner | neighbour | crosstalk peak-to-peak (mV) | crosstalk rms (mV) | largest difference of the two victims (mV) | aggressor's far-end peak-to-peak (mV) | near-end crossing (ns) |
|---|---|---|---|---|---|---|
| typical | transistor aggressor | 28.87 | 6.376 | | 421.9 | 9.1758 |
| typical | bench source | 30.24 (+4.8 %) | 6.725 (+5.5 %) | 7.95 | 536.8 | 9.1648 |
| fast | transistor aggressor | 36.90 | 6.676 | | 601.1 | 9.1301 |
| fast | bench source | 36.83 (-0.2 %) | 6.862 (+2.8 %) | 11.96 | 638.2 | 9.1076 |
| slow | transistor aggressor | 20.68 | 6.405 | | 375.5 | 9.2513 |
| slow | bench source | 25.25 (+22 %) | 6.657 (+3.9 %) | 4.85 | 485.4 | 9.2550 |

The bench source's line crosses 11 ps (typical) and 22.5 ps (fast) before the transistor
aggressor's, 3.8 ps after it at slow (slow_cold was not measured). A lead that follows the corner (0.2 times the plate rise: 28 ps at typical, 21 ps at
fast) was tried: its full runs gave eye_mv 299.41 (-0.76 %) at typical and 255.58 (-3.3 %) at
fast, further from the before runs than the fixed lead's (below), so the fixed 40 ps is kept;
the aligned crossing is not what sets the eye. The transistor copy's own figures move by up to
2 % from one such deck to the next (28.45 to 28.87 mV at typical): the numerical noise of the
measurement. The bench source's aggressor swings more at its far end than the transistor one
(its plates have the faster ramp), and the two victims' waveforms differ by up to 12 mV: the
crosstalk is not the same waveform; its size is kept no smaller (peak-to-peak -0.2 % at fast,
inside that noise, and more everywhere else).

Cost (8-word runs at typical): 7.1 % fewer transient iterations and 8.1 % fewer time points as
adopted (7.3 and 8.2 % for the first cut); eye_mv -0.39 %, eye_ui -0.0028, energy -0.2 %, the
sampling margin +0.0065 UI with both instants 0.008 to 0.010 UI earlier after the eye's left edge
(40 compared bits; the full runs below give the figures over 264).

#### Tried and not adopted

- Every bench source as a B source (no breakpoints): the largest cut seen (-29 % iterations, -37 %
  time points), the eye and sampling instants within 0.2 % / 0.001 UI, but the clock pins rang
  and their energy read 3.2 times too high (failure note "Lane bench: bench clocks as B sources
  rang on their pins"); the IP's inputs keep their V sources.
- tmax 25 ps (on the first cut of the bench source): -8.4 % iterations and -11 % time points, but
  eye_mv -0.6 %, three times the change that numerical placement alone gave elsewhere in the
  8-word table (0.1 to 0.2 %): a loss of accuracy, not a free cut; the next setting to weigh
  against the figures' tolerance.
- A cheaper operating point: `.options gminsteps=10` (spice3 gmin stepping first) failed, then
  source stepping failed, before the same dynamic and true gmin stepping as before (stopped: more
  work); `noopiter` (no first direct attempt) saved only that attempt's 100 iterations (an
  operating-point-only deck of the same lane: 3678 against the 3779 of the run before). `uic` was
  not used: without the operating point the lines would start away from their DC level and settle
  with RL x Cwire, about 30 ns, inside the compared bits. The operating point itself lands with
  complementary pairs at one level (failure note "Lane and pad benches: the operating point puts
  complementary pairs at one level"), which a nodeset on those pairs might also make cheaper (not
  tried).
- Fewer start-up words: read again with skip_words 2 (272 compared bits), the before run at
  typical gives the same eye (301.69 mV, 0.98828 UI), the sampling margin -0.001 UI and energy
  -0.2 %: word 2 has settled. 35 words with 2 skipped would compare the same 264 bits with 4 ns
  (2.5 %) less to simulate, but the model's eye over that window moves by -0.04 / -0.8 / -0.1 %
  at typical / slow / fast (its noise-free eye at the trained codes of the README's runs, the
  logic bench's parameter files), and by -2.9 % on the short route at slow: the lane keeps 36 words
  and 3 skipped, as the model and the pad bench do.
- A shorter drain: the slow corner already compares 263 of 264 bits at 12 ns; not shortened.
- Save lists: the deck already saves only what the analysis reads.

### Full runs, before and after (typical and fast)

`python -m gapcap.lane --corner C --params tests/cases/model_params_C.json`, the code of commit
fc19ff7 (before) and of this round (after: the clk250 pin load and the adopted aggressor source);
the two corners side by side each time, the before pair beside more other simulations than the
after pair (its CPU is not comparable with the after pair's).

| corner | run | errors / bits | eye_mv | eye_ui | sample_margin_ui | sampling instant e / o (UI) | energy_pj | Newton iterations (op + transient) | time points (rejected) | CPU s (s a bit sent) |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | before | 0 / 264 | 301.69 | 0.98828 | 0.4046 | 0.5744 / 0.5770 | 2.2109 | 3779 + 54433 | 12764 (21) | 853 (2.96) |
| typical | after | 0 / 264 | 301.18 (-0.17 %) | 0.98669 (-0.0016) | 0.4105 (+0.0059) | 0.5708 / 0.5734 (-0.0036 / -0.0036) | 2.2116 (+0.03 %) | 3321 + 51240 (-6.3 % in all; transient -5.9 %) | 11862 (34) (-7.1 %) | 732 (2.54) |
| fast | before | 0 / 264 | 264.41 | 0.98855 | 0.3406 | 0.3444 / 0.3460 | 2.3747 | 1037 + 64037 | 14014 (355) | 1002 (3.48) |
| fast | after | 0 / 264 | 256.70 (-2.92 %) | 0.98428 (-0.0043) | 0.3404 (-0.0002) | 0.3433 / 0.3445 (-0.0011 / -0.0015) | 2.3793 (+0.20 %) | 2996 + 59889 (-3.4 % in all; transient -6.5 %) | 12917 (343) (-7.8 %) | 779 (2.70) |

The energy's split moves by at most 0.3 % a supply but vdd_ck and the 4:1 stage's clock pins
(after, typical / fast: vdd_tx 0.6631 / 0.6738, vdd_rx 0.6368 / 0.7019, vdd_cb 0.7507 / 0.8316,
vdd_ck 0.3359 / 0.4342, vdd_cl 1.1924 / 1.1987, clock pins 0.0636 / 0.0678 pJ/bit; before 0.6630 /
0.6733, 0.6366 / 0.7016, 0.7529 / 0.8305, 0.3291 / 0.4299, 1.1925 / 1.1986, 0.0615 / 0.0654):
vdd_ck +2.1 / +1.0 % (the clk250 pin's charge, 1/16 of it counted) and the clock pins +3.4 / +3.7 %
(0.002 pJ/bit). What moves beyond 1 % or 0.005 UI, and why:

- the sampling margin at typical, +0.0059 UI, with both instants 0.0036 UI earlier after the eye's
  left edge: the eye's crossings moved by about 2 ps under the bench source's crosstalk (5 %
  stronger at typical, and a different waveform: up to 8 mV from the transistor aggressor's at the
  victim); the clock's crossings did not move (the clock lane is the same);
- the eye height at fast, -2.9 % (264.41 to 256.70 mV), and its width -0.0043 UI: the inner eye
  takes the worst case, and at fast the bench source's crosstalk differs from the transistor
  aggressor's by up to 12 mV at the victim with the same peak-to-peak and 2.8 % more rms. The
  eye is smaller, not larger: the bench stays on the side of more crosstalk. (The before runs'
  operating point also differs: both start with the lines off their DC level, see the failure
  note on the operating point, by different amounts at typical.)

Cost: 5.9 % (typical) and 6.5 % (fast) fewer transient Newton iterations, 7.1 % and 7.8 % fewer
time points, and 134 fewer kit MOSFETs (8.5 %) to expand and to evaluate at each iteration; the
operating point took 3321 iterations at typical (3779 before) and 2996 at fast (1037 before: the
fast corner's search now passes through more gmin steps). The CPU of the after pair (732 and
779 s, close to a whole core each) is 14 % and 22 % below the before pair's (853 and 1002 s, at
65 to 68 % of a core beside more simulations): not comparable. From the transient iterations and
the device count alone the transient's cost falls by about 14 % (0.94 x 0.915). At the CI run's
2.7 to 3.3 CPU s a bit that is about 2.3 to 2.8 s a bit, 11 to 13.5 CPU minutes a run: the aim of
about 8 is not reached with these changes, and no run under signoff was made with them. What is
left, in the order of its size: device evaluation of the lane's 1442 transistors (three quarters
of the transient); tmax's floor of time points (two thirds of them; 25 ps takes 11 % of the
points off and moves the eye by 0.6 %); the bench clocks' breakpoint restarts (a third of the
time points; as B sources they ring); the expansion of the kit's binned models (about 12 %); the
operating point (3 to 5 %).

### The pad bench's transient

The pad bench's neighbour is the same bench source (its timing from the run's parameters, as the
lane's). One transient at the short route's codes of the README's runs (cs 9, gm 4, rl 3), the
timing of `timing_from_model` from tests/cases/model_params_C.json, without the block benches and
the training (a design-time script calling `pad_bench.run_transient` and `model.model_eye`; the
code of fc19ff7 before):

| corner | run | eye_mv | eye_ui | model_eye_mv | model_error_pct | Newton iterations | time points (rejected) | CPU s |
|---|---|---|---|---|---|---|---|---|
| typical | before | 425.90 | 0.93186 | 413.26 | 2.97 | 43868 | 12266 (24) | 242 |
| typical | after | 426.18 (+0.06 %) | 0.93237 (+0.0005) | 413.26 | 3.03 | 39064 (-11 %) | 11048 (33) (-9.9 %) | 145 |
| fast | before | 426.64 | 0.98674 | 392.96 | 7.89 | 45546 | 11760 (124) | 255 |
| fast | after | 396.71 (-7.0 %) | 0.97349 (-0.0133) | 392.96 | 0.95 | 39562 (-13 %) | 10469 (77) (-11 %) | 147 |

At typical every figure is within 0.1 % or 0.0005 UI, with 11 % fewer Newton iterations and 10 %
fewer time points (and 134 fewer transistors of its 620). At fast the before run is not a good
reference: its operating point put both predrivers at 0.73 / 1.09 V and both lines at 1.42 to
1.45 V (failure note "Lane and pad benches: the operating point puts complementary pairs at one
level"), and its eye, 426.6 mV, is 7 % above the 398.2 mV of the README's clean-clone CI run at
that corner with the same design; the after run's operating point sits at the rails, and its
396.7 mV is within 0.4 % of the CI run's (model 392.9 mV there, 1.3 %; here 0.95 %). The CPU
figures (242 / 255 s before beside more simulations, 145 / 147 s after) are not comparable; from
the iterations and the devices the pad transient's cost falls by about 30 % (0.88 x 0.78), about
4 CPU minutes a corner at the CI run's 6: the aim of about 3 is not reached either. The rest of
it is the two extracted slicers (336 of the 486 transistors left), which are the pad's specified
load.

## The kit's binned cards, the clock pins' energy, and what else was tried (CI's-budget round)

The clean-clone CI run of b5fb42a spent about 585 CPU s on the lane's transient at typical (62.6
s of it subcircuit expansion and 22 s parsing) and about 4 CPU minutes on each pad transient; the
aims were about 350 CPU s for the lane at typical, 400 at its slowest corner and 2 CPU minutes for
the pad. One change cut the cost and is kept (the kit's binned cards); it leaves every figure and
every ngspice count as it was. The lane stays far above the aim: what was tried beside it is
below, with why it was not kept.

Runs of this round (design-time, each beside four to eleven other simulations on the 8 cores, so
CPU figures compare only within a run; the runs "before" ran the code of commit b81950b exported
unchanged into a build folder):

- "full": `python -m gapcap.lane --corner C --params P` (288 bits sent, 264 compared, 160 ns),
  long route, presets cs 12 gm 6 rl 4, trims at mid code, clkbuf's reset delay code, extracted
  slicer; at typical P is tests/cases/model_params_typical.json, at slow_cold a file written for
  this round by `python -m gapcap.blocks --corner slow_cold` at b81950b (not committed; the
  repository holds no slow_cold parameters file);
- "8-word": `python -m gapcap.lane --corner typical --words 8 --params
  tests/cases/model_params_typical.json` (64 bits sent, 40 compared, 48 ns), one setting changed
  at a time by a wrapper that sets the module's constant before `main()`;
- "pad": one pad transient at typical at the short route's codes cs 9 gm 4 rl 3 with the timing of
  `timing_from_model` from tests/cases/model_params_typical.json (a design-time script calling
  `pad_bench.run_transient` and `model.model_eye`, as in the pad section above).
- No run of this round was made under signoff, and none at slow or fast.

### Where the lane's run goes (full run before, typical)

ngspice's own timers count wall seconds (the process had 81 % of a core: 619 CPU s in 764 s):
subcircuit and parameter expansion 88.2 s and parsing 25.8 s (15 % of the run between them), the
operating point 3321 Newton iterations (an operating-point-only copy of the deck took 32 s of
analysis for them), the transient 642 s: device load 489 s, factor 59 s, solve 16 s; 51058
iterations and 11821 time points (15 rejected). At slow_cold: 741 s of wall for 612 CPU s,
expansion 76.7 s and parsing 15.8 s (12.5 %), 1480 + 49241 iterations, 11612 time points.

### Kept: the kit's MOSFET file cut to the cards the deck can select (gapcap.kitmodels)

The kit defines each MOSFET as a subcircuit holding 48 binned `.model` cards (8 length bins by 6
width bins), and ngspice copies and evaluates every card in every instance before each instance
selects one by its l and w: that is the expansion time. The lane and pad decks now include, in
place of the kit's models_fet.spice (2.0 MB), a copy (0.12 MB) that keeps its text but for the 19
device subcircuits no instance uses and, of the three used (nfet_01v8, pfet_01v8, pfet_01v8_hvt),
the binned cards that no instance's l and w can select: 16 of their 144 cards stay. Sizes are
read from the deck's own texts (a number, or a parameter taken at every value the texts give it:
a superset); a size that can't be read keeps the device's every card; a card on a bin's edge
keeps both neighbours. The cards kept are the kit's, unchanged, so each instance selects the card
it selected before, and a card cut by mistake would stop ngspice ("could not find a valid
modelname", tested), never move a result. bench.run_lane and pad_bench.run_transient call it on
signoff's header and netlist as on the design-time ones.

| run | errors / bits | eye_mv | eye_ui | sample_margin_ui | instants e / o (UI) | energy_pj | iterations (op + transient) | time points (rejected) | expansion + parsing (ngspice, wall s) | wall s | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| full, typical, before | 0 / 264 | 299.382 | 0.986049 | 0.410148 | 0.570497 / 0.57309 | 2.21197 (2.20021 read as below) | 3321 + 51058 | 11821 (15) | 88.2 + 25.8 | 764 | 619 |
| full, typical, after | 0 / 264 | 299.382 | 0.986049 | 0.410148 | 0.570497 / 0.57309 | 2.20021 | 3321 + 51058 | 11821 (15) | 10.6 + 5.7 | 661 | 586 |
| full, slow_cold, before | 0 / 264 | 302.509 | 0.97009 | 0.306417 | 0.335344 / 0.330298 | 1.96830 (1.95749 read as below) | 1480 + 49241 | 11612 (27) | 76.7 + 15.8 | 741 | 612 |
| full, slow_cold, after | 0 / 264 | 302.509 | 0.97009 | 0.306417 | 0.335344 / 0.330298 | 1.95749 | 1480 + 49241 | 11612 (27) | 9.5 + 4.0 | 632 | 548 |

(the typical and the slow_cold runs side by side each time: the before pair, then the after pair.)
Every figure and every count is the same to the printed digit; only the energy differs, by the
clock pins' count below, which the "read as below" column applies to the before runs' waveform
files. Expansion and parsing fell from 15 % to 2.5 % of the typical run and from 12.5 % to 2.1 %
of the slow_cold one; the CPU of the pairs (619 to 586 s, 612 to 548 s) moved with the machine's
load as well (the before pair got 81 to 83 % of a core, the after pair 87 to 89 %). From the
timers' shares the lane's transient costs about 10 to 12 % less; applied to the CI run's 585 CPU s at
typical (62.6 s expansion, 22 s parsing) that is about 510 CPU s, still far above the aim of 350.
The pad transient (same before and after: eye_mv 425.312, eye_ui 0.932158, 264 bits, model eye
413.293 mV, model_error_pct 2.826, 47 + 39265 iterations, 11105 time points (110)) went from
7.0 + 1.7 s to 1.4 + 0.7 s of expansion and parsing, 170 to 159 s of wall and 148 to 130 CPU s:
the pad's expansion was small already (486 transistors, flat), so its cut is about 5 %, and its
aim of 2 CPU minutes is not reached by it either (130 CPU s here; 4 CPU minutes a corner in the CI
run). Under signoff, `signoff sim signoff/gapcap.toml pad --corner typical --samples 0` (its own
block benches and training, trained codes cs 9 gm 4 rl 3) ran its deck on signoff's header
through the cut copy (two device subcircuits kept, 15 cards of their 96) and gave eye_mv 425.06,
model_error_pct 2.77, the CI run of b5fb42a's 425.1 mV and 2.8 % (README); its transient took
0.9 + 0.5 s of expansion and parsing and 218 CPU s beside two lane runs and the other users'
simulations (load average about 10 on the 8 cores). No lane run under signoff was made.

### The clock pins' drive energy: a count that moved with the step (definition changed)

energy_clk_pins_pj read 0.0640 pJ/bit in the 8-word run at the 20-ps largest step and 0.0594 at a
10-ps one (the positive part summed sample by sample on that run's files): the stiff 50-ohm pins
ring in sign on the clock's levels under trapezoidal integration, and the positive part of the
current counted every positive half (failure note "Lane bench: the clock pins' drive energy moved
with the time step"). gapcap.energy.drive_energy_j now counts the signed charge over the intervals
in which a pull-up would drive the pin, from the pin's own crossings: 0.05226 and 0.05225 pJ/bit at
the two steps, and 52 fJ a bit against the 53 that mux4to1's header gives from its block bench
(charge over one rising edge). In the full runs: energy_clk_pins_pj 0.06396 to 0.05232 at typical
and 0.05658 to 0.04591 at slow_cold, energy_clk_q_pins_pj 0.03024 to 0.02827 and 0.02573 to
0.02356, energy_pj -0.0118 and -0.0108 pJ/bit (-0.53 % and -0.55 %); the supplies' own energies do
not change.

### Tried and not kept

Smooth-edged bench clocks (8-word runs). Each bench clock as a B source vdd/2 (1 + tanh(a
sin(2 pi (t - delay) / period))) behind its 50 ohm, a set for the ramps' 24-ps 10-90 % time, no
corners and so no breakpoints (the earlier trial with piecewise-linear B sources rang: failure note
"Lane bench: bench clocks as B sources rang on their pins"):

| run | eye_mv | eye_ui | sample_margin_ui | instants e / o (UI) | energy_clk_pins_pj (positive part / pull-up count) | iterations (transient) | time points (rejected) |
|---|---|---|---|---|---|---|---|
| pulse sources, tmax 20 ps (the bench) | 302.354 | 0.98605 | 0.41182 | 0.57019 / 0.57318 | 0.0640 / 0.05226 | 15142 | 3550 (7) |
| pulse sources, tmax 10 ps | 301.605 | 0.98824 | 0.41099 | 0.57399 / 0.57706 | 0.0594 / 0.05225 | 22641 | 5948 (0) |
| smooth clocks, tmax 20 ps | 301.683 | 0.98265 | 0.41090 | 0.56683 / 0.57051 | 0.1255 / 0.05194 | 11664 (-23 %) | 2467 (0) (-31 %) |
| smooth clocks, tmax 10 ps | 301.787 | 0.98787 | 0.41060 | 0.57429 / 0.57702 | 0.0566 / 0.05226 | 19398 | 4860 (0) |

Against the bench every figure of the smooth run at 20 ps is within 0.3 % or 0.0034 UI (the
clock pins with the pull-up count; the positive part read them twice as high, the ringing of the
failure note above), for 23 % fewer iterations; but its time points are the largest step's floor alone (1.5 points on the 30 ps
around each ck1g edge, against 3.5 with the pulse's breakpoints), and halving the step moves its
sampling instants by +0.0075 / +0.0065 UI, about twice the pulse bench's +0.0038 / +0.0039. At 10 ps the two sources agree
(instants within 0.0003 UI): the edge's shape does not matter, its resolution does. At the same
accuracy the smooth clocks need about the pulse's points, so the cut is a coarser simulation, not
a cheaper one: not kept.

- trtol 20 (8-word run): transient iterations 14819 (-2.1 %), time points 3459 (-2.6 %); eye_mv
  301.929 (-0.14 %), eye_ui +0.0014, margin +0.0026 UI, instants -0.0002 UI. A 2 % cut for a
  truncation-error bound twice as loose, on a bench whose 20-ps step already leaves 0.004 UI of
  step error in the instants (the table above): not kept.
- abstol 1e-9, vntol 1e-4 (8-word run): transient iterations -4.1 %, time points +0.8 %, the
  operating point 3569 iterations (+7 %), but the sampling instants +0.0079 / +0.0065 UI and the
  margin -0.0059 UI: beyond the 0.005 UI the round keeps to; not kept.
- Fewer start-up words (35 sent, 2 skipped: the same 264 compared bits, 4 ns or 2.5 % less to
  simulate). The before run at typical read again that way gives eye_mv 297.82 (-0.52 %), the same
  eye_ui, margin and instants, energy +0.16 %; but the model's eye over that window, at the same
  codes, moves from 249.455 to 236.454 mV at slow_cold (-5.2 %; typical 0.0 %, slow -0.49 %, fast
  0.0 % with its width -0.0022 UI; `gapcap.model.model_eye` on the parameter files above): word 2
  holds the model's worst pattern at slow_cold. Not kept.
- A cheaper operating point (operating-point-only copies of the 8-word deck, the pruned header):
  the deck's own takes 3321 iterations by dynamic gmin stepping after the first direct attempt
  fails, landing with the 4:1 stage's ser and ser_b both at 0.3 uV, the predriver's pd_p and pd_n
  both at 0.108 V and the data line at 1.18 V on both sides (failure note "Lane and pad benches: the
  operating point puts complementary pairs at one level"); `itl1=1000` spent its 1000 direct
  iterations and then the same gmin stepping (4221 in all, the same point); ngspice's transient
  operating point (`optran 1 0 0 20p 5n 0`, and `50p 20n`) had not finished after 3.5 minutes of
  wall, against 40 s for the whole deck with gmin stepping: stopped. The cause of the symmetric
  point is mux4to1's last latches: in the operating point's clock phase (ck1g low) el_x / elc_x
  and om_x / ocm_x are dynamic nodes with both clocked devices off, and gmin stepping settles each
  pair at one level, so el and el_b, then ser and ser_b, come out equal. A `.nodeset` of the two
  pairs at opposite rails took 697 iterations but ended by true gmin stepping at another symmetric
  point (ser and ser_b 0.90 V, the line 1.39 V both sides); an `.ic` of them (held for the
  operating point only, released at t = 0) gave 1884 iterations (-43 %) and a physical start: ser
  1.8 V and ser_b 0 V, the predriver at the rails, the line 1.182 / 1.019 V (the clock lane's
  line holds the mirror image, 1.0188 / 1.1825 V, behind its static quadrature input).

  Full runs with that `.ic` (the kit's cards cut as above, side by side):

  | corner | run | eye_mv | eye_ui | sample_margin_ui | instants e / o (UI) | energy_pj | iterations (op + transient) | time points (rejected) |
  |---|---|---|---|---|---|---|---|---|
  | typical | without (the bench) | 299.382 | 0.986049 | 0.410148 | 0.570497 / 0.57309 | 2.20021 | 3321 + 51058 | 11821 (15) |
  | typical | with the `.ic` | 297.645 (-0.58 %) | 0.98275 (-0.0033) | 0.409066 (-0.0011) | 0.569293 / 0.571846 | 2.2005 (+0.01 %) | 1884 + 51057 (-2.6 % in all) | 11828 (17) |
  | slow_cold | without (the bench) | 302.509 | 0.97009 | 0.306417 | 0.335344 / 0.330298 | 1.95749 | 1480 + 49241 | 11612 (27) |
  | slow_cold | with the `.ic` | 303.719 (+0.40 %) | 0.969921 (-0.0002) | 0.324509 (+0.0181) | 0.331567 / 0.342984 (-0.0038 / +0.0127) | 1.96369 (+0.32 %) | 1401 + 49249 (-0.1 %) | 11623 (42) |

  Not kept: the cut is 2.6 % at typical and nothing at slow_cold, and at slow_cold the start state
  moves the sampling margin by 0.018 UI and the odd slicer's instant by 0.013 UI. That is a finding
  about the bench more than about the operating point: at slow_cold the compared bits (from word 3)
  still carry the start-up, and which start it is decides the margin to 0.018 UI, where the
  round keeps figures to 0.005. Neither start is the link's steady state; a start nearer it (the
  line at its running mean, the latches as the first bits set them) or a longer settling before
  the compared words is what would make the slow_cold margin independent of it. Not done here.
