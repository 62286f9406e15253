# clkbuf: a thermometer trim of nfet-switched units moved ck/ck_b's crossing with the code

- Symptom: the first thermometer trim (twenty units a phase, each an nfet switch, gate at the
  buffered line, in series with an nfet gate capacitor; odd lines on n1, even lines on n2) held
  ck/ck_b's crossing skew at 2.8 ps at code 0 but let it grow to 7.3 ps at code 20 at typical and
  to 9.5 ps at fast (design-time runs of a static-code copy of benches/clkbuf_dly_tb.sp, one
  code held, two periods read, the drawn slicer's extraction on ck and ck_b). Weighting n2 more
  (5 lines on n1, 15 on n2, sized for equal mean steps) turned the drift over: +8.1 ps at
  typical and +17.8 ps at slow at code 20.
- Cause: an nfet switch lets its capacitor follow a rising node from 0 V but a falling node only
  once the node has dropped below the capacitor's level, about vdd - Vt, so a unit adds more to
  the edge its node rises on than to the one it falls on. With the input complementary, the
  crossing skew is ck's rising delay less its falling delay, and every unit added the same
  sign of difference; n2's units, on a node the trim itself slows, did so the more the code rose.
- Fix: a pfet switch (gate at the line's inverted buffer, dn<k>) has the mirror asymmetry (its
  capacitor follows a falling node from vdd). The lines alternate: odd lines switch through
  nfets, even lines through pfets, and both kinds sit on n1 (lines with k mod 4 = 1, 2) and on
  n2 (k mod 4 = 3, 0), so every pair of lines cancels on its own node. The skew then stayed within
  1.7 ps at codes 0..4 and 20 at slow, within 1.3 ps at codes 0..4 at fast, but reached 5.4 ps
  at code 20 at fast (the same copy): the pairs do not cancel exactly where the trimmed nodes
  are slowest. The final sizes and the delay bench's skew at every code are in
  spice/clkbuf.spice's header.
