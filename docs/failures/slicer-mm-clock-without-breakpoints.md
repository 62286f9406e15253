# slicer_mm: a clock without breakpoints and a 25-ps step moved the figures

- Symptom 1: benches/slicer_mm.sp with its clock made by a B source (the same 58-ps ramps,
  `v = {vdd}*pwl(phase of the 1-ns cycle, ...)`, so that ngspice registers no breakpoints and does
  not cut its step to a tenth at the ramps' four corners a cycle) took 19 202 Newton iterations
  and 5 335 time points instead of 23 762 and 6 741 on typical sample 1 (the deck of 100
  decisions, its signoff run deck by hand), but its thresholds moved: sample 1's trimmed
  threshold after a 1 by one step of the read (-2.002 against -1.904 mV), sample 19's raw
  thresholds by +0.10 and +0.20 mV. With a 25-ps step as well (16 002 iterations on sample 1,
  its figures unchanged), 30 samples at typical with the cheaper reads of the deck gave 3 trim
  codes of 30 changed (samples 8, 16, 18) and raw thresholds up to 0.29 mV off
  (`signoff sim signoff/gapcap.toml slicer_mm --corner typical -j 1`).
- Cause 1: the step straddles the ramps' corners instead of landing on them, so the clock that
  the latch integrates against is not quite the stated one, and the threshold follows the clock
  edge at the 0.1-mV level; the pulse source at a 10-ps step read sample 19's raw thresholds as
  at 20 ps, so the pulse source's figures are the accurate ones.
- Symptom 2: with the B-source clock the operating point at the first trial's code (t = +31)
  needed gmin stepping and converged to a state with x_p at 0.37 V and q at 0.78 V while the
  clock was low (every precharge device on); the same clock as a plain source converged
  directly, to x_p = q = vdd. Any B source in the clock's place did this, even `v = 0*time`.
  A `.nodeset` of the precharged state (x_p, x_n, o_p, o_n, q at vdd, q_b at 0) gave the right
  point.
- Symptom 3: the pulse clock with a 25-ps step (20 680 iterations on sample 1, -13 %) changed
  typical sample 8's trim code from 39 to 38 (t = -7 to -6): that sample's trial at t = -7
  sits within about 0.1 mV of zero at the idle level, so any change of the transient's accuracy
  turns it.
- Fix: the clock stays the pulse source and the step 20 ps; the deck is cheaper by fewer
  decisions instead (docs/slicer.md, "The bench's cost"). Other step controls were tried on
  sample 1 with the B-source clock and not kept: a 100-ps step with trtol 1 (20 681 iterations
  against 19 202 at its 20-ps step: the truncation error asks for small steps wherever the latch
  moves), trtol 2 (trimmed thresholds 0.3-0.5 mV off) and 3 (a code changed), ngspice's default
  trtol of 7 at 100 ps (the decisions stepped over, the read failed), and an isolated capacitor
  driven by a windowed sine or exponential, or an XSPICE oscillator, to hold the step small in
  the evaluation phase alone (none held the step where it was meant to).
