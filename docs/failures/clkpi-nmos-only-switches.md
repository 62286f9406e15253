# clkpi: nmos-only switches passed too low a high level

- Symptom: a second-iteration cut of clkpi with two mixers of nmos-only switches (nfet_01v8_lvt 0.5 /
  0.15 um, gate the code line, no line inverters) into a unit inverter each, 96 (later 64) kOhm unit resistors
  and a slow mixing node (a 7 x 7 um MIM, a time constant of about 400..600 ps) read, in design-time runs of
  benches/clkpi_tb.sp over codes 0..16 (schematic): at typical the unit inputs reached only 1.1 V and
  the mixing node's mean sat at 1.09 V, above the detector's switching level, so out stayed low; with a
  pmos keeper on each unit input and the detector AC-coupled, steps of 2.6..29.9 ps and a skew of up
  to 10.0 ps; at slow_cold the unit inputs reached 0.89 V, the units did not switch fully and out did not toggle.
- Cause: an nmos passes a high level only to its gate less its threshold (with the body effect about
  0.7 V at typical, 0.9 V at slow_cold); the keeper that completes it fights the switch on the falling
  edge, so the units' rising and falling delays differ by corner and the mixing node's mean moves with
  them, away from any fixed detection level.
- Fix: transmission gates again, with one inverter a line for the pmos gates (the lines arrive at the
  block's own levels); the twin mixer kept for the duty.
