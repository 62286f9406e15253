# deser1to4 bench: "timestep too small" at a clock breakpoint

- Symptom: ngspice stopped at 40.5 ns ("Timestep too small ... trouble with node vdo#branch") in
  the first deck of two deserialisers, div4 and clkbuf (typical), with 30 ps clock ramps.
- Cause: a simulator step-control failure at a pulse source's breakpoint; nothing in the
  circuit moved at that time (all waveforms flat when dumped).
- Fix: the bench's clock pulses use 25 ps ramps (0.475 ns flat top); the same deck then ran
  through at all three corners. Not a design change. The same kind of stop met benches/div4_tb.sp
  (see the div4 note on it).
