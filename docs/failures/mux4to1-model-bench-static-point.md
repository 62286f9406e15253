# model_tx bench: mux4to1 has no static data state, so a "static data" operating point read garbage

Symptom: benches/model_tx.sp, first version, read the line's common mode with data static at the
long route's codes from an operating point of the line instance (mux4to1 -> predrv -> capdrv ->
pads -> channel -> rxterm): 1.101 V at typical, but 0.965 V at slow (rxterm's idle level there is
1.063 V, and the Gm, about a tenth of RL's conductance, moves it by tens of mV, not 100). Both
predriver outputs sat high and both Gm drivers low (gmo_p = gmo_n = 9 mV). With the bench clocks
started at a negative delay, ck1g sat at vdd/2 in the operating point; with the clocks moved to
start low, the common mode read 1.182 V at typical, both Gm drivers high.

Cause: mux4to1's last stages are dynamic (C2MOS latches behind the final transmission-gate mux):
with the clocks static, the selected latch node (el_x or elc_x) floats, and the operating point
leaves ser and ser_b wherever leakage puts them, both high or both low. A .nodeset on those nodes
did not hold (leakage wins once the guess is released).

Fix: the deck takes no static-data reading through the mux. The transient starts from an .ic on
el_x/elc_x (ser = 0, ser_b = vdd); the line's idle level and the slicer-input noise are read with
idle = 1, which no data state reaches; the line's common mode with the Gm on comes from
benches/model_clk.sp, where the same driver is fed by the bench's ck_q phase (1.105 V at typical,
1.053 V slow, 1.162 V fast, mean over 4 ns of clock; schematic, design-time runs of
`python -m gapcap.blocks --own-only`).
