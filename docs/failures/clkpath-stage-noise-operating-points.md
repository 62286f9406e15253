# clkpath_stage_noise: operating points at the stages' switching points did not converge

- Symptom: in the first versions of benches/clkpath_stage_noise.sp (design-time runs, schematic),
  holding a stage's input at its switching level left ngspice's operating point to gmin stepping,
  true gmin stepping and source stepping, all failed, then a transient operating point of minutes:
  at clkspine's stage 1 (typical), whose outputs carry a cross-coupled pair; in the DC sweep of
  clkbuf's first stage once its input passed 1.205 V (typical) and 1.12 V (slow); at clkspine's
  driver (slow). The first full run at typical was stopped there.
- Cause: a stage held at its switching point leaves everything after it near its own trip point
  too (a chain of high-gain stages, ill-conditioned), and so does clkrx before it (it self-biases
  at its trip point). A cross-coupled pair with both sides at one level sits at a latch's
  metastable point. clkbuf's trim capacitors behind an off switch, or behind a pfet switch whose
  node is below its threshold, float at DC. div4, clocked by a spine parked mid-rail, is a loop of
  half-open latches.
- Fix (the deck as kept): the next stage's outputs are pinned at their own switching level and the
  stage after that at 0 V; for receive levels after the first, clkrx's first-stage outputs are held
  at 0.3 V; a cross-coupled stage is read one side at a time with the other side's output tied to
  the hold; every node has 1 GOhm to ground (`.options rshunt`); the DC sweeps cover 0.7..1.05 V;
  div4 is held in reset for the DC analyses. Every corner then ran through (fast still needs gmin
  stepping at most sweep points: 21.5 CPU-min against about 7 elsewhere).
