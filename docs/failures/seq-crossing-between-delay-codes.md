# seq: a data crossing between two delay codes

Symptom: in the clean-clone CI run of 0c9001d the lane at slow missed sample_margin_long,
0.143 UI against at least 0.25 (the model's 1e-12 estimate there 0.142 UI): training had set the
delay code to 7, where the CI run of b5fb42a had set 4 (0.275 UI). Both runs' model parameters at
slow differ by less than a picosecond in the clock path.

Cause: the clock-phase step (PHASE, REPHASE) scans the delay code at the calibrated threshold and
takes the centre of the longest error-free run. The checker is self-synchronising, so a code
whose sampling instant has moved past a data crossing reads error-free again (both slicers take
the next bit, a one-bit shift of a good PRBS7 stream); only a code whose instant lies on the
crossing reads errors. On the long route the crossings spread over about 0.02 UI (the eye is
0.98 UI wide), and a delay step is 0.036 to 0.055 UI: a crossing can fall between two codes. At
slow, with the clock's rising edge 0.4 ps later and its falling edge 0.6 ps earlier (the clock
deck on the running line, 0c9001d, against the source-driven one before), no code landed on the
crossing, all sixteen read error-free and the pick was the range's centre, 7, 0.14 UI before the
next crossing. Runs of the logic on the model (`python -m gapcap.training --route long`, seed 1,
the CI run's slow parameters): delay code 7; with the clock fields of the parameters before, 4.

Fix: the scan runs at a stressed threshold, the trims 16 steps above the calibrated ones
(rtl/seq.sv, PhStress; about 22 to 29 mV): the scan's closed zone at a crossing then spans the
crossings' spread plus twice 16 steps over the line's slope there, wider than a delay step, so a
crossing inside the range always ends the error-free run. The same runs with it: slow delay code
4 on both parameter files (model margin 0.273 UI), slow_cold 9 (0.362 UI, 8 before: 0.312 UI),
typical and fast 7 as before (the eye is wider than the range there: every code error-free, the
centre taken), training within 1 us of before. The REPHASE after the search uses the same
stress; the final check runs at the calibrated threshold.
