# lane bench: merging source breakpoints stopped the transient

- Symptom: an 8-word lane run at typical with the final settings and `minbreak=35p` added to the
  options stopped at 48.2 ns with "Timestep too small ... timestep = -2.9375e-12".
- Cause: with minbreak above the bench ramps' 30 ps, ngspice merges each ramp's end breakpoint
  into its start, and its step control then met a breakpoint behind the current time (a
  negative step). The aim was fewer restarts of the step at the bench sources' edges.
- Fix: not adopted; the lane keeps ngspice's default minbreak. The run was one of the settings
  tried for the simulation cost and is listed with them.
