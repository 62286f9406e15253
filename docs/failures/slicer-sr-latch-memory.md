# slicer: a NAND SR latch on the StrongARM outputs made the slicer remember its last decision

Symptom: benches/slicer_tb.sp at typical, first cut (NAND SR latch driven by o_p / o_n): the
threshold after a 1 and after a 0 differed by 8.3 mV (hyst_mv), and the 10 mV clk->q of the
slower edge was 399 ps against 264 ps for the other: a 10 mV input against the last decision
was nearly lost.

Cause: each o node drove a NAND input whose gate capacitance depends on that NAND's output
state: with the output low the input nfet has a full channel, with it high it does not. So in
every evaluation the two o nodes carried different loads, set by the previous decision, and
the lighter side (the one that had won) was favoured.

Fixes tried: o_n / o_p on the bottom nfet of each NAND stack (channel on in both states):
hysteresis 0.6 mV, but 282 / 375 ps (docs/failures/slicer-slow-output-latch.md). Kept: the o
nodes drive only two decision inverters (same state on both sides in precharge) and the gate
of a q pull-up pfet of 1 um; 2 um of pull-up gave 1.9 mV of hysteresis, 1 um gives 0.7 mV at
typical (up to 3.6 mV at large trim codes, slow).
