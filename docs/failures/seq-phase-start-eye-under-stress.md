# seq: PHASE failed where the start codes' eye was smaller than the stressed threshold

Symptom: `test_walk_climbs_past_the_window` (tests/test_logic.py: TableLink from cs 4, a 30 mV
main cursor with no ISI) failed in PHASE with reason 6, "no eye edge", on the first RTL of the
32-code scan, which has a single scan at the stressed threshold (`pytest -x tests/test_logic.py`
on the working tree before b96670f).

Cause: PHASE runs at the start codes (CODES, the route's presets), before the emphasis search.
Their eye can be smaller than the stress (16 steps there, 32 mV on the stand-in's 2 mV a step):
every code then errs, and the scan has no error-free code to centre on. The 16-code scan before
had a first pass at the calibrated threshold, whose all-free run it fell back on.

Fix: in PHASE, a scan with no error-free code keeps the code that ALIGN locked at (at the
calibrated threshold, so inside the eye) for SEARCH, with RES_PHASE's rule 0; REPHASE, at the
chosen codes, still fails with reason 6 there. The test then trains to DONE (cs 8); a link that
flips one decision in 64 at every code now fails in SEARCH ("no code error-free") instead of in
PHASE, and `test_phase_no_error_free_code_keeps_align_code` states it.
