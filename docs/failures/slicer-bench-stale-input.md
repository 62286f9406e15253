# slicer bench: offsets read wrong twice

1. Symptom: offset_mv = -10.0 mV at typical after the search was moved to its own PWL
   source. Cause: the kickback section had left the DC test sources at +-5 mV (10 mV
   differential) and the search source adds to them. Fix: the offset section sets the DC
   test sources and the pre pulses back to 0 before it starts.
2. Symptom: off_c31_mv = 79.90 mV at fast, at the edge of the +-80 mV search range.
   Cause: a search can't tell a result at its edge from one beyond it. Fix: +-128 mV (12
   halvings: 0.06 mV) and a +-200 mV "pre" decision; the same sizes then read 79.97 mV (so the
   value was real, just inside), the present sizes 72.8 mV.
