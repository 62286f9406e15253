# clkpi: minimum pmos halves in the transmission gates shifted the mixing node at slow_cold

- Symptom: with the transmission gates at nmos 0.42 / pmos 0.42 um (48 kOhm units, 6 / 16 um phase
  drivers), benches/clkpi_tb.sp over codes 0..16 at slow_cold (schematic, design-time run) read steps
  of -1.8 .. 40.5 ps, a duty of 42.0 .. 46.8 % and a skew up to 76 ps, where typical read 11.7 .. 18.0 ps;
  the mixing node's mean sat at 0.72 V against the phase drivers' 0.80 V (vdd 1.71 V).
- Cause: at ss and -40 C a minimum pmos passes a high level only weakly, so a unit whose phase is high
  conducts less than one whose phase is low: the units' weights depend on their phase's level, the
  mixing node's mean falls, and the first inverter reads the wave away from its middle.
- Fix: gates of 0.6 / 1.2 um (the pmos twice the nmos), kept small against the 32 kOhm units.
