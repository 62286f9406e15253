# model trim deck: a carried slope read the stand-in comparator 0.03 mV off

- Symptom: with the trim deck's cheaper codes (A and B alone, on the slope of the last code that
  ran C) and a code taken wherever q agreed with od's estimates within 4 DLT (3 mV) of the test
  levels, tests/test_blocks_slicer.py's known answer on the stand-in comparator
  (tests/cases/slicer_ideal.spice) failed at code 1: after a 0 2.0082 against 1.9850 mV
  (offset 0.3 mV, hysteresis 0.4 mV, 1.10 V); with thr1's estimate held within 2 DLT and thr0's
  within 4, the same, and -0.4730 against -0.4408 mV (offset -1.7 mV, hysteresis -0.6 mV,
  1.20 V). The test holds every threshold to 0.02 mV.
- Cause: the deck predicts code 1 a fixed 2.5 mV above code 0, and the stand-in steps 1.485 mV,
  so A and B landed about 1.8 mV from their thresholds; the stand-in's od is a tanh, whose
  secant through the slope carried from code 0 (read between A and C 1.5 mV apart) is steeper
  than the secant to a level 1.8 mV away, so the extrapolated thr0 came out high. The deck before
  took such a code only where q bracketed thr1 by A and C, which sent code 1 to a retry nearer
  its thresholds.
- Fix: a code that q did not bracket is taken only where both estimates lie within 2 DLT
  (1.5 mV) of their tests' levels; otherwise it runs again, with C where thr1 missed. The known
  answers then hold to 0.02 mV at both settings. thr0 within 4 DLT at slow (extracted slicer,
  design time) took 313 decisions for the data table against 438 with 2 DLT: the rule was not
  kept, since it reads thresholds worse on a comparator whose answer is known.
