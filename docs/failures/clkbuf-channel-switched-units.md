# clkbuf: delay trim with channel-switched MOS capacitors had too much load when off

- Symptom: a first delay trim built like the slicer's trim DAC (on each of six delay nodes a
  nfet and a pfet gate capacitor per unit, their channels driven to the selecting level, 0.42 x
  0.2 um, 15 units a node) put clkbuf's delay at code 0 at 930 ps against about 300 wanted, with
  steps of about 34 ps, and above code 13 the nodes no longer reached the rails within a half
  period (skew 67 ps at code 14); benches/clkbuf_dly_tb.sp, typical, design-time candidate.
- Cause: an unselected unit is not off: its gate still sees the depletion capacitance to the
  body and the overlaps, a large part of the selected value, so 15 units a node loaded every
  node whatever the code, and the on/off difference left per unit was small.
- Fix: each unit is an nfet switch (0.42 um, minimum) in series with a pfet gate capacitor; an
  off unit adds only the switch's drain junction and overlap (about 0.5 fF). Fewer, larger units:
  an LSB is two units (one on each node of one stage pair) instead of one on every node, five
  units a node. Code 0 then came to 314 ps (before wire estimates) with steps of 17..25 ps.
