# bench: checker errors counted while the results were read

- Symptom: with the register port's read data registered (two cycles of read latency), the
  logic bench (`python -m gapcap.logic_bench`, design-time run) trained every case as before,
  cycle for cycle, but failed 6 of 8: the trained cases read 3 or 4 checker errors "in the final
  check" and the mixed cases 4 and 6 errors in the 4096 words after training, where the run
  with one cycle of read latency (and the combinational read before it) had read 0.
- Cause: gapcap/cocotb_link.py reads the results after its loop, and the loop is what feeds the
  link model; once it ended the receive words stood still. A combinational read took 1 ns a
  register and no clock edge passed; a registered read waits for clk125 edges, and at two edges a
  read the error count (read fifth, ten edges on) had met the frozen words (des8to16, the FIFO's
  synchronisers, the checker and its count's three cycles take about that long; at one edge a
  read it was read just before them). The errors were the bench's, not the link's.
- Fix (gapcap/cocotb_link.py): after its loop the test feeds the model the last cycle's words and
  then every cycle on while it reads. The logic bench then read 0 errors in every trained case,
  with the same training times (design-time run on the RTL of f84f54b).
