# The logic's OpenROAD flow

gapcap_ctrl (rtl/, the lane's logic; docs/logic.md) goes through the kit's stock OpenROAD flow
(ORFS, in `$FLOW_HOME`) on sky130hd by one script, and one command bench reads the flow's own
reports:

    flow/run.sh OUT                        the flow into the build folder OUT (make flow: build/flow/run)
    python -m gapcap.flow_bench [--out D]  the `flow` command bench: runs flow/run.sh in $SIGNOFF_DIR
                                           (or D) and prints its figures; --no-run reads an earlier run
    make plot-logic-layout                 docs/logic_layout.png from the routed GDS of `make flow`

| file | what |
|---|---|
| flow/run.sh | `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=OUT finish`, then `gapcap_report` (flow/report.tcl); OUT's flow folders are emptied first, so every run is whole |
| flow/config.mk | the flow's settings (below), each with its reason; nothing from `$FLOW_HOME` is copied |
| flow/constraint.sdc | clocks, derates, drivers and loads, port budgets, the reset and the crossings |
| flow/post_cts.tcl | the flow's POST_CTS_TCL: `set ::clock_tree_built 1`, the SDC again, `repair_timing_helper`, `detailed_placement` |
| flow/pre_grt.tcl | the flow's PRE_GLOBAL_ROUTE_TCL: met1's and met2's capacities for the global router |
| flow/post_drt.tcl | the flow's POST_DETAIL_ROUTE_TCL: the antenna check and repair after detailed routing, each further pass with its own pin access |
| flow/report.tcl | one openroad session on the final database: slack at each corner, the derate measured, size, power at typical; writes OUT/gapcap_flow.rpt |
| gapcap/flow_bench.py | the bench: runs the script, times it, reads gapcap_flow.rpt and the detailed router's metrics file; tests in tests/test_flow_bench.py |

## What the flow does and why

- Synthesis: Yosys's built-in slang front end reads the SystemVerilog (`SYNTH_HDL_FRONTEND =
  slang`; the flow passes every file of rtl/ and the top gapcap_ctrl), then the flow's own
  synthesis script. Two settings: adders and comparators go to ABC as logic (`ADDER_MAP_FILE`
  empty, as the stock gcd example does): mapped to the kit's full-adder cells, the checker's
  popcount and error count became a ripple of fa/ha cells that ABC cannot restructure, 16.5 ns
  at slow before placement against 9.7 ns as logic; and ABC maps against the slow Liberty
  (`LIB_FILES = SLOW_LIB_FILES`), the corner that binds setup, which took 0.5 ns more off the
  worst paths (design-time synthesis runs, timed at slow with ideal clocks and no wires).
- Corners: `CORNERS = slow fast`, `SLOW_LIB_FILES` = sky130_fd_sc_hd__ss_100C_1v60,
  `FAST_LIB_FILES` = sky130_fd_sc_hd__ff_n40C_1v95, both from `$PDK_ROOT/sky130A/libs.ref/
  sky130_fd_sc_hd/lib`. The specification's supply is 1.8 V +-5 % over -40..105 C; the kit has
  no ss view at 1.71 V, and ss at 1.60 V and 100 C is the nearest that bounds it (signoff's own
  slow corner for sky130hd too); ff at 1.95 V and -40 C bounds the fast side. The flow repairs
  both corners in one session.
- Floorplan: 30 % core utilisation (repair and the clock tree add about a quarter: at 40 % the
  routed core was at 51 %), placement density 0.40 and a site of padding either side of each
  cell (two in global placement), so that the cells spread over the core ("The flow's cost" below). The flow's timing
  repair at floorplan is skipped (`REMOVE_ABC_BUFFERS = 1`): on wire-load estimates, before the
  reset's fan-out of about 700 is buffered, it ran for minutes on paths that placement's
  repair_design changes anyway.
- Placement: global placement routability-driven but not timing-driven
  (`GPL_TIMING_DRIVEN = 0`). Timing-driven (and routability-driven) placement cost 316 CPU-s
  of global placement against 131 with neither, and left the post-clock-tree setup slack
  0.26 ns better (-1.57 against -1.83 ns), which does not close the paths that bind (the note
  "flow: setup slack negative at the slow corner"). Without routability the detailed router
  met about 2,000 met1 shorts an iteration for its first four iterations (the design-time run
  below); with it and the core at 30 %, global placement took 21 s.
- Clock tree, then timing repair in POST_CTS_TCL (`SKIP_CTS_REPAIR_TIMING = 1`, the recipe of
  `signoff help closing`): the SDC is read again with `::clock_tree_built` set, so the clocks
  are propagated and every port budget counts from its clock's mean arrival at the registers
  (`at_mean_arrival` of signoff's sdc.tcl adds a `-reference_pin`); then `repair_timing_helper`
  (setup and hold at both corners, `SETUP_SLACK_MARGIN` 0.55 ns, `HOLD_SLACK_MARGIN` 0.15 ns)
  and `detailed_placement`. The setup margin is the loss to routing measured: 0.24 to 0.43 ns
  off the worst setup slack at slow between the repair after the clock tree and the routed
  result on the RTL of 34745a5 (design-time runs, NUM_CORES=2), and up to 0.525 ns off one
  endpoint in run2 below (section The split sequencer), rounded up; it was 0.1 ns. The hold
  margin was 0.1 ns until run3's routed hold came out 0.095 ns at fast.
- Global routing's layer capacities (flow/pre_grt.tcl, in the global-route step): 60 % off met1
  and 40 % off met2, 20 % (the platform's figure) off met3 to met5. With the platform's 20 % on
  every layer the global router put the long horizontal routes on met1 (41 % used, met3 5 %),
  the layer of the cells' pin access and rails, and the detailed router began with 3,115
  violations, 1,554 of them met1 shorts; with the capacities here met1's demand falls from
  17,289 to about 12,300 (64 % of its reduced capacity), met3's use rises to about 20 %, and the
  router begins with about 1,800 to 2,100 ("The flow's cost"). Set in the global-route step, not at floorplan: read there, the
  capacities stayed in the database and routability-driven placement saw them as congestion
  (the note "flow: met1's reduced routing capacity set at floorplan slowed global placement
  tenfold").
- Global routing without a second timing repair (`SKIP_INCREMENTAL_REPAIR = 1`): on this RTL it
  ran 1,700 moves for 0.03 ns of setup slack. The hold margin covers the move from placement to
  routed parasitics (the hold slack after routing is in the results).
- Detailed routing reads the global-route step's pin access (`-no_pin_access` in
  `DETAILED_ROUTE_ARGS`, with the flow's own arguments: seed, 64 iterations at most, verbose 1,
  a report every 5 iterations): that step computes the access points of every pin and keeps them
  in the database, its own antenna diodes' included (a design-time check of 5_1_grt.odb with
  odb: every signal pin had them), and the detailed router computed them all again (3.4 CPU-min).
  The antenna check and repair after it run in flow/post_drt.tcl (`SKIP_ANTENNA_REPAIR_POST_DRT
  = 1`), with the flow's loop and limit, but every further pass computes pin access again: the
  diodes inserted there have no access points in the database, and a pass that read them
  aborted (the note "flow: the detailed router aborted when it read the database's pin access
  after an antenna repair").
- Detailed routing with a fixed seed (`OR_SEED = 42`); `NUM_CORES` is `nproc` unless set (the
  bench works on 2 cores: only the wall time grows).
- The final step's own extraction (OpenRCX, the platform's rules) gives 6_final.spef;
  flow/report.tcl reads it with 6_final.odb and 6_final.sdc (the constraints as the flow last
  wrote them).

## Constraints (flow/constraint.sdc)

- Clocks: clk125 8 ns and clk250 4 ns on their ports with rising edges together, related (one
  source; ser16to8's clk125 -> clk250 paths are ordinary synchronous paths, launched at a clk125
  edge and captured at the clk250 edge 4 ns later, hold at the coincident edges); clk250rx 4 ns,
  div4's received word clock, whose phase follows the forwarded clock and the delay codes:
  asynchronous to the other two. Setup uncertainty 0.2 ns, on clk250rx 0.26 ns: 0.06 ns more,
  the most by which one of its periods can shorten when a clock code moves. The codes move one
  code step at a time, at least 32 ns apart (codestep), so one period sees at most one step: the
  transmit die's phase interpolator at most 0.04 UI (20 ps) a step and clkbuf's thermometer fine
  code at most 0.02 UI (10 ps) a step (the forwarded-clock targets, not measured here yet); the
  0.06 ns of the clock blocks before them (clkdly's shared code at most 23.4 ps a step, its glitch
  walk's largest one-period change 31.6 ps, and clkbuf's binary fine code about 55 ps) covers
  the larger. It was 0.35 ns more, for a delay code that once moved across its whole range at one
  step. Hold 0.05 ns. clkbuf takes its lines without retiming (a step of the fine code switches
  one line), the transmit die's code register synchronises the shared code (rtl/clkpi_code.sv);
  the uncertainty covers the period a step shortens.
- Derates: `set_timing_derate` 0.95 early and 1.05 late on cell and net delays.
- Ports by role, each role a list in one place (a new port joins one list): static strap inputs
  (route_long_i), the register port, the rx words, tx data, codes, status, read data. Drivers: the
  rx words from inv_1 (deser1to4's 0.84 / 1.68 um output inverter lies between inv_1 and inv_2),
  other inputs from buf_2, clocks from clkbuf_4. Loads: tx data 0.02 pF (ser8to4's latch input
  and about 150 um of route), codes 0.03 pF (select gates of a segmented block and a longer
  route), status and read data 0.01 pF.
- Budgets from each clock's mean arrival: rx words 2.2 ns max, 1.2 ns min after clk250rx
  (deser1to4 changes its word 1.44 to 1.96 ns after its ck250 edge at the three corners, its
  header's "Word timing", with 0.25 ns either way); tx data 1.0 ns before clk250 (25 %), held
  0.1 ns after it (ser8to4's C2MOS master); register port 20 % of clk125 in and out (the
  address and the read data are registers of their own, two cycles of read latency, so no path
  runs from the port's address to its data); codes and status
  half a clk125 period (no clocked receiver; the sequencer waits its settle counts after every
  change); static straps (route_long_i) a false path from the port: the strap is tied at
  integration and never changes while the clocks run (timed as an ordinary input at half a clk125
  period, its path through the presets' multiplexer to the codes' outputs was the clk125 group's
  worst after the clock tree at -3.7 ns, a design-time run to cts on the merged RTL).
- The reset: rst_ni reaches only the three rst_sync's clears (asynchronous assert); it is
  bounded by one clk250 period (`set_max_delay` from the port) and has no hold check.
- Crossing registers by name under the bit's module (`u_bit.u_des...`, `u_bit.u_sync_ovf`).
- Crossings, no `set_clock_groups` (it would remove their bounds): each crossing register, by
  name, gets `set_max_delay -ignore_clock_latency 4.0` (one clk250 period of data path alone:
  a Gray pointer's or the slip code's bits stay within a period of the receiving clock) and
  `set_false_path -hold`: clk125 -> clk250rx, des8to16's slip synchroniser and the FIFO's
  read-pointer synchroniser; clk250rx -> clk125, the FIFO's write-pointer synchroniser, the
  FIFO's read register from its entries (only the paths from clk250rx: the read register's
  clk125 paths stay synchronous) and the overflow flag's synchroniser. A crossing register that
  matches no name is an error; a path between the domains that is not listed is timed as
  synchronous and would show.

A new static input needs one line: its name in `set static_inputs {...}` (route_long_i is there).

## Figures

flow/report.tcl measures, in one session on the final database with both corners and typical:
worst setup and hold slack at slow and at fast (`worst_slack -corner`), the endpoints that
violate, the derate the timing used (the worst register-to-register setup path at slow and hold
path at fast: data arrival with the derates as read over the arrival with none, between the
same two pins), cells (without fill, tap and decap), area and core utilisation, and power at
typical (tt_025C_1v80) with the rx words at an activity of 0.5 (PRBS: half their bits change a
word) and every other input at 0.1, registers and gates by OpenSTA's propagation: an estimate.
The bench prints the worst over slow and fast for each slack, the derate as the smaller of late
- 1 and 1 - early, the router's violation count from its metrics file
(detailedroute__route__drc_errors), and the flow's wall and CPU time (user + system of its
processes).

## Results

### The split sequencer (design-time runs of this round)

The RTL changed between the runs (docs/logic.md: the step modules under a one-hot top, the
shared trial engine and timer, the registered read port, the FIFO's and des8to16's registered
stages), with the settings named in each row; every run `NUM_CORES=4 python -m
gapcap.flow_bench --out build/flow/runN` (figures from its own gapcap_flow.rpt), beside other
work. After the clock tree: OpenROAD on the run's 4_cts.odb with its 4_cts.sdc and placement
parasitics, corner slow; routed: on 6_final.odb with 6_final.sdc and 6_final.spef (the
report's own inputs). The commit before the round, 34745a5, gave -0.407 ns at slow, hold
+0.130 ns, 7,274 cells, 82,649 um^2 and 32.9 mW at typical (design-time runs, NUM_CORES=2).

| run, RTL, settings | after the clock tree: worst setup at slow, its endpoint | routed setup slow / fast, endpoints below 0 | routed hold slow / fast | cells, area, utilisation | power at typical (sequential, combinational, clock) | wall, CPU |
|---|---|---|---|---|---|---|
| run1, 1e345d8 (the split; read latency 1; clk250rx 0.26 ns; setup margin 0.45 ns) | -0.320 ns, the FIFO's entry enables u_bit.u_des.u_fifo.en_q (clk250rx) | -0.285 / +1.303 ns, 5 (all en_q) | +0.350 / +0.119 ns | 7,114, 85,746 um^2, 36.3 % | 29.74 mW (12.30, 8.01, 9.42) | 911 s, 2,156 CPU-s |
| run2, f84f54b (read latency 2; the FIFO's next pointer registered; the history between interleave and cut; the trims as codes from the modules; rl_o registered) | +0.149 ns, des8to16's cut into the FIFO's word register (clk250rx) | -0.029 / +1.308 ns, 1 (u_regs.reg_rdata_o[6] from the address register, through the read multiplexer) | +0.353 / +0.123 ns | 7,536, 89,154 um^2, 36.3 % | 27.13 mW (12.02, 5.58, 9.53) | 1,012 s, 2,577 CPU-s |
| run3, a684ff1 (the read multiplexer from a one-hot address register; the FIFO's write rule; the cut in two stages; setup margin 0.55 ns) | +0.320 ns, the search's trims at kmax_dn (u_seq.u_search.to_dn_q, a static value) | +0.291 / +1.301 ns, 0 (worst u_seq.entry_q to the trial engine's u_seq.u_trial.rem_q) | +0.274 / +0.095 ns (the release of clk250rx's reset synchroniser to des8to16's registers) | 7,333, 86,557 um^2, 35.9 % | 26.48 mW (12.03, 5.04, 9.41) | 993 s, 2,643 CPU-s |
| run4, 9e94aee (the search's trims registered before their codes; the trial engine's abort from its own flip-flop; hold margin 0.15 ns) | +0.445 ns, the calibration's half-trial compare (u_seq.u_cal.ge_half_o_q) | +0.503 / +1.304 ns, 0 | +0.374 / +0.138 ns | 7,227, 87,249 um^2, 35.8 % | 28.07 mW (12.50, 5.53, 10.03) | 897 s, 2,279 CPU-s |
| final, 042c2d6 (run4's RTL with the read port's two stages and rl's output flip-flop without reset, the reset test's fix) | (not read) | +0.318 / +1.303 ns, 0 (worst u_seq.act_q[3] to the trial engine's abort u_seq.tr_abort_q) | +0.475 / +0.142 ns (worst clk250rx's reset synchroniser to the FIFO's word register) | 7,272, 87,520 um^2, 36.0 % | 27.88 mW (12.50, 5.31, 10.07) | 681 s, 1,812 CPU-s |

The RTL of the transmit die's interpolator code (the 6-bit shared code on cpi_o, clkbuf's 20
thermometer lines on dt_o, the 64-code phase scan, codestep's registered compares; f667ab3, whose
RTL the later commits of this round leave alone), `NUM_CORES=4 python -m gapcap.flow_bench`
(build/flow/run, design-time run): routed setup +0.261 ns at slow and +1.307 ns at fast, hold
+0.512 ns at slow and +0.151 ns at fast, 0 setup and 0 hold violations, 0 route violations,
derate 5 %; 7,530 cells, 91,690 um^2, 36.1 % utilisation; 28.35 mW at typical (12.93
sequential, 5.29 combinational, 10.13 clock); 1,315 s of wall time and 2,466 CPU-s. Against the
last row: setup 0.057 ns less, hold 0.009 ns more, 258 cells and 4,170 um^2 more. rtl/clkpi_code.sv
is not in this flow (gapcap_ctrl does not instantiate it).

All runs: 0 route violations, derate 5 %. The committed RTL and settings are the last row's
(`NUM_CORES=4 python -m gapcap.flow_bench --out build/flow/final`, a design-time run: routed setup
+0.318 ns at slow, hold +0.142 ns at fast; the flow bench under signoff judges it again in CI).
run4, the RTL before the reset test's fix, routed setup
+0.503 ns at slow and hold +0.138 ns at fast, against the aim of +0.3 and +0.1 ns; its three
worst setup paths at slow (routed), each of another kind: the register port's address to a
register's write enable (reg_addr_i[4] to TO_SEARCH's bit 12, between the port's input
budget and the write's decode; the register to_search_q takes its port's name in the netlist,
u_regs.to_search_o, +0.503 ns), CAL_SET's words to the calibration's compare of the
ones counts with half a trial (u_regs.cal_set_q[0] to u_seq.u_cal.ge_half_o_q, +0.533 ns), and
the binary search's state to its trims at the next midpoint (u_seq.u_search.st_dnend_q to
bs_she_q[13], +0.539 ns); clk250rx's worst +0.657 ns (the FIFO's entries into its read
register), clk250 (ser16to8) +0.8 ns or more. Its worst hold at fast: the release of clk250rx's
reset synchroniser to the FIFO's write register (+0.138 ns). Against 34745a5: cells 7,274 ->
7,227, area 82,649 -> 87,249 um^2 (the flip-flops of the registered stages), power at typical
32.9 -> 28.1 mW. The loss to routing, endpoint by endpoint (run2's
445 endpoints within 1.5 ns of failing at both stages): the read multiplexer's lost up to
0.525 ns (its wires cross the core from registers placed everywhere), every other endpoint at
most 0.14 ns, the median 0.05 ns; in run1 the same held (the read port's path from the address
pin lost 0.367 ns, the rest less than 0.1). SETUP_SLACK_MARGIN is sized from it (0.55 ns), and
the read multiplexer was made an AND-OR of a one-hot address register (in run3 no endpoint of
the register block was among the 60 worst, all above +0.6 ns). The clk250rx group, which missed
in run1 and bound run2 after the clock tree, was at +0.713 ns or more routed in run3 (its
paths: the FIFO's enables from flip-flops only, the cut one multiplexer level a stage).

The run under signoff that stands (before this round): the flow bench in `.ci/run` on a clean clone of deef2ef (the RTL of try5
below with the phase scan's second pass in the sequencer, the committed settings, NUM_CORES=4,
under signoff): 0 route violations; setup slack -0.498 ns at slow (14 endpoints violating: the
register read port, reg_addr_i to reg_rdata_o through the read multiplexer between the SDC's
input and output budgets, -0.50 ns, clk125; ser16to8's word to tx data, -0.26 ns, clk250) and
+1.017 ns at fast, so flow_setup_slack is missed and pending; hold slack +0.339 ns at slow and
+0.113 ns at fast; derate 5 %; 6,516 cells, 73,882 um^2, 36.9 % utilisation, 29.6 mW at
typical; 8.8 min of wall and 22.7 CPU-min (the router's first iteration at 2,088 violations).
The sequencer's next-state paths that bound try5 met in this run: at this RTL synthesis and the
repair decide them within about 1 ns from run to run (the failure note "flow: setup slack
negative at the slow corner").

Before it, the design-time run try5 of this round (`time NUM_CORES=4 flow/run.sh
build/flow/try5`, the RTL of 5f72939, the settings of flow/config.mk as committed; its figures
by `python -m gapcap.flow_bench --out build/flow/try5 --no-run`; try4, without
OMP_WAIT_POLICY, gave every figure the same): 0 route violations; setup slack -1.056 ns
at slow (55 endpoints violating, all clk125 paths of the sequencer: its worst state_q[4] ->
step_q[3]) and +0.997 ns at fast, so flow_setup_slack is missed and pending; clk250 (ser16to8,
+0.79 ns) and clk250rx (des8to16's word, +0.03 ns; the FIFO's write side no longer among the
misses) meet (6_finish.rpt); hold slack +0.295 ns at slow and +0.101 ns at fast; derate 5 %;
6,374 cells, 72,684 um^2, 37.2 % utilisation, 29.7 mW at typical; 11.4 min of wall and 25.6
CPU-min on 4 threads beside other work (a load of 6 to 9). Not a run under signoff: the flow bench under signoff
was not run on this commit.

Before it: the flow bench in `.ci/run` on a clean clone of b5fb42a (the registered
compares in the RTL, the strap's false path, placement density 0.40 with cell padding,
NUM_CORES=4): 0 route violations; setup slack -0.587 ns at slow (181 endpoints violating) and
+1.029 ns at fast, so flow_setup_slack is missed and pending; hold slack +0.361 ns at slow and
+0.135 ns at fast; derate 5 %; 6,437 cells, 72,362 um^2, 37.6 % utilisation, 30.6 mW at typical;
32.6 CPU-min (docs/ci_cost.md). The figures below are of earlier RTL and settings, kept for
what each change did.

Two runs: the run under signoff of the committed settings, `signoff sim signoff/gapcap.toml
flow` (8 cores, NUM_CORES = nproc; its rows: flow_routed met, flow_setup_slack missed,
flow_hold_slack met, flow_derate met), and a design-time run (`NUM_CORES=4 flow/run.sh
build/flow/try`) of the settings before the last change to placement (placement not
routability-driven, the core at 40 %). Both ran beside other work (a load of 6 to 16 on the 8
cores, which inflates CPU time).

| figure | specification's limit | signoff run | design-time run |
|---|---|---|---|
| detailed-route violations | 0 | 0 | 0 |
| worst setup slack, slow / fast (ns) | >= 0 | -2.015 / 1.029 | -1.972 / 1.031 |
| worst hold slack, slow / fast (ns) | >= 0 | 0.370 / 0.144 | 0.291 / 0.096 |
| setup endpoints that violate (both corners) | - | 446 | 366 |
| derate the timing used, late / early ratio (derate_pct) | >= 5 % | 1.05000 / 0.95000 (5 %) | 1.05000 / 0.95000 (5 %) |
| cells (without fill, tap, decap) | - | 5,322 | 5,425 |
| cell area, core utilisation | - | 60,016 um^2, 37.3 % | 61,107 um^2, 50.7 % |
| power at typical (sequential, combinational, clock), activity as stated | - | 31.4 mW (8.8, 16.9, 5.7) | 34.3 mW (8.8, 19.9, 5.6) |
| wall time, CPU time (user + system) of one run | - (CI: a few CPU-minutes) | 50.1 min, 50.1 CPU-min | 61.2 min, 65.8 CPU-min |

The flow's own final report agrees: 6_finish.rpt's `report_worst_slack -max` gave -2.01 ns in
the signoff run and -1.97 ns in the design-time run. After the clock tree's repair the signoff
run stood at -1.890 ns setup and +0.145 ns hold. The worst setup paths at slow are clk125 paths of the checker (the error
count, u_chk.err_cnt_o) and of the sequencer (u_seq.step_o, to_q, te_q, fail_step_o): the note
"flow: setup slack negative at the slow corner". Every crossing of the SDC was bounded and no
other path between clk250rx and clk125 or clk250 was found (a design-time count on the
post-clock-tree database of the design-time run: 9 bounded endpoints from clk125 to clk250rx,
21 from clk250rx to clk125, none unbounded either way, none between clk250 and clk250rx).
rst_ni's three paths (to the three rst_sync) met their bound by more than 3.6 ns.

Where the CPU time went, design-time run (user + system, each step's log): synthesis 21 s,
floorplan 15 s, global placement 70 + 131 s, resizing and legalisation 35 s, clock tree and
its timing repair 253 s, global routing 404 s (of which pin access 290 s), detailed routing
2,943 s (47 min wall: about 2,000 met1 shorts an iteration for its first four), the rest 35 s.
The signoff run (committed settings, 8 cores): synthesis 21 s, floorplan 14 s, global
placement 21 s, resizing and legalisation 35 s, clock tree and its repair 93 s, global routing
373 s (pin access 331 s, on one core), detailed routing 2,377 s (39.7 min wall: its CPU time
equals its wall time, so it ran on about one core; it began with 4,123 violations and ended at 0,
then repaired antennas and routed again, pin access included), the rest
33 s. The detailed router is most of the cost in both runs, and it is far above the few
CPU-minutes that CI can give the flow: the bench's `minutes` is 60.

## The flow's cost

Where the detailed router's time went in the run under signoff (settings before this section's
change, PLACE_DENSITY 0.60, no padding; its logs, 5_2_route.log): pin access 5.8 CPU-min, then
a first pass from 4,123 violations at its 0th iteration to 0 in 25.5 CPU-min (6.7, 5.4, 5.5,
4.8, 1.7 CPU-min for iterations 0 to 4), then one antenna violation, one diode, and a second
pass with pin access again (6.0 + 1.6 CPU-min). The 0th iteration's violations were met1 (2,331
shorts, 592 spacing, 446 rechecks) and met2 (281 shorts, 221 spacing): at the cells' pins, in
the middle of the core. Global routing saw no overflow (met1 30 %, met2 31 %, met3 8 %), so the
trouble was local: at density 0.60 global placement packs the cells into a block of 60 % local
density in the middle of a 30 % core and leaves its corners empty (the run's placement and
congestion plots), and the router has no room beside the pins of the densest rows.

Settings (flow/config.mk) and their measured effect, design-time runs beside other work (a load
of about 5 on the 8 cores), each `flow/run.sh` with NUM_CORES=1 and OMP_NUM_THREADS=1, as under
signoff; these runs are of the current RTL (with the strap route_long_i, 5,977 cells), the run
under signoff of the RTL before it (5,322 cells):

| run | settings | router's 0th iteration | detailed route, CPU-min | whole run: wall, CPU (user + sys) |
|---|---|---|---|---|
| run under signoff (earlier RTL) | density 0.60, no padding | 4,123 violations, 6.7 CPU-min | 5.8 pin access + 25.5 + 7.6 second pass: 39.7 in all | 50.1 min, 50.1 CPU-min |
| try2 (committed) | density 0.40, padding 2 sites in global placement, 1 in detailed | 2,673 violations, 2.8 CPU-min | 3.6 pin access + 9.2 + 4.3 second pass (3 antenna diodes): 17.7 in all | 27.7 min, 27.6 CPU-min |
| try1 | density 0.40, no padding | 3,431 violations, 3.7 CPU-min | 4.9 pin access; 1,553 after iteration 1 and 1,782 after iteration 2 (3.9 CPU-min each) | not finished (stopped) |

Spreading alone (try1) leaves the router slow: the cells still sit side by side in their rows
and their pins crowd the same met1 tracks. The padding keeps a site free beside each cell, and
the router needs 2 fewer iterations. Global routing needs more wire when the cells spread (met1
and met2 at 43 % against 31 %, the routed wire 235 mm against 175 mm), with no overflow. The
second pass after the antenna repair stays (3 violations the global router's jumpers did not
remove): its diodes are needed, and the pass costs 4.3 CPU-min.

try2's results (`python -m gapcap.flow_bench --out build/flow/try2 --no-run`): 0 route
violations; setup slack -3.749 ns at slow and -0.897 ns at fast; hold slack 0.305 ns at slow
and 0.103 ns at fast, no hold violation; derate 5 %; 5,977 cells, 68,232 um^2, 40.1 %. Its
worst setup path at slow starts at the strap route_long_i (half a clk125 period outside, into
u_seq.win_hi_q); the earlier RTL had no such port, so these setup figures do not compare with
the run under signoff, and the settings' own effect on setup was not measured (no run of this
RTL at density 0.60).

### Where the router's start came from, and the settings since the CI run of b5fb42a

The CI run of b5fb42a (NUM_CORES=4; its logs, read only) took 32.6 CPU-min, 22.3 of them in the
detailed router: pin access 2.9 CPU-min, a first pass of 14.0 (its 0th iteration 4.7, from
3,115 violations, then 1,228, 1,142, 140, 17, 1, 0), 9 antenna violations and 9 diodes, and a
second pass with pin access again (2.5 + 2.2, from 292 violations). The 0th iteration's
violations were met1's (1,554 shorts, 540 spacing, 418 rechecks) and met2's (194 shorts, 206
spacing), at the cells' pins across the middle of the core (the worker boxes of the first 20 %
found none), and the global router had left the routing on the two lowest layers: met1 41 % and
met2 41 % of their capacity, met3 5 %, met4 9 % (routed wire: met1 124 mm, met2 117 mm, met3
11 mm, met4 10 mm). At 37 % utilisation the trouble is not room but where the routes go: every
long horizontal route on met1, among the mcon hook-ups of the pins and beside the rails. The
global route step also computed the pins' access points (3.0 CPU-min), so pin access ran three
times in all.

Design-time runs of this round, `time NUM_CORES=4 flow/run.sh build/flow/tryN` (not the runs
of the same names above), beside other work at a load of 5 to 16 on the 8 cores. The machine's
load inflates the CPU time of the multi-threaded steps several-fold (the same global placement,
one routability round, took 36 CPU-s in the CI run, 73 in try2, 176 in try3 and 27 in try4), so the counts
(violations, iterations, passes, rounds) are the figures to compare across runs; CPU is
compared within a run:

| run (RTL) | settings | global placement | global route: met1 / met3 use | router's 0th iteration | detailed route | whole run |
|---|---|---|---|---|---|---|
| CI run (b5fb42a) | committed before this round | 1 routability round | 41 % / 5 % | 3,115 (1,554 met1 shorts) | pin access, 7 iterations, 9 antenna violations, pin access and 4 iterations again: 22.3 CPU-min | 32.6 CPU-min |
| try1 (b81950b) | met1 0.6, met2 0.4 off at floorplan (FASTROUTE_TCL) | 17 rounds (373 CPU-s) | 65 % of 40 % / 21 % | 2,083 (658 met1 shorts) | pin access 3.4, first pass 8.2 (2,083, 433, 325, 37, 0), 4 antenna violations, pin access 2.9 + 1.7: 16.9 CPU-min | 25.1 min, 34.1 CPU-min |
| try2 (7fce2dc) | the capacities in the global-route step (flow/pre_grt.tcl), antenna repair there with a 20 % margin | 1 round | 64 % of 40 % / 21 % | 1,974, then 427 | stopped in its 2nd iteration (to run the next RTL) | - |
| try3 (5f72939) | and `-no_pin_access` | 1 round | 64 % of 40 % / 19 % | 1,821 (527 met1 shorts) | no pin access, first pass 9.1 (1,821, 368, 346, 22, 0), 6 antenna violations, 7 diodes; the second pass aborted (the flow's loop reads the database's access points again) | failed at 5_2_route |
| try4 (5f72939) | without the margin; the antenna loop in flow/post_drt.tcl | 1 round | 64 % of 40 % / 19 % | 1,789 (533 met1 shorts) | no pin access, first pass 9.1 (1,789, 383, 310, 14, 6, 0), 4 antenna violations, pin access 3.0 and 4 iterations (33 to 0) 2.0: 15.1 CPU-min | 12.5 min, 29.0 CPU-min |
| try5 (5f72939, committed) | and OMP_WAIT_POLICY=PASSIVE | 1 round (14 CPU-s, 27 in try4) | the same | the same | the same counts: 15.1 CPU-min | 11.4 min, 25.6 CPU-min |
| try6 (5f72939) | met1 0.7, met2 0.5 off (not kept) | 1 round | 70 % of 30 % / 27 % (met4 25 %) | 1,612 | first pass 8.1 (1,612, 269, 173, 5, 4, 4, 0), then 6 and 1 antenna violations: two more passes, each with pin access (2.8 + 2.1, 3.1 + 1.9): 19.5 CPU-min | 12.3 min, 31.5 CPU-min |

- The capacities (60 % off met1, 40 % off met2): the router's start fell from 3,115 to about
  1,800 to 2,100 violations and met1's shorts from 1,554 to 530 to 660; the first pass needs
  five iterations, not seven, and its CPU within try1 against the CI run's pass fell from 14.0
  to 8.2 CPU-min (a comparison across runs: the load was not the same). Set at floorplan they
  cost 17 placement rounds (try1; the note "flow: met1's reduced routing capacity set at
  floorplan slowed global placement tenfold"); set in the global-route step, one.
- `-no_pin_access`: the first pass starts from the global-route step's access points, one pin
  access of the three gone (3.4 CPU-min in try1 and try2). A further pass after an antenna
  repair still needs its own (try3's abort; flow/post_drt.tcl).
- The 20 % antenna margin (try2, try3) did not spare the second pass: try3's router still found
  6 violations after its first pass, with 9 diodes from the global-route step (try2's step,
  with the margin too, inserted 2; the CI run's and try1's, without it, 3 and 4), so the margin
  was dropped (try4).
- The second pass stays: the diodes it inserts are needed, and its cost is its pin access and
  a few short iterations.
- More off met1 and met2 (0.7 and 0.5, try6) started the router cleaner still (1,612; 269 and
  173 after its first two iterations against 383 and 310) and shortened its first pass, but the
  routes it sent up to met3 and met4 (27 % and 25 % used) came back with 6 antenna violations and
  then 1 more, two further passes with their pin access: 19.5 CPU-min of detailed routing
  against 15.1, the whole run 31.5 CPU-min; setup -1.004 ns at slow, hold +0.099 ns at fast,
  0 violations. Not kept: 0.6 and 0.4 stand.
- try4's CPU by step (each step's log, user + system; a load of about 6 to 8; try5's below): synthesis 0.5
  min, floorplan 0.3, placement 1.7, clock tree and its timing repair 5.7 (the repair took 159 s
  of wall against 65 s in the CI run: it worked longer on this RTL's worse paths), global routing
  4.1 (pin access 2.9), detailed routing 15.1, the rest 0.8: 28.2 CPU-min in the logs, 29.0 by
  `time`. The target of about 15 CPU-min is not reached: the detailed router (15.1) alone is at
  it, and its first pass (9.1) and the pin access of the global-route step and of the pass
  after the antenna repair (2.9 + 3.0) are what is left.
- OMP_WAIT_POLICY=PASSIVE (flow/config.mk; try5 against try4, the same RTL and settings
  otherwise, at about the same load of 6 to 9): OpenMP's waiting threads sleep instead of
  spinning. Every figure of gapcap_flow.rpt and every count of the router came out the same (the
  same repair end, -1.063 ns, the same 6 diodes of the global-route step, the same violations at
  each iteration), and the CPU fell from 29.0 to 25.6 CPU-min (`time`): global placement 19 + 27
  -> 4 + 14 CPU-s, the clock-tree step 342 -> 230, global routing 243 -> 198 (its pin access 2.9
  -> 2.1 CPU-min), the detailed router 903 -> 908 (no change). The spin it removes grows with the
  machine's load, so the saving in CI's run, where other benches share the cores, is not known
  from these two runs.

![gapcap_ctrl routed](logic_layout.png)

The plot is the routed GDS of the signoff run (the commands of make plot-logic-layout on its
folder), drawn by the kit's KLayout
with the slicer plot's layers (wells, diffusion, poly, li1, met1 to met3; the power grid's met4
and met5 are not shown).

## Not done

- Setup at slow is met in the design-time runs of the split sequencer (the committed RTL: +0.318 ns,
  run4 before the reset test's fix +0.503 ns; section The split sequencer, the fourth attempt), not
  yet in a run under signoff or CI; the note
  "flow: setup slack negative at the slow corner" has the three attempts before it.
- Area: 7,272 cells in the final design-time run (7,227 in run4), not the 4,000 aimed at (docs/logic.md, Not done); no clock gate.
- The flow's `make lvs` fails as installed and signoff does not check this block's layout
  (the logic is judged by its command benches in a configuration of kind models): no DRC or LVS
  of the routed logic was run beyond the detailed router's own violation count.
- The flow's cost: 25.6 CPU-min in try5 (design-time, beside other work), against about 15
  aimed: the detailed router's first pass and the two pin-access runs that remain are most of
  it (section "Where the router's start came from"); not run under signoff.
- Unlisted crossings are not counted by a check of the project's; they show as synchronous
  paths in the timing reports (none was found in the design-time count above).
