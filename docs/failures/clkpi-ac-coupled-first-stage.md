# clkpi: an AC-coupled first stage left the slow_cold duty at 40 %

- Symptom: the first iteration's single mixer with its first inverter fed through a MIM (4.5 x 4.5 um)
  from mix and biased through 100 kOhm at the switching level of a shorted replica of it read a duty of
  39.9..45.2 % at slow_cold, 46.5..48.4 % at typical and 44.7..47.7 % at fast over codes 0..16
  (benches/clkpi_tb.sp, schematic, design-time runs), against 40.2..47.3 % at slow_cold DC-coupled.
- Cause: the detection level was not the error. mix's rising edge (phase drivers' pmos, the gates'
  pmos halves) and its falling edge have different shapes, and differently at each corner, so a wave
  read at its own mean still has unequal high and low times; the coupling also removed the typical
  corner's trim (the first inverter's pmos had been sized for 50 % there).
- Fix: a second, equal mixer on the complementary phases (unit j on p_j + 2) with its own equal chain to
  out_b, and cross-coupled pairs between the two chains: mixer B carries mixer A's wave half a period
  later, so the duty comes out at 50 % by symmetry (49.2..50.2 % over codes 0..16 at typical, slow_cold
  and fast in the same runs).
