# model_tx bench: a cs code change and slow plates leaked into the charge and energy windows

Symptom: benches/model_tx.sp, first single-transient version (code k set at 2k + 4.6 ns, data high
for one UI from 2k + 5 ns, charge windows from 2k + 4.9 ns), typical: Cs_on read low at exactly the
codes where bits fall (code 4 108.97 fC against 4 x 29.24 = 116.96; code 8 195.07 against 233.92),
linear elsewhere. With the code change moved to 2k + 4.2 ns, typical was linear (0.6 %) but slow
was not (5.3 %: the plate's swing read 1.60 V of 1.71 V at the end of its one-UI pulse), and the
line instance's energy per transition at slow jumped by 127 fJ from code 7 to 8 against about 75
for the other codes.

Cause: with the data low, the p side's plates sit at vss whatever the code, but the n side's
enabled plates follow in_n, which is high: a code change moves them (charge into the pin, energy
from the supply). capdrv's static code gates (minimum size, en_i = cs_i & !idle, driving up to 16
NAND inputs) take about 0.4 ns at typical and longer at slow, and at slow the plates themselves
(predrv 110 ps, plate edges 200 ps 10-90 %) had not settled within one UI.

Fix, in the bench (capdrv unchanged; static codes need no speed):
- the held instance has its own code sweep, set 0.7 ns before its data rises, and its data pulse
  is 0.8 ns; Cs_on is the pin's charge over the move of the highest enabled plate in the same
  window (the MIM is linear and the pin held, so the ratio needs no settled plate): 16.25 fF a
  unit at typical, 19.4-19.6 fF at slow, every code within 0.5 % (typical, fast) and 1.5 % (slow)
  of code 15's per-unit value (schematic, design-time runs);
- the energy per transition is the line instance's supply energy over the whole slot less that
  of a third copy (instance c) with the same codes and its data static: the code change and the
  Gm's static current cancel, the data's transitions remain.
