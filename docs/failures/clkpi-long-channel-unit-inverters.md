# clkpi: long-channel unit inverters into a shared node tilted the steps and stopped at slow_cold

- Symptom: a design-time cut outside the generated slices, with each unit's poly resistor replaced by
  a slew-limited unit inverter (nmos 0.42 / 1 um, pmos 1 / 1 um) from the unit's node m<j> into the shared
  node (a 3 x 3 um MIM), and three stages to out, read steps of 0.8 .. 26.0 ps across the first quadrant,
  a duty of 52.4 .. 56.4 % and 3.3 pJ/ns at typical, and at slow_cold out lost edges from code 9 on
  (benches/clkpi_tb.sp, codes 0..16, schematic, design-time runs).
- Cause: the sixteen unit inverters fight one another on the shared node; an inverter's current falls
  as the node nears the level it pulls to, so the units on the later phase gain weight only once the
  node has left the earlier phase's rail, and the shared node's edge is neither a ramp of fixed slope
  nor linear in the number of units. At slow_cold the weak units left the node near the chain's
  threshold.
- Fix: not made (the cut was a test of the direction a fourth attempt would take). A per-unit driver
  needs its output current set by a source, not by a long channel, and the generator's slices to write it.
