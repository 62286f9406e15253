# clkbuf step bench: the transient stopped at 31.5 ns with a time step too small

- Symptom: the first runs of the 21-code benches/clkbuf_step_tb.sp at slow and at typical both
  stopped at 31.5 ns ("Timestep too small ... trouble with node vslc_n#branch"), and the deck's
  edge count then looped on a failed `meas` that kept its old value, so the run never ended
  (design-time runs, stopped by hand).
- Cause: at 31.5 ns a code line's change (a breakpoint of its source, on the 1.1 ns grid from
  4 ns) fell on the clock source's own breakpoint (in starts to rise at 0.5 ns + k ns) while the
  odd slicer regenerated; ngspice could not place a step there. That both corners stopped at the
  same instant points at the coinciding breakpoints rather than at the circuit; it was not
  looked into further.
- Fix: every code-line change moved 13 ps later (4.013 ns + 1.1 ns x i, the same ten phases), and
  the edge loops stop when a `meas` returns no later edge instead of looping; the rerun at slow
  passed 31.5 ns.
