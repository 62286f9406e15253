# slicer bench: a slow clock ramp stopped the transient at slow

- Symptom: benches/slicer_tb.sp with its clock ramps at 177 ps (0..100 %, about 106 ps 20..80 %,
  the old clock buffer's edge at slow) stopped at slow in the kickback-on-line transient
  (`tran 1p 20n 0 2p`, 15 kOhm and 1.9 pF per side) with "Timestep too small; time = 1.59115e-08,
  timestep = 2.5e-24: trouble with node vtr5#branch"; every later figure of the run was lost
  (design-time run, extracted slicer; the same transient alone stopped at the same point).
- Cause: a step-control failure at a clock-source breakpoint, not a circuit event. 15.9115 ns is
  where a ramp of the clock source starts (its fall: 0.4115 + 15 + 0.177 + 0.323 ns); Newton did
  not converge at the first step after it, and ngspice cut the step by 8 again and again (303
  iterations at that one time point) down to below its least step: no step size passed the
  convergence test there. The integration method is not the cause: method=gear stopped at the same
  time after the same 8219 time points. Nothing in the circuit moves at that instant (the
  clock flat at vdd, the decision long made).
- Fix: the bench's largest step is 2.5 ps (`set tmx = 2.5p` in its control section, used by every
  transient of 1 ps resolution). The same transient then ran through (8353 time points, no step
  rejected), and the whole bench ran at slow with the 177 ps ramp (4.1 min; tclkq_10mv_ps 379.88
  against 379.88 ps at 2 ps before the stop). At the default 30 ps ramp the 2.5 ps step moved
  none of the slow figures that "The drawn slicer: the StrongARM, its output latch and the trim
  DAC" (section "The drawn slicer against its schematic") prints: tclkq_10mv_ps 358.0 ps, offset
  1.28 mV, code 100000 1.22 mV, hysteresis 2.38 mV, first trim step 1.69 mV, mean step 1.47 mV,
  reach 45.6 mV, 283 fJ a decision, clock pin 26.2 fF (design-time runs, extracted slicer). The
  ramp is now a parameter of the bench (`.param tclk_ramp`, 30 ps by default), and the clk->q the
  glitch rule needs at the clock's real edge comes from benches/slicer_clkq_edge.sp, whose clock is
  shaped by a CMOS driver (no source corner at the slicer's pin); it ran at its 2 ps step through
  all 20 edge and corner points.
- The same kind of stop met the div4 and the deser1to4 benches (their notes on "timestep too
  small"), fixed there by the step or the ramp too; merging breakpoints (`minbreak`, the lane's
  note) made it worse, not better.
