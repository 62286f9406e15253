# The model-row fault stops the model bench instead of failing its training row

Symptom: in the clean-clone CI run of b5fb42a, the fault trimdac_sign_select_on_trim5 (the trim
DAC's x_n-side selects on trim5 instead of sign_b, in the schematic and the layout) was not
caught: at all four corners the model bench exited with "ValueError: predictions must be finite"
in its block benches, so training_long gave no value, and a bench that stops is no catch.

Cause: the slip makes the slicer's trim table flat (0.65-0.80 mV over all codes at typical). Two
parts of the trim decks assumed a trim that moves the threshold:
- the idle common mode's trim deck measures six codes and predicts the rest from the data table
  (list mode, for cost); a flat data table gives it no gain, so gapcap.blocks.slicer refused the
  list and stopped;
- benches/model_slicer_trim.sp predicts each code of a whole table from the step at the same
  low-bit pattern, scaled by the block's compression so far: a ratio of two spans that, on a
  flat table, are both noise. At slow_cold the prediction for the idle table's code 10 then lay
  mV away from the threshold and the search gave up there (no bracket within its tries), again a
  stopped bench (design-time run of a patched copy, model bench, slow_cold).

Fix:
- gapcap.blocks.slicer asks list_mode_refusal first; where the data table gives no gain
  (the first two listed predictions less than 1 mV apart, or not finite) the idle table is
  measured whole and reported as measured, with the reason in its source line;
- the trim deck scales a step only where the block it is scaled against spans 1 mV or more, and
  holds the scale within 0.25 .. 2 (over every table of the b5fb42a CI run, all four corners, the
  scale ran 0.58 .. 1.27 and the smallest span was 1.64 mV, so a working trim's predictions are
  unchanged: the clean design's model bench at slow_cold gave every threshold of its data, idle
  and idle-whole decks equal to that CI run's, and the same training times, 79.3 / 75.1 us).

With both, signoff sim of the model bench on a patched copy (design-time runs, extracted slicer
from the patched layout script) gives train_long_us = 800 at typical, slow, fast and slow_cold:
both slicers' offset calibration ends in "offset beyond trim range" (IDLE_CAL), and the row
training_long (at most 250 us) fails at every corner.
