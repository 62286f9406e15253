# After the first detailed-route pass (the flow's POST_DETAIL_ROUTE_TCL; the flow's own loop is
# off, SKIP_ANTENNA_REPAIR_POST_DRT = 1): antenna check and repair, then detailed routing again,
# up to MAX_REPAIR_ANTENNAS_ITER_DRT times, as the flow's loop does, but each later pass with
# pin access of its own. The first pass reads the global-route step's access points
# (-no_pin_access in DETAILED_ROUTE_ARGS); the diodes inserted here have none there, and a pass
# that read the database's access points after them stopped with an assertion in the router's
# guide processing (a design-time run; docs/flow.md, "The flow's cost").
# The passes take the first pass's arguments (DETAILED_ROUTE_ARGS, flow/config.mk) less
# -no_pin_access, and the flow's report and maze log.
set gapcap_drt_args [concat \
  [list -output_drc $::env(REPORTS_DIR)/5_route_drc.rpt -output_maze $::env(RESULTS_DIR)/maze.log] \
  [lsearch -all -inline -not -exact $::env(DETAILED_ROUTE_ARGS) -no_pin_access]]
set gapcap_ant_iter 0
while {[check_antennas] && $gapcap_ant_iter < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT)} {
  repair_antennas
  detailed_route {*}$gapcap_drt_args
  incr gapcap_ant_iter
}
