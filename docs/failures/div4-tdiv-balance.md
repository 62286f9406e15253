# div4: tdiv too short for the odd deserialiser's word-clock hold

- Symptom: with two output inverters, tdiv was 270 ps (ck250 rising) / 311 ps (falling); in
  benches/deser1to4_tb.sp the odd instance's word-clock sampling flop saw ck250's edge only
  178 ps after its sampling edge (hold window), the even one 304 ps before its own (setup window).
- Cause: the two deserialisers sample ck250 on bit-clock edges 500 ps apart (even: ck falling,
  odd: ck rising); ck250's edge must sit mid-way, i.e. tdiv about 250 ps plus the
  deserialiser's local clock delay (about 160 ps) minus its ck250 input inverter.
- Fix: four output stages, the second with L = 0.3 um: tdiv = 350 ps at typical; windows
  220 ps (odd hold) and 264 ps (even setup) before the wire estimate in deser1to4.
- As built now (the second stage at L = 0.35 um, Wp/Wn = 4.3, and the reset synchroniser, which
  leaves the output path alone), schematic, typical / slow / fast: tdiv 366.8 / 482.2 / 282.5 ps
  (benches/div4_tb.sp's release sweep, clkbuf from a 1 GHz source) and 364.6 / 479.2 / 281.3 ps
  (benches/clkpath_tb.sp, the 250 mV forwarded clock through clkrx). In benches/deser1to4_tb.sp
  at typical (tdiv 370.1 ps there; the deserialiser now takes ck250 on its own word clock,
  91 ps after its bit clock) the word-clock windows are 355 ps (even setup) and 130 ps (odd
  hold), within 1.5 ps of the same bench with the div4 of before the synchroniser, and every run
  of that bench (nominal, ck250 and data 100 ps late, 100 ps early, slow clock-to-q 100 ps late)
  gave 0 wrong bits with either.
