channel_pulse -- single-UI pulse response of the bare route, 2 mm and 8 mm; run: python -m gapcap.runbench benches/channel_pulse.sp --corner typical
* What: the differential response at b to one 500 ps (1 UI) differential pulse at a, bare route
*   (no pads), every port on 50 ohm to ground (the 100-ohm differential reference), aggressor quiet.
* How: each side's source is a 0 -> +-0.5 V pulse, 30 ps linear edges (0-100%), 470 ps flat top,
*   so 500 ps between the 50% points, starting at 100 ps, behind 50 ohm: the incident differential
*   pulse is 0.5 V, and the response is printed per incident volt, pulse = (V(b_p) - V(b_n)) / 0.5
*   (an ideal wire gives a 1.0 peak). The same sources carry ac 0.5 / 0.5 180, and an .ac run on a
*   uniform grid (0 to 100 GHz, 25 MHz steps) gives the transfer for a Fourier check of the
*   transient (tests/test_channel.py): S21 x pulse spectrum, summed back to time.
* Prints: pulse_peak_*, the main cursor pulse_main_* at the centre of the received pulse (midway
*   between its 50% points), the first post-cursor pulse_post1_* one UI later, delay_ps_* (50% to 50%
*   of the rising edges) and width_ps_* (50% width of the received pulse).
* Good: the peak a little below 10^(-loss/20) of the 1 GHz loss (short ~0.9, long ~0.7), the
*   first post-cursor small, the width near 500 ps, the transient equal to the Fourier sum.
* Writes channel_pulse_tran.dat (time, pulse short, pulse long) and channel_pulse_ac.dat
*   (frequency, re/im of the transfer per incident volt, short and long).
.include spice/channel.spice
.options noinit

.subckt term50 x
rterm x 0 50
.ends term50

* --- xdut_short: 2 mm
vs_s_p s_src_p 0 dc 0 ac 0.5 pulse(0 0.5 100p 30p 30p 470p 100n)
vs_s_n s_src_n 0 dc 0 ac 0.5 180 pulse(0 -0.5 100p 30p 30p 470p 100n)
rs_s_p s_src_p s_a_p 50
rs_s_n s_src_n s_a_n 50
xdut_short s_a_p s_a_n s_b_p s_b_n s_ga_p s_ga_n s_gb_p s_gb_n 0 channel len_mm=2
xt_s1 s_b_p term50
xt_s2 s_b_n term50
xt_s3 s_ga_p term50
xt_s4 s_ga_n term50
xt_s5 s_gb_p term50
xt_s6 s_gb_n term50

* --- xdut_long: 8 mm
vs_l_p l_src_p 0 dc 0 ac 0.5 pulse(0 0.5 100p 30p 30p 470p 100n)
vs_l_n l_src_n 0 dc 0 ac 0.5 180 pulse(0 -0.5 100p 30p 30p 470p 100n)
rs_l_p l_src_p l_a_p 50
rs_l_n l_src_n l_a_n 50
xdut_long l_a_p l_a_n l_b_p l_b_n l_ga_p l_ga_n l_gb_p l_gb_n 0 channel len_mm=8
xt_l1 l_b_p term50
xt_l2 l_b_n term50
xt_l3 l_ga_p term50
xt_l4 l_ga_n term50
xt_l5 l_gb_p term50
xt_l6 l_gb_n term50

.control
set num_threads=1
tran 1p 4n 0 1p                                   $ 1 ps max step: 30 ps edges, 1-5 ps sections
let pulse_short = (v(s_b_p) - v(s_b_n)) / 0.5    $ per incident differential volt
let pulse_long = (v(l_b_p) - v(l_b_n)) / 0.5
wrdata channel_pulse_tran.dat pulse_short pulse_long
meas tran pulse_peak_short max pulse_short
meas tran pulse_peak_long max pulse_long
let half_s = pulse_peak_short / 2
let half_l = pulse_peak_long / 2
meas tran t50r_short when pulse_short=half_s rise=1    $ 50% points of the received pulse
meas tran t50f_short when pulse_short=half_s fall=1
meas tran t50r_long when pulse_long=half_l rise=1
meas tran t50f_long when pulse_long=half_l fall=1
let tc_s = (t50r_short + t50f_short) / 2           $ centre of the received pulse: main cursor
let tc_l = (t50r_long + t50f_long) / 2
let tp_s = tc_s + 500p                             $ one UI later: first post-cursor
let tp_l = tc_l + 500p
meas tran pulse_main_short find pulse_short at=$&tc_s
meas tran pulse_main_long find pulse_long at=$&tc_l
meas tran pulse_post1_short find pulse_short at=$&tp_s
meas tran pulse_post1_long find pulse_long at=$&tp_l
let delay_ps_s = (t50r_short - 115p) * 1e12       $ source 50% point: 100 ps + 30 ps / 2
let delay_ps_l = (t50r_long - 115p) * 1e12
let width_ps_s = (t50f_short - t50r_short) * 1e12
let width_ps_l = (t50f_long - t50r_long) * 1e12
echo "pulse_peak_short = $&pulse_peak_short"
echo "pulse_peak_long = $&pulse_peak_long"
echo "delay_ps_short = $&delay_ps_s"
echo "delay_ps_long = $&delay_ps_l"
echo "width_ps_short = $&width_ps_s"
echo "width_ps_long = $&width_ps_l"
ac lin 4001 0 100G                                $ uniform grid from 0 Hz for the Fourier check
let h_short = (v(s_b_p) - v(s_b_n)) / 0.5
let h_long = (v(l_b_p) - v(l_b_n)) / 0.5
let h_re_short = real(h_short)
let h_im_short = imag(h_short)
let h_re_long = real(h_long)
let h_im_long = imag(h_long)
wrdata channel_pulse_ac.dat h_re_short h_im_short h_re_long h_im_long
.endc
.end
