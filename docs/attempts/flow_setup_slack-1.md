# flow_setup_slack, attempt 1: the flow's settings on the logic as first built

- Target (the specification's row flow_setup_slack): routed worst setup slack >= 0 at the slow
  corner (sky130hd ss, 1.60 V, 100 C) with the 5 % derate.
- Bench: the flow bench (`python -m gapcap.flow_bench`, flow/run.sh, flow/config.mk,
  flow/constraint.sdc), corner slow; the run under signoff (`signoff sim signoff/gapcap.toml
  flow`, 8 cores) and a design-time run (`NUM_CORES=4 flow/run.sh build/flow/try`).
- What was done (flow/ only): adders and comparators to ABC as logic instead of the kit's
  fa/ha cells (the checker's worst path before placement 16.5 -> 9.7 ns at slow), ABC mapping
  against the slow Liberty (0.5 ns more), and trials of timing-driven placement (0.26 ns after
  the clock tree, -1.57 against -1.83 ns) and of a second repair after global routing (0.03 ns),
  both left off for their cost.
- Figures: routed -2.015 ns at slow in the run under signoff (446 endpoints violating), -1.972 ns
  in the design-time run (366); +1.029 / +1.031 ns at fast; hold +0.144 / +0.096 ns at fast.
- Why it fell short: combinational depth in the RTL, 15 to 20 gates in one clk125 cycle at 0.3 to
  1.2 ns a gate at ss: the checker's error bits, popcount and count add in one cycle
  (u_chk.err_cnt_o) and the sequencer's magnitude compares (ones counts, time-out counters)
  feeding its next-state logic (u_seq.step_o, to_q, te_q, fail_step_o). The note "flow: setup
  slack negative at the slow corner" has the paths.
