# mux4to1: little setup margin on the el_b path

**Symptom.** benches/mux4to1_tb.sp at slow with ck500 moved 150 ps later than ck1g: no wrong bits,
but out and out_b crossed vdd/2 up to 30 ps apart; at typical with ck500 250 ps late, 71 ps.

**Cause.** el_b, the complement copy of the even bit, settles last: ck500 edge -> tri-state mux
(e) -> inverter (e_b) -> C2MOS latch -> inverter. With 0.42/0.84 um tri-states and a 0.42 um
clocked pfet in the latch it settled up to 353 ps (slow) after the ck1g rising edge, against the
500 ps at which the final mux selects it.

**Fix.** mux4to1's tri-state muxes at 0.64/1.26 um and the six 1 GHz latches with 0.84 um pfets
(data and clocked): el_b settles by 299 ps (slow), 229 ps (typical). Measured window: ck500 up to
150 ps late at slow and 250 ps late at typical stays error-free with skew under 3 ps; 250 ps late
at slow and 350 ps late at typical give wrong bits. The lane's phases are aligned.
