# flow: the FIFO's entry enables behind the full compare (clk250rx, slow corner)

- Symptom: the flow bench's first run on the split sequencer (design-time run run1 of this round,
  `NUM_CORES=4 python -m gapcap.flow_bench --out build/flow/run1`, the RTL of 1e345d8) ended at
  -0.285 ns of setup slack at slow with 5 endpoints, every one an entry enable of the receive FIFO
  (u_bit.u_des.u_fifo.en_q, clk250rx, 4 ns); after the clock tree they were at -0.32 ns, the only
  misses.
- Cause: the enables had been made flip-flops of their own (en_q[i] = the write and entry i being
  the pointer's, registered), which removed the write enable's fan-out to the 128 entry
  multiplexers; but their D logic held the whole write side of a cycle: the pointer's increment
  picked by the write, its Gray code, the compare with the synchronised read pointer (full) and
  the entry decode, then the des8to16 compare that makes the write.
- Fix (rtl/cdc_fifo.sv, rtl/des8to16.sv), in two steps: first the pointer after a write kept in
  registers (its Gray code plus one, and a one-hot entry that rotates) and des8to16's write flag
  a register (run2: the enables +0.30 ns routed, clk250rx's word cut then worst); then the
  write port's rule that a write is taken only in a cycle with none in progress (des8to16
  writes every second cycle; only a change of its word phase puts two in a row, and the second
  is dropped), so full is one compare of the pointer's register with the synchronised read
  pointer and each enable an AND of flip-flops, and des8to16's cut in two registered stages
  (run3: clk250rx's worst +0.713 ns routed; run4 +0.657 ns). The FIFO test
  (tests/logic/tb_fifo.sv: 64 words in order; 8 of 12 kept at a stopped read clock, the 12 now
  written every second cycle as des8to16 writes) passes.
