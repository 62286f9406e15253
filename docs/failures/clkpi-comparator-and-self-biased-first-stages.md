# clkpi: a comparator first stage and a self-biased first stage did not centre the duty

- Symptom: two ways to read the mixed wave at its middle instead of at the first inverter's threshold,
  in the third attempt's chain (benches/clkpi_tb.sp, codes 0..16, schematic, design-time runs):
  - a five-transistor comparator a side (nmos pair 1 / 0.3 um on mf and mfb, tail 1 / 0.5 um with its
    gate at vdd, pmos mirror 1 / 0.3 um), out from its output through one inverter: duty 54.6 .. 55.0 %
    and skew 50 ps at typical, 56.5 .. 59.5 % and 89 ps at slow_cold (with pair, tail and mirror at
    2 um: 52.8 .. 53.6 % and 35 ps at slow_cold);
  - each first inverter AC-coupled from its filter node through a 3 x 3 um MIM and biased at its own
    threshold through a 500 kOhm poly resistor to its output: steps alternating window by window
    (13.8 .. 17.7 ps at typical, 5.6 .. 22.7 ps at slow_cold) and skews of 20.7 / 27.1 ps.
- Cause: the comparator's output rises through its mirror and falls through its tail, at different
  rates, so its own two delays differ by several per cent of the period; the self-bias settles with
  R C = 500 kOhm x 20 fF, about 10 ns, so each 3.5 ns window of the bench reads a bias still moving
  from the code and supply before.
- Fix: neither kept; the plain inverter, its pmos sized to centre the duty at typical. The skew left
  is in the attempt note.
