channel_ac -- bare-route SDD21, FEXT and NEXT, 2 mm and 8 mm; run: python -m gapcap.runbench benches/channel_ac.sp --corner typical
* What: the mixed-mode loss of the bare route (no pads) and the crosstalk from the neighbouring pair.
* How: every one of the 8 ports of each channel instance sits on 50 ohm to ground (the 100-ohm
*   differential reference, 50 ohm per side, is exact here because the pair's sides are not coupled
*   to each other, and holds for mixed-mode with coupled sides too). A driven pair gets +1/2 and
*   -1/2 V ac behind its 50-ohm resistors: the incident differential voltage is Vd/2 = 0.5 V, so
*     SDD21 = (V(b_p) - V(b_n)) / 0.5,  FEXT = (V(b_p) - V(b_n)) / 0.5 and NEXT = (V(a_p) - V(a_n)) / 0.5
*   with the aggressor pair driven and the victim's own sources at 0 V.
*   xdut_wire is an ideal 1-mOhm wire in the same terminations: it must read 0 dB (normalisation check).
* Good: loss_db_1g_short = 1.0 and loss_db_1g_long = 3.0 (each within 0.1 dB), wire_db_1g = 0,
*   FEXT and NEXT well below the loss (tens of dB down at 1 GHz).
* Writes channel_ac.dat (frequency, dB of SDD21 2/8 mm, FEXT 2/8 mm, NEXT 2/8 mm) for the plot.
.include spice/channel.spice

.subckt term50 x
rterm x 0 50
.ends term50

* --- xdut_short: victim driven, 2 mm
vs_s_p s_src_p 0 dc 0 ac 0.5
vs_s_n s_src_n 0 dc 0 ac 0.5 180
rs_s_p s_src_p s_a_p 50
rs_s_n s_src_n s_a_n 50
xdut_short s_a_p s_a_n s_b_p s_b_n s_ga_p s_ga_n s_gb_p s_gb_n 0 channel len_mm=2
xt_s1 s_b_p term50
xt_s2 s_b_n term50
xt_s3 s_ga_p term50
xt_s4 s_ga_n term50
xt_s5 s_gb_p term50
xt_s6 s_gb_n term50

* --- xdut_long: victim driven, 8 mm
vs_l_p l_src_p 0 dc 0 ac 0.5
vs_l_n l_src_n 0 dc 0 ac 0.5 180
rs_l_p l_src_p l_a_p 50
rs_l_n l_src_n l_a_n 50
xdut_long l_a_p l_a_n l_b_p l_b_n l_ga_p l_ga_n l_gb_p l_gb_n 0 channel len_mm=8
xt_l1 l_b_p term50
xt_l2 l_b_n term50
xt_l3 l_ga_p term50
xt_l4 l_ga_n term50
xt_l5 l_gb_p term50
xt_l6 l_gb_n term50

* --- xdut_xt_short / xdut_xt_long: aggressor driven at agg_a, victim quiet (all victim ports 50 ohm)
vx_s_p xs_src_p 0 dc 0 ac 0.5
vx_s_n xs_src_n 0 dc 0 ac 0.5 180
rx_s_p xs_src_p xs_ga_p 50
rx_s_n xs_src_n xs_ga_n 50
xdut_xt_short xs_a_p xs_a_n xs_b_p xs_b_n xs_ga_p xs_ga_n xs_gb_p xs_gb_n 0 channel len_mm=2
xt_xs1 xs_a_p term50
xt_xs2 xs_a_n term50
xt_xs3 xs_b_p term50
xt_xs4 xs_b_n term50
xt_xs5 xs_gb_p term50
xt_xs6 xs_gb_n term50

vx_l_p xl_src_p 0 dc 0 ac 0.5
vx_l_n xl_src_n 0 dc 0 ac 0.5 180
rx_l_p xl_src_p xl_ga_p 50
rx_l_n xl_src_n xl_ga_n 50
xdut_xt_long xl_a_p xl_a_n xl_b_p xl_b_n xl_ga_p xl_ga_n xl_gb_p xl_gb_n 0 channel len_mm=8
xt_xl1 xl_a_p term50
xt_xl2 xl_a_n term50
xt_xl3 xl_b_p term50
xt_xl4 xl_b_n term50
xt_xl5 xl_gb_p term50
xt_xl6 xl_gb_n term50

* --- xdut_wire: ideal wire, same terminations (normalisation check)
vs_w_p w_src_p 0 dc 0 ac 0.5
vs_w_n w_src_n 0 dc 0 ac 0.5 180
rs_w_p w_src_p w_a_p 50
rs_w_n w_src_n w_a_n 50
rdut_wire_p w_a_p w_b_p 1m
rdut_wire_n w_a_n w_b_n 1m
xt_w1 w_b_p term50
xt_w2 w_b_n term50

.control
set num_threads=1
ac dec 50 1e8 1e10                                 $ 1 GHz is a grid point (50 a decade from 0.1 GHz)
let sdd21_short = (v(s_b_p) - v(s_b_n)) / 0.5      $ per incident differential volt
let sdd21_long = (v(l_b_p) - v(l_b_n)) / 0.5
let fext_short = (v(xs_b_p) - v(xs_b_n)) / 0.5
let fext_long = (v(xl_b_p) - v(xl_b_n)) / 0.5
let next_short = (v(xs_a_p) - v(xs_a_n)) / 0.5
let next_long = (v(xl_a_p) - v(xl_a_n)) / 0.5
let wire = (v(w_b_p) - v(w_b_n)) / 0.5
let sdd21_db_short = db(sdd21_short)
let sdd21_db_long = db(sdd21_long)
let fext_db_short = db(fext_short)
let fext_db_long = db(fext_long)
let next_db_short = db(next_short)
let next_db_long = db(next_long)
let wire_db = db(wire)
wrdata channel_ac.dat sdd21_db_short sdd21_db_long fext_db_short fext_db_long next_db_short next_db_long
meas ac sdd21_db_1g_short find sdd21_db_short at=1e9
meas ac sdd21_db_1g_long find sdd21_db_long at=1e9
meas ac fext_db_1g_short find fext_db_short at=1e9
meas ac fext_db_1g_long find fext_db_long at=1e9
meas ac next_db_1g_short find next_db_short at=1e9
meas ac next_db_1g_long find next_db_long at=1e9
meas ac wire_db_1g find wire_db at=1e9
meas ac sdd21_db_5g_short find sdd21_db_short at=5e9
meas ac sdd21_db_5g_long find sdd21_db_long at=5e9
let loss_s = -sdd21_db_1g_short                   $ loss as a magnitude, dB
let loss_l = -sdd21_db_1g_long
let loss_s5 = -sdd21_db_5g_short
let loss_l5 = -sdd21_db_5g_long
echo "loss_db_1g_short = $&loss_s"
echo "loss_db_1g_long = $&loss_l"
echo "loss_db_5g_short = $&loss_s5"
echo "loss_db_5g_long = $&loss_l5"
.endc
.end
