# clkpi: at slow_cold the duty falls to 40 % and the two edges' steps tilt apart

- Symptom: benches/clkpi_tb.sp at slow_cold (ss, 1.71 V, -40 C; schematic, design-time run of the
  committed netlist) read a duty of 40.2..47.3 % (typical: 49.1..50.9 %), out rising steps growing
  across each quadrant from 10.0 to 23.4 ps and out_b rising steps falling from 22.6 to 4.8 ps
  (typical: 13.1..18.4 and 12.7..17.3 ps), out/out_b skew 6.0 ps and 0.92..1.06 ps/mV of supply
  sensitivity; out_b rising came 85 ps earlier against i's falling crossing than out rising against
  i's rising one (738.6 against 823.1 ps at code 0).
- Cause (read from the figures, not yet from waveforms): the two edges move in opposite directions
  by about the same amount, code by code, which is what a detection level away from the middle of
  mix's swing does to a slow edge: the rising edge is read late and the falling one early, and the
  later phase's share of the crossing grows on one edge and shrinks on the other. At ss and -40 C the
  phase drivers' pmos (16 um) and the transmission gates' pmos halves are weaker against their nmos
  than at typical, so mix's upper half is slower and its swing sits lower against the first
  inverter's threshold, which was sized for 50 % at typical.
- Fix: not made in this round. Ways to try: a detection level that follows mix's own mean (a first
  stage biased at the mean of mix through a large resistor, or a replica of the network at mid
  code), or phase drivers whose pull-up and pull-down track over temperature (a pmos sized for
  slow_cold and a duty trim); each changes the unit weights, which would be fitted again.
- Fix (second iteration): a twin mixer on the complementary phases with its own chain to out_b, and
  cross pairs between the chains, so the duty is set by symmetry rather than by one wave's shape; a
  first stage read at mix's own mean did not fix it (failure note "clkpi: an AC-coupled first stage
  left the slow_cold duty at 40 %"). The figures are in the netlist's header.
