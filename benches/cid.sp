* cid -- both routes in transistors, 32 equal bits of each polarity after a PRBS7 preamble: signoff sim signoff/gapcap.toml cid --corner typical
* What is measured: the slicer-input level of one data bit after long runs of equal bits (the
*   specification's row on the level after 32 equal bits), on the long (8 mm) and the short (2 mm)
*   route side by side, each in its own copy of the chain:
*     bench source -> predrv -> capdrv -> tx pads -> channel -> rx pads -> rxterm + two slicers
*   Each route's rxterm node is also the input of two clocked slicers (real instances with their
*   trim DACs, as spice/lane_rx.spice has them: the even one on ck, the odd one on ck_b; trim code
*   0, no trim capacitance), so the line carries their input capacitance and kickback. Each slicer
*   output is loaded as spice/lane_rx.spice loads it: q by the deserialiser's input inverter
*   (0.42/0.84 um), q_b by a dummy inverter of the same devices, each with 2 fF of wire.
* Pattern (one source for both routes; UI = 500 ps): the lane bench's PRBS7 (x^7 + x^6 + 1, gapcap.prbs,
*   seed 0x7F) as bits 0..39 (17 ones, 23 zeros, its longest runs 7 ones and 6 zeros, ending in a 0), then
*   32 ones (bits 40..71), then 32 zeros (bits 72..103). Bits 0..6, the PRBS's first seven ones, are the
*   operating point's state (taken with the source at a one, the settled line of an endless run of ones) and
*   stand until 1.5 ns; bit k >= 7 holds from (k - 4) x 500 ps at the source: the run of ones from 18 ns,
*   the run of zeros from 34 ns to 50 ns; 51 ns in all. (The deck before held bits 0..6 from the operating
*   point to 4.5 ns, 3 ns more of the same static state: the levels moved by 0.12 mV, slow, -40 C;
*   docs/cid.md, "The deck's cost".) Both polarities are run: the run of ones follows mixed data, the run
*   of zeros follows the run of ones (the hardest start for a line whose level grows along a run; a line
*   whose level droops is hardest at the end of the run of ones).
* Source: a PWL at {vdd} with 30 ps ramps behind 100 ohm into predrv in, its complement into in_b.
* Slicer clocks: 1 GHz, 30 ps ramps, behind 50 ohm, shared by the four slicers; ck rises at
*   12.5 ns + k x 1 ns, ck_b 500 ps later: the middle of each bit at the receiver for a source-to-
*   receiver delay of 250 ps (the long route at typical, the driver's design note, "Results").
*   Before 12.5 ns (11 bits before the run of ones) the clocks are held, ck low and ck_b high: the
*   even slicers precharged, the odd ones holding a decision, all four on the line as its load;
*   their kickback is in the last 11 bits of the preamble and in both runs. Against the same deck
*   clocked from 0.5 ns the levels moved by -0.8 to +0.2 mV at the six points, for 9-10 % fewer
*   Newton iterations (docs/cid.md, "The deck's cost").
* Route: the project's channel (spice/channel.spice, len_mm = 8 and 2) between four pads
*   (spice/pad.spice) a pair. The neighbouring pair of each route is quiet and terminated as the
*   lane terminates the clock route's quiet neighbour (spice/lane.spice): at both ends of each
*   line, 150 fF for its pads and a Thevenin 15.9 kOhm at 1.12 V (25.5 kOhm from vdd, 42.3 kOhm
*   to vss), plain elements (bench model).
* Codes: a plain deck cannot train, so each route runs the preset that the benches write at reset
*   (gapcap/codes.py PRESETS): long cs 12, gm 6, rl 4; short cs 6, gm 5, rl 3 (the .param line
*   below; a design-time copy may set others). Static codes enter through 1 kOhm.
* Simulator settings: the lane deck's (gapcap/lane.py OPTIONS) with a 40 ps largest step. Against
*   ngspice's default tolerances they moved the two levels by 0.5 and 0.8 mV and the other
*   slicer-input figures by up to 1.7 mV, at 165 against 269 CPU s (design-time runs at typical,
*   27 C, of an earlier version of this deck: the same circuit with 5 fF slicer-output loads and
*   the least taken at any phase of the run). The largest step went from 10 to 20 ps, then to
*   40 ps, with the 3 ns of static start above taken out and the clocks held until 12.5 ns:
*   against the 20-ps deck 30-35 % fewer Newton iterations (7968-9558 a run) and 33-37 % fewer
*   time points (2137-2455), the levels within 1.8 mV (1.1 %) both ways, the worst point (slow,
*   -40 C) +0.16 mV (long) and -0.10 mV (short) (signoff sim at the six points, the extracted
*   slicer; docs/cid.md, "The deck's cost"). Past 40 ps the time points are the slicer clock
*   edges', not the step's (100 ps read the long route 3.7 % low at typical, 105 C), and the
*   preamble stays whole: at slow, -40 C one started 11 ns later read 15.8 mV lower.
* Operating point: every line node and every Gm resistor-chain node starts at the line's level
*   (.nodeset 1.1 V), as the lane deck does (failure note "capdrv: the lane's operating point
*   settled inside a Gm resistor chain at -660 V").
* Printed (per route, _long / _short; vdiff = v(rx_p) - v(rx_n) at the slicer inputs, in mV,
*   positive when the polarity is right; tc = vdiff's zero crossing into the run at the receiver):
*   level_long_mv, level_short_mv   the smaller over the two runs of the least sign x vdiff over
*                 the 32 bits of the run, each bit read at its middle (tc + (k - 0.5) x 500 ps,
*                 k = 1..32, on a 5 ps grid). The least over the run rather than the 32nd bit
*                 alone: it is the stricter figure and every bit of the run is sliced; it catches
*                 a level that grows along the run (G x RL > Cs/Cwire: smallest at the start, the
*                 run of zeros after the run of ones) as well as one that droops (smallest at the
*                 end). Read at the bits' middles, so the ringing of the long route for about one
*                 UI after the edge stays out of it (dip_*_mv has it).
*   lo1_*_mv, lo0_*_mv   the least over the run of ones / zeros (the two terms of level_*_mv)
*   end1_*_mv, end0_*_mv   sign x vdiff at the middle of the 32nd bit of the run of ones / zeros
*   first1_*_mv, first0_*_mv   the same at the middle of the first bit of each run
*   dip_*_mv      the least sign x vdiff over both runs at any phase from the middle of the first
*                 bit to the middle of the 32nd (the long route's ringing included)
*   delay1_*_ps, delay0_*_ps   source edge (50 %) to tc, into each run
*   cm_*_mv       common mode at the slicer inputs at the end of the run of ones
*   slicer_ok_*   1 when both slicers of the route decided the run's value on its last bits
*                 (q read 900 ps after the last ck and ck_b rising edges of each run), else 0
* Good: level_*_mv well above the specification's 50 mV (125-165 mV at typical), slicer_ok_* = 1.
.param cs_long=12 gm_long=6 rl_long=4 cs_short=6 gm_short=5 rl_short=3
.include spice/predrv.spice
.include spice/capdrv.spice
.include spice/rxterm.spice
.include spice/slicer.spice
.include spice/pad.spice
.include spice/channel.spice

* --- supplies: one per group
vtx_l vdd_tx_l 0 {vdd}
vtx_s vdd_tx_s 0 {vdd}
vrx_l vdd_rx_l 0 {vdd}
vrx_s vdd_rx_s 0 {vdd}
vagg vdd_agg 0 {vdd}
vpad vdd_pad 0 {vdd}

* --- static codes behind 1 kOhm; bit k of a code c = floor(c/2^k) - 2 floor(c/2^(k+1))
vcs0_l cs0_l_src 0 {vdd*(floor(cs_long/1)-2*floor(cs_long/2))}
vcs1_l cs1_l_src 0 {vdd*(floor(cs_long/2)-2*floor(cs_long/4))}
vcs2_l cs2_l_src 0 {vdd*(floor(cs_long/4)-2*floor(cs_long/8))}
vcs3_l cs3_l_src 0 {vdd*(floor(cs_long/8)-2*floor(cs_long/16))}
vgm0_l gm0_l_src 0 {vdd*(floor(gm_long/1)-2*floor(gm_long/2))}
vgm1_l gm1_l_src 0 {vdd*(floor(gm_long/2)-2*floor(gm_long/4))}
vgm2_l gm2_l_src 0 {vdd*(floor(gm_long/4)-2*floor(gm_long/8))}
vrl0_l rl0_l_src 0 {vdd*(floor(rl_long/1)-2*floor(rl_long/2))}
vrl1_l rl1_l_src 0 {vdd*(floor(rl_long/2)-2*floor(rl_long/4))}
vrl2_l rl2_l_src 0 {vdd*(floor(rl_long/4)-2*floor(rl_long/8))}
vcs0_s cs0_s_src 0 {vdd*(floor(cs_short/1)-2*floor(cs_short/2))}
vcs1_s cs1_s_src 0 {vdd*(floor(cs_short/2)-2*floor(cs_short/4))}
vcs2_s cs2_s_src 0 {vdd*(floor(cs_short/4)-2*floor(cs_short/8))}
vcs3_s cs3_s_src 0 {vdd*(floor(cs_short/8)-2*floor(cs_short/16))}
vgm0_s gm0_s_src 0 {vdd*(floor(gm_short/1)-2*floor(gm_short/2))}
vgm1_s gm1_s_src 0 {vdd*(floor(gm_short/2)-2*floor(gm_short/4))}
vgm2_s gm2_s_src 0 {vdd*(floor(gm_short/4)-2*floor(gm_short/8))}
vrl0_s rl0_s_src 0 {vdd*(floor(rl_short/1)-2*floor(rl_short/2))}
vrl1_s rl1_s_src 0 {vdd*(floor(rl_short/2)-2*floor(rl_short/4))}
vrl2_s rl2_s_src 0 {vdd*(floor(rl_short/4)-2*floor(rl_short/8))}
rcs0_l cs0_l_src cs0_l 1k
rcs1_l cs1_l_src cs1_l 1k
rcs2_l cs2_l_src cs2_l 1k
rcs3_l cs3_l_src cs3_l 1k
rgm0_l gm0_l_src gm0_l 1k
rgm1_l gm1_l_src gm1_l 1k
rgm2_l gm2_l_src gm2_l 1k
rrl0_l rl0_l_src rl0_l 1k
rrl1_l rl1_l_src rl1_l 1k
rrl2_l rl2_l_src rl2_l 1k
rcs0_s cs0_s_src cs0_s 1k
rcs1_s cs1_s_src cs1_s 1k
rcs2_s cs2_s_src cs2_s 1k
rcs3_s cs3_s_src cs3_s 1k
rgm0_s gm0_s_src gm0_s 1k
rgm1_s gm1_s_src gm1_s 1k
rgm2_s gm2_s_src gm2_s 1k
rrl0_s rl0_s_src rl0_s 1k
rrl1_s rl1_s_src rl1_s 1k
rrl2_s rl2_s_src rl2_s 1k
* idle = 0 and the slicers' trim code 0 (all bits low)
ridle idle 0 1k
rtrim trim_lo 0 1k

* --- data: the pattern above, PWL with 30 ps ramps behind 100 ohm, true and complement
vdat dat_src 0 pwl(
+ 0p {vdd} 1485p {vdd} 1515p 0 4485p 0 4515p {vdd} 4985p {vdd} 5015p 0 7485p 0
+ 7515p {vdd} 8485p {vdd} 8515p 0 10485p 0 10515p {vdd} 10985p {vdd} 11015p 0 11485p 0
+ 11515p {vdd} 11985p {vdd} 12015p 0 13485p 0 13515p {vdd} 15485p {vdd} 15515p 0 16485p 0
+ 16515p {vdd} 16985p {vdd} 17015p 0 17985p 0 18015p {vdd} 33985p {vdd} 34015p 0
+ )
vdatb datb_src 0 pwl(
+ 0p 0 1485p 0 1515p {vdd} 4485p {vdd} 4515p 0 4985p 0 5015p {vdd} 7485p {vdd}
+ 7515p 0 8485p 0 8515p {vdd} 10485p {vdd} 10515p 0 10985p 0 11015p {vdd} 11485p {vdd}
+ 11515p 0 11985p 0 12015p {vdd} 13485p {vdd} 13515p 0 15485p 0 15515p {vdd} 16485p {vdd}
+ 16515p 0 16985p 0 17015p {vdd} 17985p {vdd} 18015p 0 33985p 0 34015p {vdd}
+ )
rs_l dat_src din_l 100
rsb_l datb_src dinb_l 100
rs_s dat_src din_s 100
rsb_s datb_src dinb_s 100

* --- slicer clocks: 1 GHz behind 50 ohm, 30 ps ramps; ck 50 % rising at 12.5 ns + k ns, held before
vck ck_src 0 pulse(0 {vdd} 12485p 30p 30p 470p 1000p)
vckb ckb_src 0 pulse({vdd} 0 12485p 30p 30p 470p 1000p)
rck ck_src ck 50
rckb ckb_src ck_b 50

* --- long route (8 mm)
xpd_l din_l dinb_l pd_p_l pd_n_l vdd_tx_l 0 predrv
xdrv_l pd_p_l pd_n_l cs0_l cs1_l cs2_l cs3_l gm0_l gm1_l gm2_l idle tx_p_l tx_n_l vdd_tx_l 0 capdrv
xpad_tp_l bump_tp_l tx_p_l vdd_pad 0 pad
xpad_tn_l bump_tn_l tx_n_l vdd_pad 0 pad
xch_l bump_tp_l bump_tn_l bump_rp_l bump_rn_l q_ap_l q_an_l q_bp_l q_bn_l 0 channel len_mm=8
xpad_rp_l bump_rp_l rx_p_l vdd_pad 0 pad
xpad_rn_l bump_rn_l rx_n_l vdd_pad 0 pad
xrt_l rx_p_l rx_n_l rl0_l rl1_l rl2_l vdd_rx_l 0 rxterm
xslc_e_l rx_p_l rx_n_l ck trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo qe_l qe_b_l vdd_rx_l 0 slicer
xslc_o_l rx_p_l rx_n_l ck_b trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo qo_l qo_b_l vdd_rx_l 0 slicer
* slicer outputs: the deserialiser's input inverter on q, its dummy on q_b, 2 fF of wire each
xmld_qe_l_n qe_l_ld qe_l 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmld_qe_l_p qe_l_ld qe_l vdd_rx_l vdd_rx_l sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_qe_l qe_l 0 2f
xmld_qe_b_l_n qe_b_l_ld qe_b_l 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmld_qe_b_l_p qe_b_l_ld qe_b_l vdd_rx_l vdd_rx_l sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_qe_b_l qe_b_l 0 2f
xmld_qo_l_n qo_l_ld qo_l 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmld_qo_l_p qo_l_ld qo_l vdd_rx_l vdd_rx_l sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_qo_l qo_l 0 2f
xmld_qo_b_l_n qo_b_l_ld qo_b_l 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmld_qo_b_l_p qo_b_l_ld qo_b_l vdd_rx_l vdd_rx_l sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_qo_b_l qo_b_l 0 2f
* quiet neighbour: 150 fF and a Thevenin 15.9 kOhm at 1.12 V at both ends of each line
rq_ap_up_l vdd_agg q_ap_l 25.5k
rq_ap_dn_l q_ap_l 0 42.3k
cq_ap_l q_ap_l 0 150f
rq_an_up_l vdd_agg q_an_l 25.5k
rq_an_dn_l q_an_l 0 42.3k
cq_an_l q_an_l 0 150f
rq_bp_up_l vdd_agg q_bp_l 25.5k
rq_bp_dn_l q_bp_l 0 42.3k
cq_bp_l q_bp_l 0 150f
rq_bn_up_l vdd_agg q_bn_l 25.5k
rq_bn_dn_l q_bn_l 0 42.3k
cq_bn_l q_bn_l 0 150f

* --- short route (2 mm)
xpd_s din_s dinb_s pd_p_s pd_n_s vdd_tx_s 0 predrv
xdrv_s pd_p_s pd_n_s cs0_s cs1_s cs2_s cs3_s gm0_s gm1_s gm2_s idle tx_p_s tx_n_s vdd_tx_s 0 capdrv
xpad_tp_s bump_tp_s tx_p_s vdd_pad 0 pad
xpad_tn_s bump_tn_s tx_n_s vdd_pad 0 pad
xch_s bump_tp_s bump_tn_s bump_rp_s bump_rn_s q_ap_s q_an_s q_bp_s q_bn_s 0 channel len_mm=2
xpad_rp_s bump_rp_s rx_p_s vdd_pad 0 pad
xpad_rn_s bump_rn_s rx_n_s vdd_pad 0 pad
xrt_s rx_p_s rx_n_s rl0_s rl1_s rl2_s vdd_rx_s 0 rxterm
xslc_e_s rx_p_s rx_n_s ck trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo qe_s qe_b_s vdd_rx_s 0 slicer
xslc_o_s rx_p_s rx_n_s ck_b trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo qo_s qo_b_s vdd_rx_s 0 slicer
* slicer outputs: the deserialiser's input inverter on q, its dummy on q_b, 2 fF of wire each
xmld_qe_s_n qe_s_ld qe_s 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmld_qe_s_p qe_s_ld qe_s vdd_rx_s vdd_rx_s sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_qe_s qe_s 0 2f
xmld_qe_b_s_n qe_b_s_ld qe_b_s 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmld_qe_b_s_p qe_b_s_ld qe_b_s vdd_rx_s vdd_rx_s sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_qe_b_s qe_b_s 0 2f
xmld_qo_s_n qo_s_ld qo_s 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmld_qo_s_p qo_s_ld qo_s vdd_rx_s vdd_rx_s sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_qo_s qo_s 0 2f
xmld_qo_b_s_n qo_b_s_ld qo_b_s 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmld_qo_b_s_p qo_b_s_ld qo_b_s vdd_rx_s vdd_rx_s sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_qo_b_s qo_b_s 0 2f
* quiet neighbour: 150 fF and a Thevenin 15.9 kOhm at 1.12 V at both ends of each line
rq_ap_up_s vdd_agg q_ap_s 25.5k
rq_ap_dn_s q_ap_s 0 42.3k
cq_ap_s q_ap_s 0 150f
rq_an_up_s vdd_agg q_an_s 25.5k
rq_an_dn_s q_an_s 0 42.3k
cq_an_s q_an_s 0 150f
rq_bp_up_s vdd_agg q_bp_s 25.5k
rq_bp_dn_s q_bp_s 0 42.3k
cq_bp_s q_bp_s 0 150f
rq_bn_up_s vdd_agg q_bn_s 25.5k
rq_bn_dn_s q_bn_s 0 42.3k
cq_bn_s q_bn_s 0 150f

* --- operating point: line nodes and the Gm chains start at the line's level
.nodeset v(tx_p_l)=1.1 v(tx_n_l)=1.1 v(bump_tp_l)=1.1 v(bump_tn_l)=1.1 v(bump_rp_l)=1.1 v(bump_rn_l)=1.1
+ v(rx_p_l)=1.1 v(rx_n_l)=1.1 v(tx_p_s)=1.1 v(tx_n_s)=1.1 v(bump_tp_s)=1.1 v(bump_tn_s)=1.1
+ v(bump_rp_s)=1.1 v(bump_rn_s)=1.1 v(rx_p_s)=1.1 v(rx_n_s)=1.1
.nodeset v(xdrv_l.gmo_p)=1.1 v(xdrv_l.gmr0_1_p)=1.1 v(xdrv_l.gmr0_2_p)=1.1 v(xdrv_l.gmr0_3_p)=1.1
+ v(xdrv_l.gmr1_1_p)=1.1 v(xdrv_l.gmsw0_p)=1.1 v(xdrv_l.gmsw1_p)=1.1 v(xdrv_l.gmsw2_p)=1.1
+ v(xdrv_l.gmo_n)=1.1 v(xdrv_l.gmr0_1_n)=1.1 v(xdrv_l.gmr0_2_n)=1.1 v(xdrv_l.gmr0_3_n)=1.1
+ v(xdrv_l.gmr1_1_n)=1.1 v(xdrv_l.gmsw0_n)=1.1 v(xdrv_l.gmsw1_n)=1.1 v(xdrv_l.gmsw2_n)=1.1
.nodeset v(xdrv_s.gmo_p)=1.1 v(xdrv_s.gmr0_1_p)=1.1 v(xdrv_s.gmr0_2_p)=1.1 v(xdrv_s.gmr0_3_p)=1.1
+ v(xdrv_s.gmr1_1_p)=1.1 v(xdrv_s.gmsw0_p)=1.1 v(xdrv_s.gmsw1_p)=1.1 v(xdrv_s.gmsw2_p)=1.1
+ v(xdrv_s.gmo_n)=1.1 v(xdrv_s.gmr0_1_n)=1.1 v(xdrv_s.gmr0_2_n)=1.1 v(xdrv_s.gmr0_3_n)=1.1
+ v(xdrv_s.gmr1_1_n)=1.1 v(xdrv_s.gmsw0_n)=1.1 v(xdrv_s.gmsw1_n)=1.1 v(xdrv_s.gmsw2_n)=1.1

.options noinit reltol=5e-3 abstol=1e-12 vntol=1e-6 method=trap klu bypass=1 trtol=10
.tran 5p 51000p 0 40p

.control
set num_threads=1                                 $ one thread a run
save rx_p_l rx_n_l rx_p_s rx_n_s qe_l qo_l qe_s qo_s vdd_tx_l
run
let vd_l = v(rx_p_l) - v(rx_n_l)
let vd_s = v(rx_p_s) - v(rx_n_s)
let cm_l = (v(rx_p_l) + v(rx_n_l))/2
let cm_s = (v(rx_p_s) + v(rx_n_s))/2
$ --- receiver crossings into each run (source edges at 18.0 ns and 34.0 ns)
meas tran tc1_l when vd_l=0 rise=1 from=18000p
meas tran tc0_l when vd_l=0 fall=1 from=34000p
meas tran tc1_s when vd_s=0 rise=1 from=18000p
meas tran tc0_s when vd_s=0 fall=1 from=34000p
meas tran cma_l find cm_l at=33900p
meas tran cma_s find cm_s at=33900p
$ --- slicer decisions: q 900 ps after the last ck (even) and ck_b (odd) rising edges of each run
meas tran qe1_l find v(qe_l) at=34400p
meas tran qo1_l find v(qo_l) at=34900p
meas tran qe0_l find v(qe_l) at=50400p
meas tran qo0_l find v(qo_l) at=50900p
meas tran qe1_s find v(qe_s) at=34400p
meas tran qo1_s find v(qo_s) at=34900p
meas tran qe0_s find v(qe_s) at=50400p
meas tran qo0_s find v(qo_s) at=50900p
let vhalf = 0.5*v(vdd_tx_l)[0]
let slicer_ok_long = (qe1_l gt vhalf) * (qo1_l gt vhalf) * (qe0_l lt vhalf) * (qo0_l lt vhalf)
let slicer_ok_short = (qe1_s gt vhalf) * (qo1_s gt vhalf) * (qe0_s lt vhalf) * (qo0_s lt vhalf)
let delay1_long_ps = (tc1_l - 18000p)*1e12
let delay0_long_ps = (tc0_l - 34000p)*1e12
let delay1_short_ps = (tc1_s - 18000p)*1e12
let delay0_short_ps = (tc0_s - 34000p)*1e12
let cm_long_mv = cma_l*1e3
let cm_short_mv = cma_s*1e3
echo "delay1_long_ps = $&delay1_long_ps"
echo "delay0_long_ps = $&delay0_long_ps"
echo "delay1_short_ps = $&delay1_short_ps"
echo "delay0_short_ps = $&delay0_short_ps"
echo "cm_long_mv = $&cm_long_mv"
echo "cm_short_mv = $&cm_short_mv"
echo "slicer_ok_long = $&slicer_ok_long"
echo "slicer_ok_short = $&slicer_ok_short"
$ --- the runs on a uniform grid (linearize: the .tran step, 5 ps): index of time t is t/dt
linearize vd_l vd_s
let dt = time[1] - time[0]
let a1_l = floor((tran1.tc1_l + 250p)/dt + 0.5)
let b1_l = floor((tran1.tc1_l + 31.5*500p)/dt + 0.5)
let a0_l = floor((tran1.tc0_l + 250p)/dt + 0.5)
let b0_l = floor((tran1.tc0_l + 31.5*500p)/dt + 0.5)
let a1_s = floor((tran1.tc1_s + 250p)/dt + 0.5)
let b1_s = floor((tran1.tc1_s + 31.5*500p)/dt + 0.5)
let a0_s = floor((tran1.tc0_s + 250p)/dt + 0.5)
let b0_s = floor((tran1.tc0_s + 31.5*500p)/dt + 0.5)
let nlast = length(vd_l) - 1
if b0_l gt nlast
  echo "cid: the run of zeros on the long route ends after the transient"
  quit 1
end
if b0_s gt nlast
  echo "cid: the run of zeros on the short route ends after the transient"
  quit 1
end
$ least sign x vdiff at the middles of the 32 bits of each run
let lo1_l = 10
let lo0_l = 10
let lo1_s = 10
let lo0_s = 10
let k = 0
while k lt 32
  let v1l = vd_l[floor((tran1.tc1_l + (k + 0.5)*500p)/dt + 0.5)]
  let v0l = -vd_l[floor((tran1.tc0_l + (k + 0.5)*500p)/dt + 0.5)]
  let v1s = vd_s[floor((tran1.tc1_s + (k + 0.5)*500p)/dt + 0.5)]
  let v0s = -vd_s[floor((tran1.tc0_s + (k + 0.5)*500p)/dt + 0.5)]
  if v1l lt lo1_l
    let lo1_l = v1l
  end
  if v0l lt lo0_l
    let lo0_l = v0l
  end
  if v1s lt lo1_s
    let lo1_s = v1s
  end
  if v0s lt lo0_s
    let lo0_s = v0s
  end
  let k = k + 1
end
let lo1_long_mv = lo1_l*1e3
let lo0_long_mv = lo0_l*1e3
let lo1_short_mv = lo1_s*1e3
let lo0_short_mv = lo0_s*1e3
$ the least at any phase over the same span
let dip_long_mv = vecmin(vd_l[a1_l,b1_l])*1e3
if vecmin(-vd_l[a0_l,b0_l])*1e3 lt dip_long_mv
  let dip_long_mv = vecmin(-vd_l[a0_l,b0_l])*1e3
end
let dip_short_mv = vecmin(vd_s[a1_s,b1_s])*1e3
if vecmin(-vd_s[a0_s,b0_s])*1e3 lt dip_short_mv
  let dip_short_mv = vecmin(-vd_s[a0_s,b0_s])*1e3
end
let first1_long_mv = vd_l[a1_l]*1e3
let first0_long_mv = -vd_l[a0_l]*1e3
let first1_short_mv = vd_s[a1_s]*1e3
let first0_short_mv = -vd_s[a0_s]*1e3
let end1_long_mv = vd_l[b1_l]*1e3
let end0_long_mv = -vd_l[b0_l]*1e3
let end1_short_mv = vd_s[b1_s]*1e3
let end0_short_mv = -vd_s[b0_s]*1e3
let level_long_mv = lo1_long_mv
if lo0_long_mv lt level_long_mv
  let level_long_mv = lo0_long_mv
end
let level_short_mv = lo1_short_mv
if lo0_short_mv lt level_short_mv
  let level_short_mv = lo0_short_mv
end
echo "level_long_mv = $&level_long_mv"
echo "level_short_mv = $&level_short_mv"
echo "lo1_long_mv = $&lo1_long_mv"
echo "lo0_long_mv = $&lo0_long_mv"
echo "lo1_short_mv = $&lo1_short_mv"
echo "lo0_short_mv = $&lo0_short_mv"
echo "first1_long_mv = $&first1_long_mv"
echo "first0_long_mv = $&first0_long_mv"
echo "first1_short_mv = $&first1_short_mv"
echo "first0_short_mv = $&first0_short_mv"
echo "end1_long_mv = $&end1_long_mv"
echo "end0_long_mv = $&end0_long_mv"
echo "end1_short_mv = $&end1_short_mv"
echo "end0_short_mv = $&end0_short_mv"
echo "dip_long_mv = $&dip_long_mv"
echo "dip_short_mv = $&dip_short_mv"
rusage all
.endc
.end
