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
- Fix (rtl/cdc_fifo.sv, rtl/des8to16.sv): the pointer after a write is kept in registers (its Gray
  code plus one, and a one-hot entry that rotates), so the full compare is two compares of
  flip-flops picked by the write, and the entry enable a pick between two one-hot registers;
  des8to16's write flag is a register. The FIFO test (tests/logic/tb_fifo.sv: 64 words in order,
  8 of 12 kept at a stopped read clock) passes as before.
