# flow: met1's reduced routing capacity set at floorplan slowed global placement tenfold

- Symptom: a design-time run (`NUM_CORES=4 flow/run.sh build/flow/try1`, the RTL of b81950b)
  with met1 and met2 capacities cut by 60 % and 40 % for the global router, set in the flow's
  FASTROUTE_TCL, started the detailed router cleaner (2,083 violations, not 3,115) but its
  routability-driven global placement ran 17 routability rounds (one in the CI run) and took
  373 CPU-s, not 36: the whole run cost 34.1 CPU-min (`time`), more than the CI run's 32.6.
- Cause: FASTROUTE_TCL is read at floorplan and its capacities stay in the database, so global
  placement's congestion estimate used them too: met1 at 40 % of its tracks overflowed on
  paper (a weighted congestion of 1.09 against 0.99), and placement kept inflating cells.
- Fix (flow/config.mk, flow/pre_grt.tcl): the capacities are set in PRE_GLOBAL_ROUTE_TCL, in the
  global-route step only; placement judges congestion by the platform's capacities (one round
  again, in the runs try2 to try5 of docs/flow.md, "The flow's cost").
