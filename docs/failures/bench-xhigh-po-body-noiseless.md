# The kit's xhigh_po resistor body has no thermal noise in ngspice

- Symptom: benches/clkpath_stage_noise.sp read 126 uV rms at clkpi's mixing node with its phase
  drivers held (typical, schematic), where a node of some tens of fF behind resistors alone has
  about sqrt(kT/C), over 300 uV.
- Cause: the kit's sky130_fd_pr__res_xhigh_po models its body as `r = {rbody * f(v(t1,t2), v(sub,r1))}`,
  a resistance that depends on node voltages; ngspice evaluates such a resistor as a behavioural
  element, which has no noise. Only the two head resistors (plain r elements) are noisy.
- Fix: none in the product or the deck (the kit's model is the kit's); the deck's header and the
  clock document state it, with a design-time check: a copy of clkpi with plain resistors of the
  units' values (32 kOhm / f_j) read 343 uV and 0.086 ps at the mixer against 126 uV and 0.032 ps,
  clkpi's total 0.401 against 0.393 ps at typical. clkrx's feedback resistor (the first stage of
  benches/model_clk.sp) is the same kind, so that deck's first-stage noise leaves its body out too.
