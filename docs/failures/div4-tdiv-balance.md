# div4: tdiv too short for the odd deserialiser's word-clock hold

- Symptom: with two output inverters, tdiv was 270 ps (ck250 rising) / 311 ps (falling); in
  benches/deser1to4_tb.sp the odd instance's word-clock sampling flop saw ck250's edge only
  178 ps after its sampling edge (hold window), the even one 304 ps before its own (setup window).
- Cause: the two deserialisers sample ck250 on bit-clock edges 500 ps apart (even: ck falling,
  odd: ck rising); ck250's edge must sit mid-way, i.e. tdiv about 250 ps plus the
  deserialiser's local clock delay (about 160 ps) minus its ck250 input inverter.
- Fix: four output stages, the second with L = 0.3 um: tdiv = 350 ps at typical; windows
  220 ps (odd hold) and 264 ps (even setup) before the wire estimate in deser1to4.
