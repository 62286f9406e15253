# mux4to1: 1 GHz latch fed with the wrong polarity

**Symptom.** After the move to C2MOS latches, benches/mux4to1_tb.sp at typical: 43 of 72 bits
wrong, t_mux reading about 1 ns (the crossings no longer matched the expected transitions).

**Cause.** The even-path latch took e_b; a C2MOS latch plus its output inverter is non-inverting,
so el carried e_b and el_b carried e: the even bits left inverted.

**Fix.** el's latch takes e and el_b's latch takes e_b (the odd flops already had three inversions
and were right). 0 wrong bits at every corner since.
