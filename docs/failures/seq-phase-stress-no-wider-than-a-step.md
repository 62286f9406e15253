# seq: the phase scan's stress of 16 steps widened a crossing's zone to no more than a delay step

Symptom: with the shared delay code (32 codes, at most 0.05 UI a code) the phase scan's stressed
threshold, 16 steps above the calibrated trims (PhStress of the 16-code trim), showed each data
crossing as a closed zone of one code at 25 ps a code (0.05 UI, the block list's largest step):
the logic bench with a stand-in of the link model's shared-code interface (synthetic tables of
17.7, 20 and 25 ps a code, the typical parameter file, design-time runs on the RTL of b96670f).
A zone of one code at the largest step is a zone that can fall between two codes.

Cause: the noise-free closed zone at the stressed threshold is narrow on the long route at
typical: `python -m gapcap.phase_zone tests/cases/model_params_typical.json` gives 0.025, 0.049
and 0.064 UI at 0, 16 and 24 steps at the long route's presets (cs 10, gm 4, rl 4). At 16 steps
it is no wider than a 0.05 UI step. The other five route and corner pairs (the slow and fast
files, both routes) were wider, 0.070 UI and up at 16 steps.

Fix: PhStress 24 steps, the smallest multiple of 8 whose noise-free zone is wider than 0.05 UI on
both routes in the three parameter files (0.064 UI at typical long, 0.082 UI and up elsewhere).
The same runs then showed two-code zones at 25 ps (codes 8..9 and 28..29 at typical); noise
widens the zone further. The check at the chosen code uses the same reach, +- 24 steps.
