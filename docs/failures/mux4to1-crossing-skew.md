# mux4to1: out/out_b crossing skew of 27 ps

**Symptom.** First cut (static latches, one 1 GHz latch per path with an inverter making the other
polarity), benches/serialiser_tb.sp at typical: out and out_b crossed vdd/2 up to 27 ps apart, in two
classes (about 6 ps and 26 ps) set by which clock edge launched the bit and which way out moved.

**Cause.** Two asymmetries added up. (1) Each final mux took one input from a latch's output inverter
and one from a copy inverter behind it; the latch output node carries more capacitance and shares
more charge into the mux node when its gate opens, so latch-driven edges came about 9 ps earlier.
(2) The output inverter (Wn=1.2, Wp=3.0 um) rose slower than it fell into the 13 fF load: 46 ps
against 39 ps (20-80%).

**Fix.** Both polarities of e and o are now retimed by latches of their own, so all four final-mux
inputs are the same static inverter with the same load; first buffer 0.42/0.84 um, output pfet
3.6 um (3 x the nfet). Skew measured 1.0 ps at typical, 0.1 ps slow, 4.1 ps fast.
