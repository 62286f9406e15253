# ci_cost, attempt 3: where the block-bench set's CPU goes

- Target: as attempts 1 and 2 (CI at most 30 min of wall time on 8 cores and 150 CPU-min, every
  row with its corners, samples and bits); this attempt the block-bench set alone, which runs
  inside every lane, model and pad bench at every corner and in the model-row fault's four
  reruns (about 15 times a CI run), without moving what it measures.
- Start: the clean-clone CI run of 1ac282c, 39.4 min and 226.2 CPU-min; the set about 4-5 CPU-min
  a run there.

## What was measured

The set as `python -m gapcap.blocks --corner C` runs it (the design-time header, the drawn
slicer's extraction, the long route), but with the slicer's decks one at a time (one core) and
`rusage all` at the end of every deck, by a throwaway script beside the run (not kept in the
project): each deck's CPU (ngspice's user + system time) and ngspice's counts. Design-time runs
on this machine beside other users' simulations (load 3 to 7 on 8 cores), one corner after the
other, on 34745a5's decks:

| deck | typical: CPU-s | iterations / time points | slow_cold: CPU-s | iterations / time points |
|---|---|---|---|---|
| model_tx | 24.2 | 4103 / 1050 | 17.3 | 3935 / 965 |
| model_gm | 1.2 | 481 (op, ac) | 1.4 | 520 |
| model_txmux | 7.4 | 1905 / 526 | 6.0 | 1863 / 523 |
| model_rx | 3.1 | 232 (op, ac) | 3.0 | 204 |
| model_clk | 159.0 | 17245 / 4076 (settled from 15 ns) | 177.2 | 20125 / 4820 (from 15 ns) |
| model_clkdly | 47.2 | 29221 / 7495 | 45.0 | 29384 / 7495 |
| slicer_timing | 4.3 | 4812 / 1370 | 4.4 | 4926 / 1370 |
| slicer_trim_data | 38.8 | 49291 / 13994 (206 decisions) | 125.8 | 163921 / 46556 (692 decisions) |
| slicer_noise | 1.1 | 32 (op, noise) | 1.2 | 38 |
| slicer_trim_idle (six codes) | 5.3 | 6821 / 1969 (29 decisions) | 8.9 | 9936 / 2840 (42) |
| slicer_trim_idle_whole | 37.0 | 48899 / 13994 (206) | 130.2 | 163729 / 46556 (692) |
| the set | 328.5 (5.5 min) | | 520.4 (8.7 min) | |

(model_tx's counts at typical from a rerun of the same composed deck, 18.7 CPU-s; the set's
run printed its analysis time alone.) What the counts say:

