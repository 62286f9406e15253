# deser1to4: the exchanged word clock made the odd word hold the odd bits one word-bit late

- Symptom: with the odd deserialiser of each bit taking ck250 and ck250_b exchanged (so that it
  handed over on ck250's fall, 1.5 ns after the even one), the lane bench at typical gave 66 wrong
  bits of 264 with a wide-open eye: the even words came out at a lag of 10 half-stream bits and the
  odd words at 9 (design-time lane run), so the two halves did not interleave into the sent stream.
- Cause: benches/deser1to4_tb.sp checked each instance's alignment alone, each at its own word
  time (its own ld rising), and found 21 (even) and 22 (odd), which it took as fine. An instance's
  alignment read at its own word time says nothing about whether the even and odd words that the
  logic takes together on one ck250 edge hold the bits of one stretch of the stream. The odd
  instance's handover on ck250's fall came 1.5 ns after the even one's, where its own sampling
  edge one bit later than the even one's (in the sent order) took the word, so the odd word held
  the odd bits one word-bit later than the even word did.
- Fix, in two parts:
  - The lane's netlist connects the odd deserialiser in order again (ck250 on ck250, ck250_b on
    ck250_b): every instance takes ck250's rising edge. The bench wires its four instances the
    same way and now samples all four instances' words at the same instants, ck250's rising
    crossings (the logic's edge), and prints each one's lag there and whether each bit's even and
    odd words share one lag with no wrong bits (interleave_ok_bit<n>).
  - With one rising edge for both instances, a bit's two words have the same lag only when c250's
    edge falls after the odd instance's sampling edge and before the even one's. With clkbuf's
    real delays (codes 0 and 20 at each corner, clkbuf's header) the former sampling edge, r1 at
    ckwn, 91 ps after ckn at typical, put c250 10.9 ps before the odd instance's edge of bit 0 (its
    setup window; 112.4 ps for bit 1), on the wrong side of it: bit 1's odd word came out at lag
    24 at ck250 against its even word's 25, and bit 0's at 25 / 25 only by those 10.9 ps
    (benches/deser1to4_tb.sp with the former netlist, typical, schematic, design-time run). A new
    first flop r0 now takes c250 on its own clock g0, half a bit period and about 0.14 ns after r1's
    edge (0.73 ns after ckn rising at typical, 0.84 at slow), and r1 takes r0: the handover is
    moved by the half bit period, which does not change with the corner, and a short CMOS delay,
    to mid-way between the two instances' edges. Both instances gain the same one bit of latency.
    Figures per corner in deser1to4's header (Timing margins).
- A second failure on the way: r0's clock inverter first had both devices 1.3 um long; g0a then rose
  so slowly that g0 stayed high for about 0.8 ns of each 1 ns at slow_cold, r0's master was open
  for only 196 ps, and bit 0's even copy loaded some words one bit period late (6 wrong bits of 32;
  typical, slow and fast were right). Its pfet is now short (only g0a's falling edge sets r0's
  edge), and slow_cold gives no wrong bits (deser1to4's header, Timing margins and Sizing).
