# deser1to4: odd word changed at ck250's rising edge

- Symptom: the first version sampled ck250 through an inverter, so the load enable followed
  ck250's falling edge; the even word changed 460 ps before a ck250 rising edge and the odd
  word 40 ps after one (benches/deser1to4_tb.sp, typical): a logic capturing on ck250 rising
  would have caught the odd word changing.
- Cause: the word changes about 1.5 ns (even) and 2.0 ns (odd) after the ck250 edge that starts
  the load enable; with the falling edge as trigger that puts the changes next to ck250 rising.
- Fix: the word clock is taken through an inverter from ck250_b (so ld follows ck250's rising
  edge); ck250 drives an equal dummy inverter. The words now change 1.45 ns (even) and 1.96 ns
  (odd) after ck250 rising, about 2 ns from the next rising edge.
