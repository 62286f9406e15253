# seq: the step's status a cycle ahead of the registered codes

- Symptom: with the sequencer's code outputs registered (the note "flow: setup slack negative at
  the slow corner", third attempt) but step_o still combinational from the state,
  `pytest tests/test_logic.py` failed all five cases of test_phase_picks_centre_of_window: the
  bench's trace showed the first cycle of SEARCH at the last phase trial's delay code (15, or
  the window's last code), not the centre the phase step had chosen.
- Cause: step_o changed at the edge that entered SEARCH, dly_o one cycle later from its new
  register, so for one cycle the ports named SEARCH beside the previous step's delay code. The
  codes and the status a host reads together were out of step.
- Fix (rtl/seq.sv): step, done, fail, the failed step and the reason pass the same register
  stage as the codes. The phase tests and the rest of tests/test_logic.py pass; the logic
  bench's training times grow by the one cycle of done_o.
