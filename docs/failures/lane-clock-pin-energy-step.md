# Lane bench: the clock pins' drive energy moved with the time step

- Symptom: energy_clk_pins_pj (the 4:1 stage's four bench clock pins, counted as the buffers that
  would drive them) read 0.0640 pJ/bit in an 8-word lane run at typical with the bench's 20-ps
  largest step and 0.0594 with a 10-ps one (its positive part summed sample by sample on that
  run's waveform file), the same circuit and sources (design-time runs
  `python -m gapcap.lane --corner typical --words 8 --params tests/cases/model_params_typical.json`,
  extracted slicer, the step changed for the second); energy_clk_q_pins_pj 0.0302 and 0.0297.
  mux4to1's header gives 53 fJ a bit for those four pins (charge over one rising edge, its
  block bench).
  A trial with the bench clocks as B sources with smooth edges (no breakpoints) read 0.1255.
- Cause: the count was vdd x the integral of max(i_pin, 0). Each pin is 50 ohm into a few fF, far
  stiffer than the step; under trapezoidal integration its current rings in sign on the clock's
  levels after each edge, and the positive half of every ring was counted as charge drawn from a
  supply. A real pull-up gives back what the pin returns while it drives it.
- Fix: gapcap.energy.drive_energy_j counts vdd x the signed charge the pin takes over its pull-up
  intervals, read from the pin's own crossings of vdd / 2 (each from an eighth of the low level
  before the rising crossing to an eighth of the high level before the falling one). Read again
  from the same waveform files: 0.05226 pJ/bit at 20 ps, 0.05225 at 10 ps, 0.05194 with the
  smooth-edged trial; energy_pj -0.0117 pJ/bit (-0.5 %) at typical. Tests: a square wave into a
  pin with ringing of whole cycles on its levels, and a kick-back given and taken again while
  high, each C vdd^2 a cycle (tests/test_energy.py).
