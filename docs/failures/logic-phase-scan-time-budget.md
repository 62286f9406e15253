# logic: the 64-code phase scan's time-outs no longer fit 250 us

- Symptom: with the shared code on the transmit die's phase interpolator (64 codes over one clock
  period, sent over the sideband), the two phase steps take about 14,000 clk125 cycles instead
  of about 4,000 (PHASE 7,000 and REPHASE 7,129 cycles on the stand-in link, `pytest
  tests/test_logic.py`, design-time run), and the sum of the time-out registers' reset values,
  with TO_PHASE raised to 8,960 for each phase step, is 43,552 cycles (348 us) against the 250 us
  of the specification's training row; the worst case on a working route is about 258 us.
- Cause: twice the codes (the scan covers two UI), and each code now waits CPI_SETTLE (48
  cycles) for the sideband to carry the code to the transmit die before its trial's settle
  count; a trial of the scan costs about 105 cycles where it cost 53.
- Fix: none yet. A working route still trains within 250 us (176.2 us on the stand-in's long
  route); the choices that would bring the budget back are a shorter sideband (CPI_SETTLE is a
  register) or a scan of one UI (33 codes: the eye repeats every 32 codes), and both are listed
  in docs/logic.md (section Word counts, settle counts, time-outs and the training time).
