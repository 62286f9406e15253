# clkpi: a cross pair on the first stage's output latched, or bunched the steps at slow_cold

- Symptom: in the third attempt's short chain (mixing node -> first inverter a -> out), a cross pair
  between a and ab of 0.42 / 0.84 um: with the first inverter at 0.5 / 1.2 um and a 0.32 V swing at its
  input, a stayed low and out stopped (typical); with a 0.8 / 1.5 um first inverter, a 1 V swing and the
  pair at l = 0.3 um, typical read steps of 12.3 .. 16.6 ps but slow_cold read 2.1 .. 27.0 ps
  (benches/clkpi_tb.sp, codes 0..16, schematic, design-time runs).
- Cause: a latch at the output of a stage whose input is a slow ramp holds its state until the input
  has moved well past the inverter's threshold: a hysteresis whose two levels depend on how steep the
  mixed wave is at each code, so the crossings bunch at one end of the quadrant; at slow_cold the
  first inverter's gain is lowest and the pair wins most.
- Fix: no pair at a; one cross pair at out and out_b only (0.6 / 1.5 um against the 1.2 / 3 um output
  inverters). The out/out_b skew this leaves is in the attempt note.
