# Link model: the two slicers numbered a bit apart when the code-0 instant sits on a crossing

**Symptom.** With clkbuf's delay trim in place, the model bench at fast (design time, the block
benches of that run) trained the long route but not the short one: ALIGN tried delay codes 8, 0,
12 and 4 in turn until its time-out ("no lock"), although the model's eye on the short route was
open (about 290 mV) at every one of those codes. Run on its own, the model's even slicer decided
the stream with a latency of 20 bits and the odd slicer with 21: both slicers decided bits of one
parity, so no word alignment could lock.

**Cause.** The model reduces each slicer's code-0 sampling instant to within half a UI of the
pulse centre on its own (gapcap.model.pulse_set), and numbers the bits from there. At fast on the
short route the even slicer's code-0 instant sat at +0.499 UI, right at the crossing, and the odd
slicer's, about 0.02 UI later, wrapped to -0.48 UI of the following bit. The delay code then moved
both by the same amount, but from numberings one bit apart. The first lane had no delay code and
no instant that close to a crossing, so it never showed.

**Fix.** `odd_numbering_shift` (gapcap/model.py) numbers the odd slicer against the even one: the
two clock edges are one UI apart plus a small skew (the line's falling crossing against its rising
one, the path's fall against its rise), and where the odd instant wrapped the odd slicer decides
its nominal bit plus that wrap. Tests: tests/test_model.py (the shift at both wraps and none;
the fast parameters' short route at delay codes 0, 8 and 15 gives one latency for both slicers,
and the test fails with the shift forced to 0).
