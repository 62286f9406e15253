# clkpi: a slow two-pole filter after the summing node remembered the previous code

- Symptom: a third-attempt cut of clkpi with equal unit weights and the slewing done after the sum
  (16 x 64 kOhm units into mix with a 5 x 5 um MIM, then a diffusion resistor, 1 x 33 um, into a
  second 5 x 5 um MIM, each pole meant to be about 250 ps) read, in design-time runs of
  benches/clkpi_tb.sp over codes 0..16 at typical (schematic): an i -> out delay of 793..859 ps,
  steps alternating window by window between -28.8 and +65.6 ps, a duty of 32..44 % and a skew up to
  151 ps; the second node swung only 0.32..0.46 V (0.69..1.08 V), and with a cross pair on the first
  stage's output the chain latched and out stopped.
- Cause: two things. (1) A low-pass after the switches passes the slow part of a code change (one
  unit's input moves by vdd/16 for up to a quarter period) while it attenuates the 1 GHz wave itself,
  so a code change is still visible a nanosecond later: the bench's windows switch alternately 0.55 ns
  and 1.05 ns before the edge they read (3.5 ns windows on a 1 ns clock), and the two sets read
  different fractions of the previous code. (2) The swing left at the second node was small against
  the first inverter's offset from the wave's mean, so the crossing moved with each code's amplitude.
  The two poles were also slower than their MIMs alone give: the 33 um2 diffusion resistor adds
  its junction capacitance to both nodes.
- Fix: much lighter filtering (the units 32 kOhm, a 3 x 3 um MIM at mix, a 0.5 x 14 um diffusion
  resistor and a 3 x 3 um MIM after it: time constants of roughly 60 and 100 ps, estimated from the
  parts), which left the second node's swing near 1 V and the window-to-window alternation small
  (steps 13.1 .. 16.8 ps over every code at typical). The linearity it gives
  is then set partly by the phase drivers' own edges (the attempt note for this interpolator's third
  attempt).
