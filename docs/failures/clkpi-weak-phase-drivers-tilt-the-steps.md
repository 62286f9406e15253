# clkpi: weak phase drivers tilted the steps across each quadrant

- Symptom: with equal unit weights (16 units of 48 kOhm on each mixing node, transmission gates 0.42 /
  0.84 um), the steps across a quadrant grew steadily with the code: 8.8 .. 23.1 ps with phase drivers
  of 2 / 5 um, 11.2 .. 19.1 ps with 3 / 8 um, against 13.3 .. 17.5 ps with 6 / 16 um (benches/clkpi_tb.sp,
  codes 0..16, typical, schematic, design-time runs).
- Cause: each phase driver z<p> feeds every unit on its phase through that unit's resistor, so its load
  and its edge depend on how many units it carries; the later phase's edge slows as it gains units,
  and a unit added late in the quadrant moves the crossing further than one added early. Larger
  transmission gates (0.84 / 1.68 um, with 3 / 8 um drivers) made it worse (7.5 .. 23.0 ps), which fits
  the same cause: they add capacitance on z<p>.
- Fix: phase drivers of 6 / 16 um, several times stronger than the sixteen units they can carry,
  and transmission gates of 0.6 / 1.2 um.
