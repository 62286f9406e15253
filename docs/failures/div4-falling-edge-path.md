# div4: ck250's falling edge 71 ps later than its rising edge

- Symptom: the first cut of the 37.5 % word clock (ck250 = b and a2, a2 = a retimed on ck falling)
  gave tdiv 538 ps for the rising edge (from the spine's rising edge) and 609 ps for the falling
  edge (from the spine's falling edge), so the duty was 39.1 % instead of 37.5 % (a design-time
  deck of clkspine and div4 at typical).
- Cause: the rising edge starts from b's q rising, the falling edge from a2's q falling; the
  master-slave flop's q falls later than it rises (its slave node is the transmission gate's, and
  each output node carries a NAND and a NOR gate).
- Fix: a2 takes not a (a_qb) and the gates take not a2, so the falling edge starts from a2's q
  rising, the same transition as b's: 537 / 542 ps, duty 37.5 % in the same deck.
