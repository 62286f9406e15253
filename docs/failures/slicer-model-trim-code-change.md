# slicer model bench: the first decision after a trim code change read a wrong threshold

Symptom: benches/model_slicer_trim.sp at typical (common mode 1.10 V), first version, where the
first test decision of every code came right after the code was set: codes 4, 8 and 16 needed
retries (code 16: the first estimate 3.7 mV off), and with the retries the table still differed
from a run with a settling decision by up to 0.10 mV (code 12: 26.490 against 26.592 mV).

Cause: x_p and x_n do not precharge fully in 500 ps once trim capacitance sits on them (code 15 at
typical: x_p 1.757 V before the clock edge, code 31 1.705 V). The first evaluation after a code
change starts from the previous code's precharge level, so it decides with the wrong offset.

Fix: the deck makes one decision (a +-20 mV one, which also sets the latch's memory for the first
test) after every code change before its tests. Checked on a run that switched code 15 -> 16 and
then repeated one level: od at 160 ps read 0.0081, 0.0082, 0.0083 V in the 1st, 2nd, 3rd test
after the settling decision (0.001 mV apart).
