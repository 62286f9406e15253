# clkspine: out/out_b crossing skew 27 ps at slow, most of it from clkrx

- Symptom: benches/clkspine_tb.sp at slow (schematic) gave skew_far = 26.6 ps (out rising against
  out_b falling at vdd/2 at the spine's far end), 19.4 ps at tt 105 C, against 1.8..6.2 ps at
  typical, fast and slow_cold.
- Cause: clkrx's own out/out_b crossings are 18.6 ps apart at slow with the spine driver's first
  stage (2/4.8 um a phase) as its load (a debug deck of clkrx and clkspine at slow, each node's
  crossing read); the driver adds about 2 ps. clkrx's header gives 0.4..4.5 ps with one
  1/2 um inverter as its load.
- Tried: a weak cross pair at the driver's first nodes (n0/n0_b) instead of n1/n1_b: 18.2 ps
  (0.42/0.84 um) and 14.5 ps (0.7/1.6 um) at slow, for 7 and 16 ps more delay; a first stage of
  1/2.4 um: clkrx's skew 11.7 ps at slow, the total 15.9 ps, for 45 ps more delay.
- Fix: not made here: the cross pair stays on n1/n1_b. The skew is clkrx's at this load; clkbuf's
  own cross pair follows the spine in each bit. A fix belongs in clkrx's output stage.
