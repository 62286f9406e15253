# div4: reset release taken straight into the counter

- Symptom: div4's header asked that rst change at least 200 ps away from a ck rising edge (NOR
  delay plus the counter flop's setup), but rst comes from outside the received clock's domain,
  so nothing keeps that distance. A sweep of the former div4 (benches/div4_tb.sp's release
  sweep, 40 releases 25 ps apart over one ck period, with the former div4.spice in place of the
  new one; typical, schematic) gave ck250 in the right phase at every release (its first rise
  within 0.004 ps of the settled tdiv, no runt), but the release was decided by counter flop a
  itself, through its NOR gate: releases 2 to 127 ps before a ck edge were taken by the next
  edge (3 edges to ck250's first rise instead of 2), and a release inside that flop's window
  leaves a resolving while its output feeds flop b's input one period later.
- Cause: the reset was synchronous only in that it acted at ck edges: rst went straight into
  the NOR gates at the counter's D inputs, so an asynchronous release reached a counter flop's
  setup window, and the time a near-tie had to resolve was one period less the NOR and the
  next flop's setup.
- Fix: a two-flop synchroniser on ck inside div4 (r1, r2: the counter's own static flop, 32
  transistors; div4 now has 94): rst_s, r2's q, changes only clock-to-q after a ck edge, and a
  near-tie at r1 has a whole ck period to resolve before r2 takes it. benches/div4_tb.sp now
  sweeps the release over a ck period in 25 ps steps and bisects r1's decision point to 1.5 fs:
  0 bad runs of 40 + 14 at typical, slow and fast (schematic); ck250 rises tdiv after the 4th ck
  edge after the release (the 5th when the release falls in r1's window, 28..53 ps before the
  edge at typical, 49..74 ps at slow, 18..43 ps at fast), its first rise within 0.01 ps of the
  settled tdiv; r1 settled at most 382 / 496 / 237 ps after its edge (typical / slow / fast)
  at the bisection's end. Costs: two ck periods more from the release to ck250's first rise,
  rst must span a ck rising edge, and the synchroniser's clock pins add to clkbuf's load (see
  div4's header). Which of two edges takes a release near a tie is still either: no circuit can
  remove that choice; it moves the word alignment, which the lane finds.
