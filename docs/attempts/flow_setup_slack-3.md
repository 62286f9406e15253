# flow_setup_slack, attempt 3: registered code outputs, the FIFO's full flag, the search's two stages

- Target: routed worst setup slack >= 0 at slow (ss, 1.60 V, 100 C), 5 % derate.
- Bench: design-time flow runs (`NUM_CORES=4 flow/run.sh build/flow/tryN`, figures by
  `python -m gapcap.flow_bench --no-run`), and the flow bench in the clean-clone CI run of deef2ef
  (NUM_CORES=4, under signoff), corner slow.
- What changed (RTL of 7fce2dc, then 5f72939): the sequencer's codes and status from one register
  stage (the settle count covering that cycle), ser16to8's byte select from a clk250 flip-flop, a
  registered full flag and a registered one-hot slot on the FIFO's write side, the binary
  search's next trims and span in two register stages, the equality of a candidate's span with
  the best registered.
- Figures: try4 / try5 (5f72939) -1.056 ns routed at slow (55 endpoints, all the sequencer's
  clk125 paths, worst u_seq.state_q[4] to step_q[3]), +0.997 ns at fast, hold +0.101 ns at fast;
  after the clock tree -1.08 ns (53 endpoints). The CI run of deef2ef (that RTL with the phase
  scan's second pass) -0.498 ns at slow (14 endpoints: the register read port reg_addr_i to
  reg_rdata_o, -0.50 ns; ser16to8's tx data, -0.26 ns), +1.017 ns at fast, hold +0.113 ns.
- Why it fell short: the sequencer's next-state paths (its 5-bit state decoded into the trims'
  source multiplexer, the step, the state and the search's registers) moved by about 1 ns from
  run to run with small changes, and the read port, combinational from the address between two
  port budgets, missed once they met. What would close them was written then: the state decoded
  once (one-hot, or registered decodes) and the read data registered; neither was made.
