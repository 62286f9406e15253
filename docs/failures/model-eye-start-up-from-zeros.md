# Link model: its eye measured the line's start-up from a run of zeros, not the circuit

**Symptom.** The model's eye height read 4.4 to 4.7 % below the lane's at typical and slow and
18.4 % below at slow_cold (the row model_agreement_long in the CI run of 1ac282c: 183.7 mV and
0.862 UI against the lane's 225.0 mV and 0.969 UI), and the disagreement had been put down to
rxterm's high-resistance poly halving in the cold.

**Cause.** `waveform_v` held the line at 504 UI of zeros before bit 0, and `model_eye` skips 24
bits (12 ns). The capacitive driver's edge swing is set by Cs against the line's capacitance and
its DC level by G RL; where the two are not balanced the pulse has a long tail of the other sign
that decays with the line's slow pole RL x Cwire, 19 to 39 ns at the trained codes. From a 0's DC
level the first compared bits still carried half or more of that offset, and it closed the eye by
the tail's weight: most at slow_cold, where G RL is about a third of the other corners' and the
tail the heaviest. The lane's compared bits see a line that has settled to the data; the model's
did not. The pad bench held its data at 0 from its operating point, so it measured the same
start-up on the short route (its eye at typical 423.8 mV from zeros, 468.8 mV from a line at rest,
design-time run of its transient at the CI run's codes).

**Fix.** `waveform_v` takes the bits before bit 0 from a history, by default the sent pattern's
own period continued backwards (`history="periodic"`), so the line enters bit 0 in the pattern's
periodic steady state; `"zeros"` and `"rest"` remain for a bench that starts elsewhere. The model
then agrees with the lane within 2.8 % and 0.008 UI at the four corners (docs/model.md, "The
lane"). The pad bench holds capdrv's idle at 1 until bit 0's source edge, so its line starts at
rest and its compared bits see the data's settled state. Tests: tests/test_model.py (a slow
single-pole line's steady-state level, from the periodic history and not from zeros; the
history's symbols).
