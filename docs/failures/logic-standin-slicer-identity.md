# logic (training bench): calibration ran to the trim range's ends with the swapped-order stand-in

Symptom: with the stand-in whose odd slicer takes the earlier bit of each pair, training failed
in SEARCH with "no code error-free"; the calibrated trims were +31 (even) and -31 (odd) although
both slicers had no offset (tests/test_logic.py, test_alignment_finds_swapped_interleave, first
version).
Cause: the stand-in swapped the two decision vectors after slicing, but each bit's threshold was
still chosen by its position in the word, so trim_e moved the decisions returned as the odd
slicer's. Calibration on the even word positions then saw no response to trim_e and its
successive approximation went to the range ends. The logic was right; the stand-in was not a
pair of slicers.
Fix: the stand-in chooses each bit's slicer (threshold, offset, trim) from the same order it
returns the decisions in (`odd_first`); with it the case locks at slip 16 (the second interleave
order) and trains to DONE at receive-clock phases 0 and 3.9 ns.
