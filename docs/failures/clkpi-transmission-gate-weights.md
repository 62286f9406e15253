# clkpi: transmission-gate weights differed between the two edges

- Symptom: with each unit's weight set by its transmission gates alone (z<p> -> mix), unit widths
  scaled to flatten out's rising steps (to 14.0..16.2 ps over a quadrant at typical) left out_b's
  rising steps (mix falling) at 8.7..30.0 ps (benches/clkpi_tb.sp one quadrant, design-time runs);
  with equal units the two edges' curves already differed (rising 8.6..28.1, falling 13.0..20.8 ps).
- Cause: a transmission gate's conductance depends on the levels it passes (its nmos turns off near
  vdd, its pmos near vss), so the units that still hold mix at its old level and those that pull it to
  the new one have different strengths on a rising and on a falling edge; one set of widths can't
  correct both edges, and the phase drivers, loaded by the gates' low resistance (about 140 ohm for 16
  units against 300..900 ohm of driver), were pulled towards each other through mix.
- Fix: a poly resistor in each unit between its gates' node and mix (xhigh_po, 32 kOhm / f_j, many
  times a gate's 2 kOhm): a unit is then nearly a linear conductance on both edges, and the network
  loads the phase drivers less. With equal units both edges read 13.4..20.6 and 7.2..20.6 ps; unit
  weights f_j fitted to the mean of the two edges' curves then gave 13.2..17.5 and 12.2..17.4 ps at
  typical (design-time runs).
