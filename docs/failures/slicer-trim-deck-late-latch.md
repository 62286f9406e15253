# model trim deck: the threshold search gave up on the drawn slicer at slow

- Symptom: `make params-slow` on the first extraction of the drawn slicer stopped with "the
  threshold search gave up at trim code 0" in benches/model_slicer_trim.sp; after a first mend,
  at code 23, then code 22; on the redrawn slicer, code 29.
- Cause: the deck takes each threshold from the StrongARM's output difference od and accepts a
  code only when the latch's q agrees with it within 0.75 mV. The drawn slicer at slow resolves
  late near threshold (q still mid-supply close to the end of the clock's high phase) and
  remembers more than the last decision's sign (the size of the decision before moved the
  threshold by over 1.5 mV), so q and od kept disagreeing, and the retries fed od's estimate
  back unchanged.
- Fix: the deck samples od up to 420 ps (was 340 ps); where q disagrees, the test level walks by
  q, 2 DLT a try, and thresholds come from q's bracket; a code still failing is tested 2 and then
  4 times wider; after six tries a code keeps od's estimate and is counted in trim_approx (one
  code of the slow data table). The deck's header has the details; tests/cases/model_params_*.json
  were regenerated with it.
