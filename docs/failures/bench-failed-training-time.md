# model bench: a failed training passed the training row

- Symptom: signoff's fault check reported that the circuit fault (the slicer's trim DAC with its
  pins swapped) turned no item of spec:training_long from pass to fail: the model bench printed
  train_long_us = 1.744 at every corner, under the 250 us limit.
- Cause: gapcap/bench.py gave a failed training the link time it had run before failing (218
  cycles: offset calibration ended at once in "offset beyond trim range").
- Fix: a training that fails or runs out of cycles never reaches error-free operation and counts
  as the whole cycle limit, 800 us (gapcap.bench.train_us, with a test); the fault is caught in CI.
