# trimdac: the mid code was not balanced (sign bit alone moved the offset)

Symptom: benches/slicer_tb.sp at typical, first cut: offset -4.5 mV at code 000000 and +4.5 mV
at code 100000 (magnitude 0 on both), an exact mirror.

Cause: the drive nodes sd_p<k> / sd_n<k> of the unselected MOS capacitors were NAND2 outputs.
An unselected NAND has one or two pfets on depending on its inputs (trim<k> = 0 with the sign
input high or low), so the two sides held their drive nodes at vdd with different strengths.
The x nodes swing ~1.8 V each decision and couple through the units' overlap capacitance:
sd_p4 dipped to 1.57 V and sd_n4 to 1.63 V, a different effective capacitance on each side.

Fix: every drive node is now an inverter output (sel = NOR(trim<k>_b, sign), sd = INV(sel)),
so an unselected node is held by one pfet of the same size whatever the other bits are; the
big bits got wider pfets so the dip is smaller.
