# clkrx: a third stage pair to unload stage 2 tripled its own skew

- Symptom: a design-time copy of clkrx with a third low-Vt stage pair (a 2x copy of stage 2,
  2.3/5.52 um, crossed so that out still follows in_p; stage 2 left with 2 fF) gave a skew at the
  spine's far end of 15.13 / 16.49 / 12.32 / 24.82 ps at typical / slow / fast / slow_cold
  (benches/clkspine_tb.sp with the three-stage spine driver, design-time runs, schematic), against
  10.7 / 26.7 / 3.0 / 6.2 ps, and 32 ps more delay at typical. On benches/clkrx_temp_tb.sp clkrx's
  own skew became 7.4..33.7 ps (30.2 ps at ss 105 C, 250 mV, against 11.3) and out's duty
  50.7..53.4 %, with 1.2..1.8x the idle current.
- Cause: the third inverter makes clkrx's chain odd. Its rising and falling delays differ, and
  with three inversions one phase's edge takes two pull-ups and a pull-down, the other's the
  reverse, so the stage's imbalance goes straight into out/out_b; the lighter load on stage 2 was
  worth far less. Its input also sits at its trip point with no clock, as stage 2's does, hence
  the idle current.
- Fix: not kept; spice/clkrx.spice is unchanged. The skew was taken out in the spine driver
  instead, with an even number of inversions (failure note "clkspine: out/out_b crossing skew from
  the driver's odd number of inversions").
