# model_clk: a settled read that was still drifting

Symptom: benches/model_clk.sp read the clock path as settled (two windows of 6 cycles within 0.5 ps)
from 27 ns at typical and 45 ns at slow_cold, yet the windows were still moving the same way, by 0.2
to 0.5 ps a window (design-time runs of the deck at commit b81950b, extracted slicer: at typical ck
after the line's rising crossing 489.8, 490.0, 490.2 ps and the line's duty error -3.1, -1.6,
-1.3 ps over the windows from 15, 21 and 27 ns; at slow_cold ck_b after the falling crossing 894.1,
893.1, 892.5, 892.0 ps from 27 to 45 ns). Started at the running state's mean instead (below; a
design-time copy of the deck read on to 33 ns and more), the same path reads 491.4 / 492.2 ps and a duty error of +0.6 ps at typical from 15 ns on, each window
within 0.15 ps of the next, and 888.0 / 890.7 ps and +1.0 ps at slow_cold from 15 ns on: the
earlier settled figures were 1 to 2 ps short of where the path was going, in the same direction as
their drift.

Cause: `.ic` started the line's nodes at an estimated low phase (the common mode -/+ 82 mV a side
from the Cs divider, where the running line swings about 105 mV a side at the pads), and the
operating point charged clkrx's AC coupling caps against that level. The line's differential mean
then decays with (Cs + Cwire) / (G + 1/RL), about 30 ns, and clkrx's gate offset with its
self-bias loop; with a 30-ns decay a change under 0.5 ps in 6 ns still leaves about 2.5 ps to go,
so the settle rule passed on the tail of the start-up.

Fix, in the bench: `.ic` holds the line's nodes at its running common mode and each enabled Cs
segment's bottom plates at vdd/2 (the mean of their rail-to-rail swing) for the operating point,
so every series Cs and clkrx's coupling caps start at their running mean charge and the clock's
first half step starts from the mean; the estimate left is the common mode only
(gapcap.blocks.clock.running_line_cm). The settle rule is unchanged. The same start left a
stand-in's plates untouched (ideal sources), so the test stand-in's capdrv now drives each plate
through 1 ohm, where `.ic` can set it, and takes its Cs charge from the plates.
