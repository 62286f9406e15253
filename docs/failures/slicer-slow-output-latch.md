# slicer: the SR latch, not the StrongARM, set the clk->q delay

Symptom: benches/slicer_tb.sp at typical, +-10 mV alternating: 282 ps (q rising) and 375 ps
(q falling) with the NAND SR latch, against a 250 ps target; halving the NAND widths made it
slower (306 / 444 ps).

Cause: from the waveforms, o_n crossed vdd/2 at ~155 ps after clk, but each NAND took
~120 ps: a 1 um pfet (~8 kOhm) into ~15 fF on q (the next stage, its wire, the other NAND's
gate) while fighting the NAND's own nfet stack until o_n was low; q falling waited for q_b
rising first (two such stages).

Fix: the output stage now drives q directly from the StrongARM: a pfet gated by o_n pulls q
up, an nfet gated by inv(o_p) pulls q down, and a weak keeper holds the state: 255 / 249 ps.
Then a larger tail (4 -> 10 um) and a shorter, wider input pair (4 x 0.2 -> 6 x 0.15 um)
brought the slower edge to 211 ps at typical (259 ps slow, 168 ps fast).
