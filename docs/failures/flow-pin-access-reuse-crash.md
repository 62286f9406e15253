# flow: the detailed router aborted when it read the database's pin access after an antenna repair

- Symptom: a design-time run (`NUM_CORES=4 flow/run.sh build/flow/try3`, RTL of 5f72939) with
  `-no_pin_access` in DETAILED_ROUTE_ARGS routed its first pass to 0 violations without pin
  access, then, after the flow's antenna check found 6 violations and inserted 7 diodes, its
  second pass stopped in GuideProcessor::coverPins with an assertion (`__n < this->size()` on
  the frPinAccess vector) and signal 6; the flow failed at 5_2_route.
- Cause: the flow's antenna loop runs every pass with the same arguments. The first pass reads
  the access points that the global-route step computed (every signal pin of 5_1_grt.odb had
  them, the step's own diodes included, a design-time check with odb); the diodes inserted
  after detailed routing have none, and the router indexes past its list for their pins.
- Fix (flow/config.mk, flow/post_drt.tcl): the flow's loop is off (SKIP_ANTENNA_REPAIR_POST_DRT
  = 1) and POST_DETAIL_ROUTE_TCL runs the same loop with the arguments that compute pin access,
  so only the first pass reads the database's access points.
