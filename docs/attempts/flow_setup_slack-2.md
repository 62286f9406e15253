# flow_setup_slack, attempt 2: a register in each path (the registered compares)

- Target: routed worst setup slack >= 0 at slow (ss, 1.60 V, 100 C), 5 % derate.
- Bench: the flow bench in the clean-clone CI run of b5fb42a (NUM_CORES=4), corner slow; before
  it design-time synthesis runs and runs to the clock tree (OpenSTA on 1_2_yosys.v with ideal
  clocks; OpenROAD on 4_cts.odb with placement parasitics).
- What changed (RTL of 2696f8a, then b5fb42a with the strap's false path and placement density
  0.40 with cell padding): the checker's error bits, popcount and add one clk125 cycle each, its
  lock a register picked by the run count's next value; the sequencer's trial done a cycle after
  its last word with the ones counts' compares registered, the settle and time-out flags as
  registered compares picked by the counter's next value, a state (StSrScore) between a
  candidate's score and the walk's next step, the binary search's next step computed for both
  outcomes, the walk's first windows in two register stages.
- Figures: at synthesis the worst setup slack went from -1.911 to -0.005 ns (240 to 1 endpoints
  below zero); after the clock tree from -2.351 to -0.364 ns (224 to 7; worst u_seq.state_q to
  the binary search's next trims); routed in the CI run of b5fb42a -0.587 ns at slow (181
  endpoints), +1.029 ns at fast, hold +0.135 ns at fast.
- Why it fell short: the final report named the sequencer's state to the trim outputs (-0.32 ns)
  and ser16to8's tx data (-0.02 ns); after the clock tree the FIFO's write side (clk250rx,
  -0.546 ns at u_des.u_fifo.mem_q) missed too. The paths through the state decode into the code
  outputs and through the FIFO's full compare into its entries' enables were left.
