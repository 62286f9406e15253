# Margin: an instant inside the eye read outside it, wrapped about the pulse centre

**Symptom.** At fast (the parameter file tests/cases/model_params_fast.json, long route, trained
codes cs 11, gm 4, rl 4, trims 33 / 33, fine code 8), `margin_estimate` gave -0.306 UI at the shared
code 26 and -0.120 UI at code 31, for instants 0.292 and 0.105 UI inside the 1e-12 opening;
LinkModel decided 3,780 bits at each of the two codes without an error (seed 1, 500 words, the
first 200 bits left out). hot_cold and `model_eye_full` read the
instants the same way.

**Cause.** Each instant was reduced by whole UIs to within half a UI of the data pulse's centre
t_mid (the midpoint of its main lobe), not of the eye. At fast the eye's open interval is centred
a third of a UI after t_mid (the opening -0.163 .. +0.829 UI), so an instant more than half a UI
after t_mid, still inside the eye, wrapped to the bit before and was measured against the wrong
edge.

**Fix.** `gapcap.margin.opening(..., periodic=True)` takes the opening around the lowest BER of
the central UI (the model's bathtub repeats every UI) and reduces the instant to within half a
UI of the opening's centre; `model_eye_full` reduces each instant about the centre of the eye's
open interval at 0 V (gapcap.eye now gives the run's ends). The two cases read +0.293 and +0.106
UI. Tests: tests/test_margin.py (a periodic bathtub with its opening a third of a UI off either
side, instants in the outer third on each side; the fast case at 0.38 UI after and 0.30 UI before
the opening's centre), tests/test_model.py (the eye's instants at the same offsets, the opening
worked by hand).
