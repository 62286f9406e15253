# ser8to4 (and mux4to1): first cut too costly to simulate

**Symptom.** First cut with static latches (transmission gate, inverter, clocked feedback
inverter: 8 transistors) and transmission-gate muxes: ser8to4 192 and mux4to1 164 transistors.
benches/serialiser_tb.sp took 130 s for 53 ns (106 bit times) with a 2 ps maximum step, about
1.2 CPU s a bit for the serialiser alone, against about 1 CPU s a bit for the whole lane.

**Cause.** Device evaluation dominates (matrix load 12 of 17 s in a mux4to1 run), so the cost
scales with the transistor count; storage held for at most 2 ns does not need static feedback.

**Fix.** C2MOS (clocked-inverter) latches, 4 transistors each, and tri-state-inverter muxes in the
half-rate stages: ser8to4 120, mux4to1 112 transistors. serialiser_tb now takes about 45 s for the
same 53 ns with a 5 ps maximum step (which changed t_mux by 0.01 ps against 2 ps in
mux4to1_tb). Droop of the dynamic nodes over their longest hold (2 ns) is 0.14 mV at slow.
