# flow: setup slack negative at the slow corner (ss, 1.60 V, 100 C)

- Symptom: the stock OpenROAD flow on gapcap_ctrl ends with setup violations at slow on clk125's
  8 ns paths; timing repair after the clock tree stops between -1.6 and -1.9 ns, and the routed
  result is -2.0 ns (the run under signoff; the figures and runs are in the note "The logic's
  OpenROAD flow", section Results). Hold, the crossings' bounds, clk250
  and the fast corner meet.
- Cause: combinational depth in the RTL. At ss, 1.60 V, 100 C a sky130hd gate takes 0.3 to 1.2 ns
  (maj3_1 0.84 ns, or4_4 1.16 ns, xor3_1 0.90 ns in the flow's own timing), and the worst paths
  run 15 to 20 gates in one clk125 cycle:
  - prbs7_chk: the 16 error bits, their popcount, the 16-bit error count's add, its saturation
    and the clear, all from hist_q/word_i to err_cnt_q in one cycle (u_chk.err_cnt_o[*]);
  - seq: magnitude compares that synthesis maps to ripple chains of maj3 (ones counts against
    half a trial, time-out counters against their registers) feeding the step's next-state logic
    and the time-out counter (u_seq.step_o, u_seq.to_q, u_seq.te_q, u_seq.fail_step_o).
  The kit has no ss view at the specification's 1.71 V; ss_100C_1v60 is the nearest that bounds
  it, and the specification's 5 % derate adds to it.
- What the flow does about it (flow/config.mk): adders and comparators go to ABC as logic, not
  to the kit's fa/ha cells (the checker's worst path before placement 16.5 -> 9.7 ns at slow),
  and synthesis maps against the slow Liberty (a further 0.5 ns). Timing-driven placement and a
  second repair after global routing were tried and gained 0.25 ns and 0.03 ns of 1.6 at several
  CPU-minutes each, so they are off.
- Fix (in the RTL; flow/ unchanged): a register in each path.
  - prbs7_chk: the word's error bits are registered, then their popcount, then the popcount is
    added to the saturating count, one clk125 cycle each; the error count follows the words by
    two cycles more than before (clr_i also drops the words in flight). The sequencer reads the
    per-word error flag, not the count, so its trials are unchanged. lock_o is a register whose
    compare is taken on the run count and on the count plus one, picked by the conditions that
    set the count's next value: it equals the former combinational compare cycle for cycle.
  - seq: the trial reports done a cycle after its last word, and the ones counts' compares
    against the calibration thresholds (and the threshold W*8 - W/2 itself) are registered; the
    settle and time-out flags are registered compares picked by the counter's next value (0, the
    same, or one more), equal to the compares they replace; one state (StSrScore) between a
    candidate's score and the walk's next step lets the span and candidate compares be
    registered; the binary search's next midpoint, trims and span are computed for both trial
    outcomes from registers that hold while a trial runs and picked by the outcome; the walk's
    first windows (compares of static settings) take two register stages. Every function,
    time-out and trained result is kept: the logic bench trained the same codes with the same
    outcomes in every case (the note "The lane's logic", section Word counts, settle counts,
    time-outs and the training time), at one more cycle a trial and a candidate.