- Device evaluation (ngspice's matrix load) is 71 % of model_clk's analysis at typical (104.1
  of 146.9 s), 79 % of model_clkdly's, 71 % of the trim deck's, 73 % of model_tx's; factor and
  solve 19 % of model_clk's (19.3 + 8.1 s; 6040 equations) and 11 to 19 % of the others'. Netlist
  loading, expansion and parsing are 7.5 s of model_clk's run and about 15 s a set: the kit's
  cut cards (attempt 2) left little there.
- model_clk is half the set at typical: its path settles in the fewest windows its rule allows
  (9 to 15 and 15 to 21 ns agreeing) and its 17 code windows are the fewest whole periods that
  hold both edges (2 ns at typical, 3 at slow_cold, where the path is 1.14 ns); each of its
  17,000 to 20,000 Newton iterations costs about 8 ms on the 696-transistor netlist.
- At slow_cold the slicer's two whole trim tables are half the set (256 of 520 CPU-s): 692
  decisions a table against 206 at typical. 60 of the 64 codes there take three tries or four
  (the deck's tries_c figures): the first mostly because the prediction of the threshold after a
  0 misses by more than 2 DLT (1.5 mV), the second because q and od's zero disagree by more than DLT (q puts the threshold after a 1
  below od's and the one after a 0 above it), the third by q's walk (the deck's header: "where q
  disagrees with od ... q decides"). A search that got there sooner would test other levels and
  read other thresholds within q's bracket (up to DLT / 2 = 0.375 mV): not done here.
- The idle line's six codes missed their line at both corners (by 0.164 mV at typical and 0.759
  mV at slow_cold, against the 0.1-mV rule), so the whole idle table was measured after them at
  both: the six codes' 5-9 CPU-s buy nothing at these corners.
- model_clkdly's windows are all 3 ns: its code switches 954 ps before the crossing it reads,
  not the 400 ps its header said, at which 2-ns windows would hold both edges up to code 18 at
  typical (failure note "model_clkdly: the code switched 954 ps before the crossing it read, not
  t_lead"; tried below).

## What was changed, and taken back

The one change (taken back after the clean-clone CI run of e5297b0, below): model_clk's transient on KLU (`option klu` ahead of `tran`; the noise analysis before it
stays on Sparse, since ngspice 45 runs no `.noise` on KLU: the deck on KLU throughout lost
vn_a_uv with "Noise simulation is not (yet) supported with 'option KLU'"). The same equations:
the iterations and time points are those of the same deck within 1 %.

CPU on a shared machine moves with the load: early runs of the changed decks, set against the
set's runs before them, read -24 % for this change at typical and -27 % for KLU in the slicer's
trim deck at slow_cold, which back-to-back runs did not confirm (below). So the figures here are pairs of the same composed decks run one right
after the other (before, then after), and factor plus solve time beside them:

| deck, corner | CPU-s before -> after (back to back) | factor + solve s | iterations | time points |
|---|---|---|---|---|
| model_clk, typical | 136.1 -> 133.6, then 141.6 -> 130.7 (means 138.9 -> 132.2, -5 %) | 22.2 -> 15.3, 23.5 -> 15.3 | 17245 -> 17390 | 4076 -> 4082 |
| model_clk, slow_cold | 204.7 -> 187.7, then 186.8 -> 144.3 (means 195.8 -> 166.0, -15 %) | 39.0 -> 22.7, 33.4 -> 16.4 | 20125 -> 20318 | 4820 -> 4825 |

Every other deck is as it was, so the set's CPU falls by model_clk's: the factor and solve time
alone by about 7.5 s at typical and 17 s at slow_cold, the pairs' CPU by about 7 and 30 s, of a
set of 330 and 520 CPU-s (2 % and 3 to 6 %).

The whole-set runs say nothing finer than the load: with the final decks the set took 332.4
CPU-s at typical (328.5 before) and 414.3 at slow_cold (520.4 before), where its unchanged decks
moved as much (model_clkdly 47.2 -> 49.1 CPU-s at typical; the slow_cold trim table 125.8 ->
88.0 on the same iterations).

## The parameters' agreement

Every parameter the set writes (params.json: every table entry and scalar), the runs of the
final decks against the runs before, at typical and slow_cold (a throwaway comparison script
beside the runs). Tolerances: times 0.5 ps (but the fine-code delay tables, below), the slicer's
trim tables and hysteresis 0.05 mV, noise (v_noise_rms_v, v_noise_slicer_rms_v, t_rj_rms_s)
2 %, every other number (levels, capacitances, G, RL, energies) 0.5 %.

| field | typical (largest change) | slow_cold (largest change) | tolerance |
|---|---|---|---|
| cs_on_f, g_s, c_tx_f, e_tx_transition_j, t_tx_data_s, t_bot_rise_s / _fall_s (driver decks) | 0 | 0 | 0.5 %, 0.5 ps |
| rl_ohm, c_rx_f, c_pad_f, r_pad_ohm, c_clkrx_in_f, v_line_idle_v, v_noise_rms_v | 0 | 0 | 0.5 %, 2 % |
| t_cdly_e_s, t_cdly_o_s (model_clkdly) | 0 | 0 | 0.5 ps |
| v_line_data_v | +0.01 mV (0.0009 %) | 0 | 0.5 % |
| t_tx_clk_s | +0.01 ps | 0 | 0.5 ps |
| t_rxclk_rise_s / t_rxclk_fall_s | -0.28 / +0.18 ps | 0 / 0 | 0.5 ps |
| t_rj_rms_s | +0.007 % | 0 | 2 % |
| t_dly_e_s / t_dly_o_s | 1.38 ps (code 7) / 1.24 ps (code 8); rms 0.98 / 0.69 ps | 0 / 0.01 ps (code 4) | 3 ps (below) |
| trim_data_mv | 0.0015 mV (code 41; its common mode, v_line_data_v, moved 0.01 mV) | 0 | 0.05 mV |
| trim_idle_mv | 0 | 0 | 0.05 mV |
| hysteresis_mv | 0.00004 mV | 0 | 0.05 mV |
| t_sample_offset_s, t_clk_q_s | 0.0000003 ps, 0.0016 ps | 0 | 0.5 ps |
| c_in_slicer_f, v_noise_slicer_rms_v | 0.00007 %, 0.00004 % | 0 | 0.5 %, 2 % |

(0: the same to the digits params.json holds. The runs: the set before, as in the first table;
after, the same set with the final decks, design-time runs at typical and slow_cold.) Every
field is within its tolerance at both corners; at slow_cold the whole file is the same but one
entry by 0.01 ps. The idle table was measured whole in both runs at both corners (the six codes'
line missed by 0.164 and 0.759 mV, as before).

The fine-code tables (t_dly_e_s, t_dly_o_s) are compared at 3 ps, not 0.5: each code is read on
one cycle of the running line, and at typical that cycle's edge moves by a few ps with any
change of the integration's steps. The same deck on Sparse with trtol 7.0001 in place of
ngspice's 7 (a change of one part in 70,000) moved them by up to 2.68 / 2.19 ps (rms 1.95 / 0.83
ps) and settled a window later; the deck's own code 0 read again at the end of the run differs
from its start by 1.51 ps in the run before. KLU moved them by up to 1.38 / 1.24 ps (rms 0.98 /
0.69 ps) at typical and by 0.01 ps at slow_cold. A 0.5-ps rule on those tables would refuse
every change to the deck, that trtol included (failure note "model_clk: the fine-code tables
reproducible to a few ps at typical").

## Tried and not kept

All design-time runs of the composed decks of the set above, one change at a time:

- KLU in model_tx, model_txmux, model_clkdly and the slicer's timing and trim decks: the same
  iterations and figures (model_tx's e_tr within 0.38 %, the trim tables within 0.003 mV), but
  in back-to-back pairs no shorter factor and solve on these smaller matrices (model_clkdly at
  typical 6.05 and 6.10 s before, 6.16 and 7.02 s after, CPU 45.95 / 45.55 against 42.40 / 45.93
  s; the trim deck at slow_cold 22.2 -> 27.3 s, CPU 123.9 -> 128.7 s): not kept.
- bypass=1 in the clock decks: model_clkdly's tables moved by up to 1.9 ps (its bench source
  makes it reproducible to 0.01 ps otherwise, KLU included); model_clk with KLU and bypass took
  a settle window more (18907 iterations against 17390), for about 6 % less CPU an iteration
  (runs not made back to back).
- model_clkdly's windows from its delays: the first switch placed t_lead before a measured
  crossing and the windows sized from the delays read gave 2-ns windows up to code 18 at
  typical and 14 % fewer iterations (25094 against 29221), but read the rising edge up to 0.54 ps
  later at codes 5, 9, .., 29 (400 ps after the switch those codes have not settled).
- model_clkdly's lead-in of 10 ns in place of 20: 9 % fewer iterations; code 0 read 0.42 ps off
  its settled reading at slow_cold (tables within 0.50 ps there, 0.10 ps at typical).
- The trim deck's StrongARM difference read as one vector (19 `meas` a decision in place of 38):
  the same thresholds, 0.4 of its 3.5 s outside the analysis at typical: not worth a change.

## Taken back

In the clean-clone CI run of e5297b0 model_clk's transient on KLU failed its operating point at
fast ("timestep too small"), a corner this record had not run, and stopped the lane and model
benches there (the failure note "model_clk: KLU's operating point failed at fast"). The deck is
back on Sparse: this attempt leaves the block-bench set as it was, with its cost measured per deck
above.

## Why it fell short

The set costs what its device evaluations cost at the accuracy its figures need: model_clk's
settle and code windows are at the fewest their rules allow, its 20-ps step was set for the
path's accuracy (its header), and KLU reaches only the fifth of its analysis that is factor and
solve. What would take more: a trim search at slow_cold that reaches q's thresholds in fewer tries (692 decisions a table
there against typical's 206: at most about 2 x 85 CPU-s a set at slow_cold, but it would read
other thresholds within q's bracket, a change needing its own accuracy record); skipping the idle line's six codes
where they miss (5-9 CPU-s a set, but at a corner where the line holds the whole table costs 37
to 130 CPU-s more); and a lighter clock load in model_clk (the two extracted slicers), which the
bench's rule of real loads does not allow.
