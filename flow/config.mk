# gapcap_ctrl through the kit's stock OpenROAD flow (ORFS in $FLOW_HOME) on sky130hd.
# Run by flow/run.sh: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=<build folder>.
# Every setting below says why it is set; the rest are the flow's and the platform's defaults.

GAPCAP_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export GAPCAP_ROOT

export DESIGN_NAME     = gapcap_ctrl
export DESIGN_NICKNAME = gapcap
export PLATFORM        = sky130hd

# The RTL is SystemVerilog: the flow's synthesis reads it with Yosys's built-in slang front end.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(GAPCAP_ROOT)/rtl/*.sv))
export SDC_FILE           = $(GAPCAP_ROOT)/flow/constraint.sdc
# The SDC again after the clock tree (POST_CTS_TCL), under a name of our own: the flow unsets
# SDC_FILE by then.
export GAPCAP_SDC         = $(GAPCAP_ROOT)/flow/constraint.sdc
# Adders to ABC as logic, not to the kit's fa/ha cells, which ABC cannot restructure (the stock
# gcd example does the same): the checker's popcount and error count, a ripple of fa/ha cells,
# took 16.5 ns at slow, 9.7 ns as logic (design-time synthesis runs, ideal clocks, no wires).
export ADDER_MAP_FILE :=
# ABC's clock period, set here: the flow's own reading of the SDC would find "$p125". The
# fastest clock, clk250 (4 ns).
export ABC_CLOCK_PERIOD_IN_PS = 4000

# Timing at the two corners that bound the specification's supply and temperature (1.8 V +-5 %,
# -40..105 C): slow ss at 1.60 V and 100 C, fast ff at 1.95 V and -40 C, the kit's Liberty. The
# flow repairs both. The kit has no ss view at 1.71 V: ss_100C_1v60 is the nearest that bounds
# the specification's range (signoff's own slow corner for sky130hd too).
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Synthesis (Yosys and ABC) maps against the slow Liberty, the corner that binds setup, in place
# of the platform's typical one: on this RTL the worst paths at slow came out 0.5 ns shorter
# (design-time synthesis runs, ideal clocks, no wires).
export LIB_FILES = $(SLOW_LIB_FILES)
# Typical, for the project's power figure only (flow/report.tcl).
export TYPICAL_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib

# Skip the flow's timing repair at floorplan (on wire-load estimates, before the reset's
# fan-out is buffered): it ran for minutes on paths that placement's repair_design changes
# anyway. Timing is repaired after the clock tree.
export REMOVE_ABC_BUFFERS = 1

# Repair past zero so that the final, extracted timing keeps a margin over the estimates. Setup:
# routing took 0.24 to 0.43 ns off the worst setup slack at slow after the repair after the clock
# tree (design-time flow runs of the RTL of 34745a5, NUM_CORES=2: -0.172 ns after the repair,
# -0.407 ns routed), and up to 0.525 ns off an endpoint (the register read multiplexer's, whose
# wires cross the core; every other endpoint at most 0.14 ns, the median 0.05 ns: design-time
# run run2 of docs/flow.md, each endpoint's slack at slow on 4_cts.odb with placement parasitics
# against 6_final.odb with its extraction), so the repair aims 0.55 ns past zero, the largest loss
# measured rounded up.
# Hold: 0.15 ns. At 0.1 ns the routed hold slack at fast came out 0.095 ns (design-time run run3
# of docs/flow.md: the release of clk250rx's reset synchroniser to des8to16's registers), so the
# margin covers the move from placement to routed parasitics with 0.05 ns to spare.
export HOLD_SLACK_MARGIN  = 0.15
export SETUP_SLACK_MARGIN = 0.55
# Timing repair after the clock tree runs in POST_CTS_TCL, once the SDC has been read again with
# the tree built (port budgets then count from the tree's mean arrival).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(GAPCAP_ROOT)/flow/post_cts.tcl

# Global placement not timing-driven: with it (and routability) global placement took 316 CPU-s
# against 131 without both, for 0.26 ns of setup slack after the clock tree (-1.57 against
# -1.83 ns), which does not close the paths that bind at slow (docs/flow.md). Routability-driven
# it stays: without it the detailed router met about 2,000 met1 shorts at each of its first four
# iterations, at 7 to 12 CPU-min an iteration (a design-time run beside other work).
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 1
# No second timing repair after global routing: on this RTL it ran 1700 moves for 0.03 ns of
# setup slack (docs/flow.md); the hold margin above covers the routed parasitics.
export SKIP_INCREMENTAL_REPAIR = 1

# About 950 flip-flops and 5.4k cells after repair: the core at 30 % utilisation before repair
# (repair and the clock tree add about a quarter; at 40 % the routed core was at 51 %).
export CORE_UTILIZATION = 30
# Placement density 0.40, not the platform's 0.60, and one site of padding either side of every
# cell (two in global placement): at 0.60 global placement packed the cells into a block of 60 %
# local density in the middle of the 30 % core, leaving the corners empty, and the detailed
# router began with 4,123 violations (2,331 met1 shorts, 592 met1 spacing, 281 met2 shorts, at
# the pins of the densest rows) and took 25.5 CPU-min to clear them. Spread and padded, it began
# with 2,673 and cleared them in 9.2 CPU-min (docs/flow.md, "The flow's cost", runs named there).
# Global routing then needs more wire (met1 and met2 at 43 % against 31 %), still no overflow.
export PLACE_DENSITY    = 0.40
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Before global routing: met1's and met2's capacities for the global router (flow/pre_grt.tcl,
# which says why).
export PRE_GLOBAL_ROUTE_TCL = $(GAPCAP_ROOT)/flow/pre_grt.tcl

# OpenMP threads (global placement and pin access among the steps that use them) sleep when
# they wait, not spin: on a machine shared with other benches a spinning thread burns CPU while the
# thread it waits for has no core (the same one-round global placement took 27 to 176 CPU-s in
# four runs at different loads). Every figure and router count the same, 29.0 -> 25.6 CPU-min
# (design-time runs try4 and try5; docs/flow.md, "The flow's cost").
export OMP_WAIT_POLICY = PASSIVE

# Fixed seed for the detailed router, so that a run repeats.
export OR_SEED = 42
# The detailed router's arguments: the flow's own (the seed above, its iteration limit of 64,
# verbose 1, a violation report every 5 iterations) and -no_pin_access. The global-route step
# has already run pin access and keeps its access points in the database, the antenna diodes
# it inserts included (every signal pin of a global-routed database had them, a design-time
# check), so the first detailed-route pass reads them there instead of computing them again
# (3.4 CPU-min; docs/flow.md, "The flow's cost"). The antenna repair after it and the passes
# that follow run in flow/post_drt.tcl, with pin access of their own (the diodes it inserts
# have no access points in the database).
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -droute_end_iter 64 -verbose 1 \
  -drc_report_iter_step 5 -no_pin_access
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL = $(GAPCAP_ROOT)/flow/post_drt.tcl

# The project's report of the routed result (flow/report.tcl), made after `finish` by
# flow/run.sh, with the flow's own variables. Not the default goal.
.PHONY: gapcap_report
gapcap_report:
	GAPCAP_RESULTS=$(RESULTS_DIR) GAPCAP_REPORT=$(WORK_HOME)/gapcap_flow.rpt \
	  $(OPENROAD_EXE) -exit -no_init -threads $(NUM_CORES) $(GAPCAP_ROOT)/flow/report.tcl
.DEFAULT_GOAL :=
