# clkpi: shared phase drivers with separate pull-up and pull-down nodes compressed the weights

- Symptom: the first cut of clkpi (each phase's pmos pulling a node x<p> up and its nmos pulling a node
  y<p> down, each unit slice a pmos switch x<p> -> mix and an nmos switch y<p> -> mix) read steps of
  9.1 .. 29.6 ps at typical (benches/clkpi_tb.sp, schematic, design-time run): about twice the mean at
  the two ends of each quadrant and about 9 ps in its middle; with 10 / 4 um phase devices against
  1.0 / 0.42 um switches the duty was 59..66 %.
- Cause: the phase devices, shared by up to 16 switches, were not much stronger than the switches in
  parallel, so a phase's pull grew less than its number of units (n / (1 + n r)); and x<p> and y<p>
  held their charge when their phase device was off, so a phase with few units first gave back the
  charge on its node (the drain of a 10 .. 40 um device) before it pulled: the first and last units of
  a quadrant moved the crossing by about twice their share, and larger phase devices (40 / 16 um) made
  the stored charge worse (steps 7.4 .. 24 ps).
- Fix: one full inverter a phase (z<p>, driven both ways, nothing stored), each slice a transmission
  gate from z<p> to its unit's node, and each unit's conductance set by a poly resistor between that
  node and mix (the failure note "clkpi: transmission-gate weights differed between the two edges").
