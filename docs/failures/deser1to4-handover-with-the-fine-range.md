# deser1to4: the word-clock handover with the fine trim's range

- Symptom (by arithmetic before any run, on the forwarded-clock path where div4 takes the spine and
  each bit's clock is the spine delayed by its clkbuf, 110..360 ps in benches/deser1to4_tb.sp): with
  one word-clock edge for every deserialiser of the port, the even instances sample it after their
  bit clock's fall and the odd ones after its rise, so the sampling edges of all bits lie on a 500 ps
  grid, and the 250 ps that the bit clocks spread over (the fine codes) fill half of it. The edge
  then has 250 ps, at most 125 ps on each side at the best placement, before the corners move it
  (tdiv moved 283..482 ps over the corners before, the deserialiser's local clock 213..344 ps).
  The bench's runs that move the word clock 100 ps either way against the bit clocks could not pass
  for both bits at once. Earlier failure notes ("the odd instance's word-clock hold window is under
  100 ps at fast", "word-clock setup margin under 100 ps at the slow corner") met the same sharing
  with one bit and no fine range.
- Cause: the even and the odd instance are one cell on complementary clocks, so on one word-clock
  edge their handovers sit 500 ps apart; nothing inside the cell can tell which of the two it is.
- Fix: div4's word clock is high for 1.5 of its 4 ns (37.5 %; div4's header), and the odd instances
  take it with their ck250 and ck250_b pins exchanged, so their c250 rises at ck250's fall, 1.5 ns
  after the even ones' (half a bit-clock period, modulo the 1 ns bit period): each instance's
  word-clock edge then sits at the same place against its own bit clock, and the fine range leaves
  1000 - 250 = 750 ps for it, 375 ps either side at best. The cell and its ports are unchanged; the
  lane's netlist exchanges the two pins of the odd instance. The logic takes ck250's rising edge
  only. The odd words now change about 1.5 ns after the even ones (0.5 ns before), still more than
  0.8 ns from every ck250 rising edge at either end of the fine range (deser1to4's header).
- Superseded: the exchanged odd wiring made the odd word hold the odd bits one word-bit later than
  the even word (66 wrong bits of 264 in the lane at typical); every instance takes ck250's rising
  edge again, and deser1to4's first word-clock flop r0, on its own clock half a bit period after
  r1's, places the handover between the two instances' edges instead (failure note "deser1to4: the
  exchanged word clock made the odd word hold the odd bits one word-bit late").