- Slack before and after, design-time runs, flow/config.mk and flow/constraint.sdc as they are,
  clk125's register-to-register setup paths (to D pins) at ss_100C_1v60 with the 5 % derate:
  - synthesis: the flow's own synthesis step (`make -f $FLOW_HOME/Makefile
    DESIGN_CONFIG=flow/config.mk WORK_HOME=... synth`) and OpenSTA 3.1.0 on its netlist
    (1_2_yosys.v), ideal clocks, no placement, buffering or wires;
  - after the clock tree: the flow run to `cts` (its POST_CTS_TCL repair at both corners
    included, NUM_CORES=2), then OpenROAD on 4_cts.odb with the SDC read again with the tree
    built, placement parasitics (`estimate_parasitics -placement`), corner slow.

  | RTL, stage | worst setup slack, its path | endpoints below zero | to err_cnt_o | to step_o | to to_q | to te_q | to fail_step_o |
  |---|---|---|---|---|---|---|---|
  | fabd80a (before), synthesis | -1.911 ns, u_chk.good_q (lock compare) -> u_seq.tr_ones_e_q | 240 of 664 | -1.563 | -1.904 | -1.437 | -1.459 | -1.469 |
  | 2696f8a (after), synthesis | -0.005 ns, u_seq.tr_ones_e_q -> u_seq.ge_half_e_q (one 12-bit compare) | 1 of 787 | +1.238 | +0.808 | +0.751 | +0.812 | +0.848 |
  | fabd80a (before), after the clock tree | -2.351 ns, u_chk.good_q -> u_seq.tr_ones_e_q | 224 of 664 | -1.741 | -0.990 | -1.240 | -0.990 | -0.697 |
  | 2696f8a (after), after the clock tree | -0.364 ns, u_seq.state_q -> the binary search's next trims (u_seq.bs_to_q) | 7 of 787 | +0.301 | -0.092 | +0.147 | -0.236 | +0.576 |

  Not register-to-register, and not changed here: in the same runs after the clock tree the
  clk125 group's worst path on fabd80a is the static strap route_long_i through the route
  presets (timed with half a period outside as a static input: -3.726 ns, to u_seq.win_hi_q);
  on 2696f8a the group's worst is the output cs_o[1] (half a period outside), -1.647 ns, whose
  start this run's report did not print. The FIFO's write side (clk250rx) misses at this stage
  too: -1.643 ns on fabd80a, -0.935 ns on 2696f8a; ser16to8 (clk250) was at -0.669 ns on
  fabd80a and +0.172 ns on 2696f8a (the run under signoff, routed, had not shown clk250 as a
  miss). The routed result of the changed RTL is not known: the whole flow was not run on it,
  and the row flow_setup_slack stays pending until the flow under signoff runs.

Routed result of the changed RTL (with the strap given a false path, and placement density 0.40
with cell padding): the flow bench in `.ci/run` on a clean clone of b5fb42a gave setup -0.587 ns
at slow (181 endpoints) and +1.029 ns at fast; that run's final report (6_finish.rpt) lists the
sequencer's state to the trim outputs (-0.32 ns) and ser16to8's tx data (-0.02 ns) among the
paths left.

Third attempt (RTL of 5f72939; the flow's settings of "The flow's cost" in the note "The logic's
OpenROAD flow"): a register in each of the paths that the CI run's final report named, then in
each path that the clock tree's repair left worst.
  - the trim and code outputs: the sequencer's codes (cs, gm, idle, trims, dly) and its status
    (step, done, fail, failed step, reason) leave it from one register stage, so no port is fed
    through the state decode or to_code; the trial engine counts that cycle in its settle wait,
    so a trial still counts its words as many cycles after its codes reach the ports as before,
    and each trial takes one cycle more (where the training's timing moves: the note "The lane's
    logic", section Word counts, settle counts, time-outs and the training time);
  - ser16to8: the byte select from a clk250 flip-flop taken a cycle early (the same byte stream);
  - the FIFO's write side (clk250rx, the run's worst path, -0.59 ns: the synchronised read
    pointer through the full compare into the entries' enables): a registered full flag, and the
    entries' enables from a registered one-hot slot;
  - seq: the binary search's next trims and span in two register stages (midpoint and result,
    then trims and span), and the equality of a candidate's span with the best registered.
  The logic bench trained the same codes with the same outcomes in every case, each trial a
  cycle longer (long 74.696 -> 75.552 us, short 79.336 -> 80.240 us).
  Design-time runs (`NUM_CORES=4 flow/run.sh build/flow/tryN`), and OpenROAD on each run's
  4_cts.odb with its 4_cts.sdc, corner slow, placement parasitics (the earlier table's method):

  | run, RTL | after the clock tree: worst setup slack, its endpoint | endpoints below zero | routed: setup slack slow / fast, endpoints |
  |---|---|---|---|
  | the CI run, b5fb42a | (not measured; the repair's last line: -0.546 ns, u_des.u_fifo.mem_q[82]) | - | -0.587 / +1.029 ns, 181 |
  | try2, 7fce2dc (outputs, ser16to8, full flag) | -0.83 ns, u_seq.bs_to_q[13] | 35 (12 of the FIFO's entries, -0.10 ns) | stopped in detailed routing |
  | try4, 5f72939 (and the two-stage search, the slot register) | -1.08 ns, u_seq.te_q[0] (try3's database; try4's flow is the same up to this stage and its repair ended at the same -1.063 ns) | 53 (the FIFO: 2, -0.01 ns) | -1.056 / +0.997 ns, 55 (worst u_seq.state_q[4] -> step_q[3]; clk250 +0.79, clk250rx +0.03 ns; try5, the committed settings, the same) |

  The FIFO's write side and ser16to8 are no longer among the misses, and the search's next trims
  (bs_te_q, bs_to_q) left the list; but in the same runs the sequencer's next-state paths got
  worse: after the clock tree of try3 (the RTL of try4; its detailed routing stopped, the note
  "flow: the detailed router aborted when it read the database's pin access after an antenna
  repair") the worst were te_q and to_q (-1.08 ns, from state_q through the state decode and the
  trims' source multiplexer), step_q, state_q, up_q, score_o and the trial's ones counts
  (tr_ones_e_q, tr_ones_o_q), 53 endpoints in all, with 0.27 ns of clock skew against them
  (launch at 2.12 ns, capture at 1.85 ns) and a timing repair that ended at -1.063 ns. At the
  same stage of try2 these endpoints were at -0.19 ns (step_q, from score_q) or met; the
  next-state logic changed between the two only by the registered equality, which takes logic
  out of it, so the difference is in how synthesis, placement and the repair came out (not
  analysed further). What would close them: the
  state decoded once (a one-hot state register, or the decodes the multiplexers need as
  registers of their own), so that te_q, to_q, step_q and up_q are picked by flip-flops, not by
  a 5-bit compare; not made here. Three attempts now (the flow's settings; the registered
  compares; this one); the row stays pending.

  In the clean-clone CI run of deef2ef (the RTL of try5 with the phase scan's second pass added,
  the committed settings, the flow bench under signoff with NUM_CORES=4) the routed slack came
  out -0.498 ns at slow with 14 endpoints (+1.017 ns at fast; hold +0.339 / +0.113 ns; 6,516
  cells, 36.9 %, 29.6 mW; 22.7 CPU-min): the sequencer's next-state paths met there, and the
  flow's final report lists the register read port, reg_addr_i to reg_rdata_o through the read
  multiplexer between the SDC's input and output budgets (-0.50 ns, clk125), and ser16to8's word
  to tx data (-0.26 ns, clk250) as the paths left. The run-to-run spread of the sequencer's
  paths (try5 against this run, whose RTL differs only in the phase step) says synthesis and
  repair decide them within about 1 ns at this RTL. The next attempt: the read data registered
  (one clk125 cycle of read latency, a change to the register interface that the benches' reads
  must follow) and the serialiser's last stage driven from a flip-flop only.

Fix (the fourth attempt): the sequencer split into one module a step under a one-hot top, with
one trial engine and one timer; the read port in two register stages (a one-hot address
register, then the read register: read latency 2 cycles, which the benches' reads follow); the
FIFO's entry enables from flip-flops alone; des8to16's cut in two registered stages; the search's
static and binary-search trims registered before their codes; clk250rx's setup uncertainty sized
from one code step (0.26 ns); SETUP_SLACK_MARGIN 0.55 ns from the measured loss to routing and
HOLD_SLACK_MARGIN 0.15 ns (the note "The logic's OpenROAD flow", section "The split sequencer",
has the four design-time runs). The design-time flow bench run4 on the RTL of 9e94aee routed with
+0.503 ns of setup slack at slow and +0.138 ns of hold at fast, 0 violations, 7,227 cells; the
row is judged again by the flow bench under signoff in the next CI run.
