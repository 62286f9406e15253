# The lane bench's simulation cost

The lane bench (`gapcap/lane.py`, one ngspice 45 transient of the whole lane in kit transistors,
one thread) was the project's slowest check: 3.8 to 5.5 CPU seconds a simulated bit. This note
gives each change made to its cost, measured one at a time, and what each did to the figures.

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

## With clkbuf's delay trim and the review repairs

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
