# clkpi: the output splitter's latch loaded the mixing node's first inverter

- Symptom: with the splitter (an inverter and an always-on transmission gate into a cross-coupled
  pair) taken straight off the mixing node's first inverter a, a changed state only when mix had
  reached about 1.3 V rising and 0.55 V falling (waveform of a design-time run at typical, code 0);
  the steps and the duty moved strongly with that inverter's size (1.0 -> 1.6 um of nmos: duty 46 ->
  55 %, the rising edge's steps from 14..16 ps to 12..22 ps), and a stronger cross pair (1 / 2.5 um)
  latched and stopped out.
- Cause: the transmission gate connects a to one side of the cross-coupled pair, so the latch held a
  against its own inverter, which had only mix's slow edge at its input: a Schmitt trigger, whose two
  switching levels lay where mix's edges curve, and different for the two edges.
- Fix: a second pre-driver (a -> c, 1.2 / 3 um) between a and the splitter, so that the latch loads
  a node with a fast edge; a then switches at its own threshold, and its size sets the duty (2.6 um of
  pmos: 49.8..51.6 % over one quadrant at typical, design-time run) without the hysteresis.
