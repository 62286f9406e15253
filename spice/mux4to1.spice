* mux4to1 -- 4:1 serialiser of one TX bit: four 500 Mb/s inputs to NRZ 2 Gb/s with its complement
*
* Function: d0..d3 are ser8to4's q0..q3 (they change every 2 ns at the ck500 rising edges). They
*   are sampled at ck500 falling, 1 ns away from their changes, and leave at out in the order
*   d0, d1, d2, d3, 500 ps each: for the nibble sampled at the ck500 falling edge at 2m+1 ns, d0
*   starts at 2m+2.5 ns + t_mux (a ck1g falling edge), d1 at 2m+3 ns + t_mux (ck1g rising), etc.
*   Every output transition is launched by a ck1g edge (both edges used) through the final mux.
* Topology:
*   1) two half-rate 2:1 muxes at 500 MHz, C2MOS (clocked-inverter, dynamic) latches:
*      even (d0, d2) -> e and odd (d1, d3) -> o. Each: A flopped on ck500 falling (master open
*      while ck500 high), B flopped then held by a latch open while ck500 high; two tri-state
*      inverters select A while ck500 high and B while low, so each input is stable while it is
*      selected. e = d0 then d2, o = d1 then d3, 1 ns each, changing at the ck500 edges.
*   2) 1 GHz retiming, in both polarities (e_b, o_b from one inverter each): el/el_b = e latched
*      by a C2MOS latch open while ck1g high (e changes early in that window); of/of_b = o flopped
*      on ck1g falling (master open while ck1g high, slave while low), i.e. half a UI later.
*      Every final-mux input (el, el_b, of, of_b) is the same static inverter behind a dynamic
*      node, loaded only by the final mux, so the two polarities are matched.
*   3) final 2:1 muxes, one for out (el, of) and one for out_b (el_b, of_b), transmission gates:
*      el while ck1g low, of while ck1g high; then two inverters each side to the pins.
*      Measured at typical: el/el_b change 160-230 ps after each ck1g rising edge and are
*      selected from 500 ps to 1000 ps after it (margins >= 270 ps before, >= 160 ps after);
*      of/of_b change 77-93 ps after each falling edge, selected from 500 to 1000 ps after it
*      (>= 400 ps before, >= 77 ps after).
*   Transistors: 2 x 30 (half-rate muxes) + 4 (e_b, o_b) + 32 (retiming) + 8 (final muxes)
*   + 8 (buffers) = 112.
*   Net names: e*/o* the even/odd half-rate muxes (as in ser8to4: ?am/?as A master/slave,
*   ?bm/?bs/?bh B master/slave/hold); el_x/elc_x, om_x/os_x, ocm_x/ocs_x the dynamic 1 GHz
*   latch nodes; out_mx/out_b_mx the final mux nodes, out_inv/out_b_inv the first buffers;
*   <stage>_pm/_nm the stack nodes of a clocked inverter.
* Ports: d0..d3 (CMOS 0..vdd, 500 Mb/s), ck500 ck500_b ck1g ck1g_b (CMOS 0..vdd, complementary
*   bench phases, rising edges aligned: ck500 at 2k ns, ck1g at k ns), out out_b (CMOS 0..vdd,
*   2 Gb/s NRZ, complementary; drive the predriver's input), vdd, vss.
* Sizing (typical figures measured here: gate capacitance 1.26 fF/um of width; on-resistance
*   about 2.0 kOhm*um for the nfet and 5.6 kOhm*um for the pfet, from 10 fF edge times):
*   l_um = 0.15 throughout (the kit's minimum).
*   Latches as in ser8to4: wn_um = 0.42, wp_um = 0.84 (balanced at fan-out 1: 27 ps both
*   edges), wck_um = 0.42 on both clocked devices (equal gate width on each clock and its
*   complement); a latch output carries ~2.4 fF, pull-up (6.7 + 13.3) kOhm x 2.4 fF = 48 ps
*   against a 500 ps ck1g half-period. Longest dynamic hold 1 ns; droop below 0.1 mV (see
*   ser8to4's header for the off-currents).
*   wtn_um = 0.64, wtp_um = 1.26 (tri-state muxes, larger than ser8to4's): e carries e_b's
*   inverter 1.6 fF + one latch data pair 1.6 fF + drains ~2 fF = 5.2 fF, pull-up
*   2 x 4.4 kOhm x 5.2 fF = 46 ps; measured e 66 ps after the ck500 edge (mean, typical).
*   w1n_um = 0.42, w1p_um = 0.84 on data and clocked devices of the six 1 GHz latches (clocked
*   pfet twice wck_um): pull-up (6.7 + 6.7) kOhm x 2.4 fF = 32 ps. Both sizes serve the one
*   setup path, ck500 edge -> e -> e_b -> el_b latch, which must settle before the final mux
*   selects el_b 500 ps after the ck1g rising edge: measured at most 229 ps (typical) and 299 ps
*   (slow); with ser8to4's sizes it was 268 ps and 353 ps.
*   wr_n_um = 0.42, wr_p_um = 0.84: final-mux drivers; each carries one transmission gate's
*   drains and, when selected, the mux node (~3 fF): (4.7 kOhm + ~4 kOhm gate) x 3 fF = 26 ps.
*   wm_n_um = 0.42, wm_p_um = 0.84: final transmission gates; ck1g to out_mx measured 33 ps.
*   wb1_n_um = 0.42, wb1_p_um = 0.84: first buffer, fan-out (1.2 + 3.6) x 1.26 / 1.6 = 3.8,
*   measured 66 ps (out_mx to out_inv).
*   wb2_n_um = 1.2, wb2_p_um = 3.6: output inverter into 10 fF of predriver input + 3 fF wire +
*   ~3 fF own drains = 16 fF: 2.0 kOhm*um / 1.2 um x 16 fF = 27 ps, i.e. ~40 ps 20-80%
*   (measured 41 ps rise, 42 ps fall, 52 ps delay). The pfet is 3 x the nfet because at this load
*   a 2.5 x pfet measured 46 ps rise against 39 ps fall and put out and out_b 16 ps apart; with
*   3 x they are 1.0 ps apart (typical).
* t_mux (ck1g 50% at the pin to the out/out_b crossing) = 33 + 66 + 52 = 151 ps at typical. To
*   adjust it: each further pair of 0.42/0.84 inverters ahead of buf1 adds ~50 ps (measured:
*   201 ps with four stages); within a stage count, a smaller wb2 (or a larger load) adds delay
*   continuously, and each extra fF on out adds ~1.9 ps (measured: +5 fF gave +9.3 ps).
* Estimated wire loads: cw_out, cw_out_b = 3 fF each (about 25 um to the predriver at ~0.13
*   fF/um); cw_ck500, cw_ck500_b = 6 fF each (~45 um along the two half-rate muxes); cw_ck1g,
*   cw_ck1g_b = 4 fF each (~30 um over the retiming latches and final muxes).
* Pin loads (charge over one rising edge / vdd, benches/mux4to1_tb.sp, typical): d0..d3 about
*   1.5 fF; ck500 12.8 fF, ck500_b 13.7 fF, ck1g 9.4 fF, ck1g_b 9.9 fF (wire estimates
*   included). A CMOS clock driver would spend about 53 fJ a bit on them at 2 Gb/s.
* Corners seen (benches/mux4to1_tb.sp, 72 bits, and benches/serialiser_tb.sp, 88 bits):
*   typical (tt, 1.8 V, 27 C): 0 wrong of 72 (and of 88 with ser8to4); t_mux 151.0 ps (spread
*     over the pattern 0.06 ps); out/out_b skew 1.0 ps worst; DCD 0.03 ps; out 20-80% 41 ps rise,
*     42 ps fall; latency 4.650 ns from the ck250 edge that samples a word to its d0 at out;
*     supply 73 fJ a bit (PRBS7, load included), clock pins 53 fJ a bit more if CMOS-driven.
*   slow (ss, 1.71 V, 105 C): 0 wrong; t_mux 204.9 ps; skew 0.1 ps; DCD 0.01 ps; 53/56 ps
*     rise/fall; latency 4.704 ns; 68 fJ a bit, clock pins 47 fJ.
*   fast (ff, 1.89 V, -40 C): 0 wrong; t_mux 115.6 ps; skew 4.1 ps; DCD 0.01 ps; 34/34 ps;
*     latency 4.615 ns; 78 fJ a bit, clock pins 59 fJ.
* Known limits: dynamic nodes (clocks must run). Timing window, measured in mux4to1_tb by moving
*   ck500 against ck1g: error-free with ck500 up to 250 ps late at typical (wrong bits at 350 ps)
*   and 150 ps late at slow (wrong bits at 250 ps), and 400 ps early at typical; the lane's phases
*   are aligned. The bench's 50% clocks give DCD ~0: a real ck1g's duty error passes straight to
*   the output, since each half of ck1g is one bit.
.subckt mux4to1 d0 d1 d2 d3 ck500 ck500_b ck1g ck1g_b out out_b vdd vss
.param l_um=0.15 wn_um=0.42 wp_um=0.84 wck_um=0.42 wtn_um=0.64 wtp_um=1.26
.param w1n_um=0.42 w1p_um=0.84
.param wr_n_um=0.42 wr_p_um=0.84 wm_n_um=0.42 wm_p_um=0.84
.param wb1_n_um=0.42 wb1_p_um=0.84 wb2_n_um=1.2 wb2_p_um=3.6
* ---- even half-rate mux: e = d0 while ck500 high, d2 while ck500 low
* A master: eam_b = not d0 while ck500 high
xmeam_pd eam_pm d0 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
xmeam_pc eam_b ck500_b eam_pm vdd sky130_fd_pr__pfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xmeam_nc eam_b ck500 eam_nm vss sky130_fd_pr__nfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xmeam_nd eam_nm d0 vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
* A slave: ea = d0 flopped (changes as ck500_b rises)
xmeas_pd eas_pm eam_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
xmeas_pc ea ck500 eas_pm vdd sky130_fd_pr__pfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xmeas_nc ea ck500_b eas_nm vss sky130_fd_pr__nfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xmeas_nd eas_nm eam_b vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
* A polarity inverter (its gate is the only load on the dynamic node ea)
xmea_inv_n ea_b ea vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
xmea_inv_p ea_b ea vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
* B master
xmebm_pd ebm_pm d2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
xmebm_pc ebm_b ck500_b ebm_pm vdd sky130_fd_pr__pfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xmebm_nc ebm_b ck500 ebm_nm vss sky130_fd_pr__nfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xmebm_nd ebm_nm d2 vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
* B slave: eb = d2 flopped
xmebs_pd ebs_pm ebm_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
xmebs_pc eb ck500 ebs_pm vdd sky130_fd_pr__pfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xmebs_nc eb ck500_b ebs_nm vss sky130_fd_pr__nfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xmebs_nd ebs_nm ebm_b vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
* B hold latch: eb_b = not eb, moves half a cycle later
xmebh_pd ebh_pm eb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
xmebh_pc eb_b ck500_b ebh_pm vdd sky130_fd_pr__pfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xmebh_nc eb_b ck500 ebh_nm vss sky130_fd_pr__nfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xmebh_nd ebh_nm eb vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
* mux, two tri-state inverters: e = not ea_b while ck500 high, not eb_b while ck500_b high
xme_ta_pd e_ta_pm ea_b vdd vdd sky130_fd_pr__pfet_01v8 w={wtp_um} l={l_um} ad={wtp_um*0.29} as={wtp_um*0.29} pd={2*(wtp_um+0.29)} ps={2*(wtp_um+0.29)}
xme_ta_pc e ck500_b e_ta_pm vdd sky130_fd_pr__pfet_01v8 w={wtp_um} l={l_um} ad={wtp_um*0.29} as={wtp_um*0.29} pd={2*(wtp_um+0.29)} ps={2*(wtp_um+0.29)}
xme_ta_nc e ck500 e_ta_nm vss sky130_fd_pr__nfet_01v8 w={wtn_um} l={l_um} ad={wtn_um*0.29} as={wtn_um*0.29} pd={2*(wtn_um+0.29)} ps={2*(wtn_um+0.29)}
xme_ta_nd e_ta_nm ea_b vss vss sky130_fd_pr__nfet_01v8 w={wtn_um} l={l_um} ad={wtn_um*0.29} as={wtn_um*0.29} pd={2*(wtn_um+0.29)} ps={2*(wtn_um+0.29)}
xme_tb_pd e_tb_pm eb_b vdd vdd sky130_fd_pr__pfet_01v8 w={wtp_um} l={l_um} ad={wtp_um*0.29} as={wtp_um*0.29} pd={2*(wtp_um+0.29)} ps={2*(wtp_um+0.29)}
xme_tb_pc e ck500 e_tb_pm vdd sky130_fd_pr__pfet_01v8 w={wtp_um} l={l_um} ad={wtp_um*0.29} as={wtp_um*0.29} pd={2*(wtp_um+0.29)} ps={2*(wtp_um+0.29)}
xme_tb_nc e ck500_b e_tb_nm vss sky130_fd_pr__nfet_01v8 w={wtn_um} l={l_um} ad={wtn_um*0.29} as={wtn_um*0.29} pd={2*(wtn_um+0.29)} ps={2*(wtn_um+0.29)}
xme_tb_nd e_tb_nm eb_b vss vss sky130_fd_pr__nfet_01v8 w={wtn_um} l={l_um} ad={wtn_um*0.29} as={wtn_um*0.29} pd={2*(wtn_um+0.29)} ps={2*(wtn_um+0.29)}
* ---- odd half-rate mux: o = d1 while ck500 high, d3 while ck500 low
* A master: oam_b = not d1 while ck500 high
xmoam_pd oam_pm d1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
xmoam_pc oam_b ck500_b oam_pm vdd sky130_fd_pr__pfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xmoam_nc oam_b ck500 oam_nm vss sky130_fd_pr__nfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xmoam_nd oam_nm d1 vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
* A slave: oa = d1 flopped (changes as ck500_b rises)
xmoas_pd oas_pm oam_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
xmoas_pc oa ck500 oas_pm vdd sky130_fd_pr__pfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xmoas_nc oa ck500_b oas_nm vss sky130_fd_pr__nfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xmoas_nd oas_nm oam_b vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
* A polarity inverter (its gate is the only load on the dynamic node oa)
xmoa_inv_n oa_b oa vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
xmoa_inv_p oa_b oa vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
* B master
xmobm_pd obm_pm d3 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
xmobm_pc obm_b ck500_b obm_pm vdd sky130_fd_pr__pfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xmobm_nc obm_b ck500 obm_nm vss sky130_fd_pr__nfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xmobm_nd obm_nm d3 vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
* B slave: ob = d3 flopped
xmobs_pd obs_pm obm_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
xmobs_pc ob ck500 obs_pm vdd sky130_fd_pr__pfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xmobs_nc ob ck500_b obs_nm vss sky130_fd_pr__nfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xmobs_nd obs_nm obm_b vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
* B hold latch: ob_b = not ob, moves half a cycle later
xmobh_pd obh_pm ob vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
xmobh_pc ob_b ck500_b obh_pm vdd sky130_fd_pr__pfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xmobh_nc ob_b ck500 obh_nm vss sky130_fd_pr__nfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xmobh_nd obh_nm ob vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
* mux, two tri-state inverters: o = not oa_b while ck500 high, not ob_b while ck500_b high
xmo_ta_pd o_ta_pm oa_b vdd vdd sky130_fd_pr__pfet_01v8 w={wtp_um} l={l_um} ad={wtp_um*0.29} as={wtp_um*0.29} pd={2*(wtp_um+0.29)} ps={2*(wtp_um+0.29)}
xmo_ta_pc o ck500_b o_ta_pm vdd sky130_fd_pr__pfet_01v8 w={wtp_um} l={l_um} ad={wtp_um*0.29} as={wtp_um*0.29} pd={2*(wtp_um+0.29)} ps={2*(wtp_um+0.29)}
xmo_ta_nc o ck500 o_ta_nm vss sky130_fd_pr__nfet_01v8 w={wtn_um} l={l_um} ad={wtn_um*0.29} as={wtn_um*0.29} pd={2*(wtn_um+0.29)} ps={2*(wtn_um+0.29)}
xmo_ta_nd o_ta_nm oa_b vss vss sky130_fd_pr__nfet_01v8 w={wtn_um} l={l_um} ad={wtn_um*0.29} as={wtn_um*0.29} pd={2*(wtn_um+0.29)} ps={2*(wtn_um+0.29)}
xmo_tb_pd o_tb_pm ob_b vdd vdd sky130_fd_pr__pfet_01v8 w={wtp_um} l={l_um} ad={wtp_um*0.29} as={wtp_um*0.29} pd={2*(wtp_um+0.29)} ps={2*(wtp_um+0.29)}
xmo_tb_pc o ck500 o_tb_pm vdd sky130_fd_pr__pfet_01v8 w={wtp_um} l={l_um} ad={wtp_um*0.29} as={wtp_um*0.29} pd={2*(wtp_um+0.29)} ps={2*(wtp_um+0.29)}
xmo_tb_nc o ck500_b o_tb_nm vss sky130_fd_pr__nfet_01v8 w={wtn_um} l={l_um} ad={wtn_um*0.29} as={wtn_um*0.29} pd={2*(wtn_um+0.29)} ps={2*(wtn_um+0.29)}
xmo_tb_nd o_tb_nm ob_b vss vss sky130_fd_pr__nfet_01v8 w={wtn_um} l={l_um} ad={wtn_um*0.29} as={wtn_um*0.29} pd={2*(wtn_um+0.29)} ps={2*(wtn_um+0.29)}
* ---- complements of e and o (each 1 GHz latch takes one polarity)
xme_cp_n e_b e vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
xme_cp_p e_b e vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
xmo_cp_n o_b o vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
xmo_cp_p o_b o vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
* ---- 1 GHz retiming, both polarities: e latched while ck1g high, o flopped on ck1g falling;
*      every final-mux input is the same static inverter behind a dynamic C2MOS node
* e latch: el_x = e_b while ck1g high, held while low
xmel_pd el_pm e vdd vdd sky130_fd_pr__pfet_01v8 w={w1p_um} l={l_um} ad={w1p_um*0.29} as={w1p_um*0.29} pd={2*(w1p_um+0.29)} ps={2*(w1p_um+0.29)}
xmel_pc el_x ck1g_b el_pm vdd sky130_fd_pr__pfet_01v8 w={w1p_um} l={l_um} ad={w1p_um*0.29} as={w1p_um*0.29} pd={2*(w1p_um+0.29)} ps={2*(w1p_um+0.29)}
xmel_nc el_x ck1g el_nm vss sky130_fd_pr__nfet_01v8 w={w1n_um} l={l_um} ad={w1n_um*0.29} as={w1n_um*0.29} pd={2*(w1n_um+0.29)} ps={2*(w1n_um+0.29)}
xmel_nd el_nm e vss vss sky130_fd_pr__nfet_01v8 w={w1n_um} l={l_um} ad={w1n_um*0.29} as={w1n_um*0.29} pd={2*(w1n_um+0.29)} ps={2*(w1n_um+0.29)}
xmel_inv_n el el_x vss vss sky130_fd_pr__nfet_01v8 w={wr_n_um} l={l_um} ad={wr_n_um*0.29} as={wr_n_um*0.29} pd={2*(wr_n_um+0.29)} ps={2*(wr_n_um+0.29)}
xmel_inv_p el el_x vdd vdd sky130_fd_pr__pfet_01v8 w={wr_p_um} l={l_um} ad={wr_p_um*0.29} as={wr_p_um*0.29} pd={2*(wr_p_um+0.29)} ps={2*(wr_p_um+0.29)}
* e_b latch: elc_x = e likewise
xmelc_pd elc_pm e_b vdd vdd sky130_fd_pr__pfet_01v8 w={w1p_um} l={l_um} ad={w1p_um*0.29} as={w1p_um*0.29} pd={2*(w1p_um+0.29)} ps={2*(w1p_um+0.29)}
xmelc_pc elc_x ck1g_b elc_pm vdd sky130_fd_pr__pfet_01v8 w={w1p_um} l={l_um} ad={w1p_um*0.29} as={w1p_um*0.29} pd={2*(w1p_um+0.29)} ps={2*(w1p_um+0.29)}
xmelc_nc elc_x ck1g elc_nm vss sky130_fd_pr__nfet_01v8 w={w1n_um} l={l_um} ad={w1n_um*0.29} as={w1n_um*0.29} pd={2*(w1n_um+0.29)} ps={2*(w1n_um+0.29)}
xmelc_nd elc_nm e_b vss vss sky130_fd_pr__nfet_01v8 w={w1n_um} l={l_um} ad={w1n_um*0.29} as={w1n_um*0.29} pd={2*(w1n_um+0.29)} ps={2*(w1n_um+0.29)}
xmelc_inv_n el_b elc_x vss vss sky130_fd_pr__nfet_01v8 w={wr_n_um} l={l_um} ad={wr_n_um*0.29} as={wr_n_um*0.29} pd={2*(wr_n_um+0.29)} ps={2*(wr_n_um+0.29)}
xmelc_inv_p el_b elc_x vdd vdd sky130_fd_pr__pfet_01v8 w={wr_p_um} l={l_um} ad={wr_p_um*0.29} as={wr_p_um*0.29} pd={2*(wr_p_um+0.29)} ps={2*(wr_p_um+0.29)}
* o flop (from o_b): master, transparent while ck1g high
xmom_pd om_pm o_b vdd vdd sky130_fd_pr__pfet_01v8 w={w1p_um} l={l_um} ad={w1p_um*0.29} as={w1p_um*0.29} pd={2*(w1p_um+0.29)} ps={2*(w1p_um+0.29)}
xmom_pc om_x ck1g_b om_pm vdd sky130_fd_pr__pfet_01v8 w={w1p_um} l={l_um} ad={w1p_um*0.29} as={w1p_um*0.29} pd={2*(w1p_um+0.29)} ps={2*(w1p_um+0.29)}
xmom_nc om_x ck1g om_nm vss sky130_fd_pr__nfet_01v8 w={w1n_um} l={l_um} ad={w1n_um*0.29} as={w1n_um*0.29} pd={2*(w1n_um+0.29)} ps={2*(w1n_um+0.29)}
xmom_nd om_nm o_b vss vss sky130_fd_pr__nfet_01v8 w={w1n_um} l={l_um} ad={w1n_um*0.29} as={w1n_um*0.29} pd={2*(w1n_um+0.29)} ps={2*(w1n_um+0.29)}
* o flop: slave, transparent while ck1g low
xmos_pd os_pm om_x vdd vdd sky130_fd_pr__pfet_01v8 w={w1p_um} l={l_um} ad={w1p_um*0.29} as={w1p_um*0.29} pd={2*(w1p_um+0.29)} ps={2*(w1p_um+0.29)}
xmos_pc os_x ck1g os_pm vdd sky130_fd_pr__pfet_01v8 w={w1p_um} l={l_um} ad={w1p_um*0.29} as={w1p_um*0.29} pd={2*(w1p_um+0.29)} ps={2*(w1p_um+0.29)}
xmos_nc os_x ck1g_b os_nm vss sky130_fd_pr__nfet_01v8 w={w1n_um} l={l_um} ad={w1n_um*0.29} as={w1n_um*0.29} pd={2*(w1n_um+0.29)} ps={2*(w1n_um+0.29)}
xmos_nd os_nm om_x vss vss sky130_fd_pr__nfet_01v8 w={w1n_um} l={l_um} ad={w1n_um*0.29} as={w1n_um*0.29} pd={2*(w1n_um+0.29)} ps={2*(w1n_um+0.29)}
xmos_inv_n of os_x vss vss sky130_fd_pr__nfet_01v8 w={wr_n_um} l={l_um} ad={wr_n_um*0.29} as={wr_n_um*0.29} pd={2*(wr_n_um+0.29)} ps={2*(wr_n_um+0.29)}
xmos_inv_p of os_x vdd vdd sky130_fd_pr__pfet_01v8 w={wr_p_um} l={l_um} ad={wr_p_um*0.29} as={wr_p_um*0.29} pd={2*(wr_p_um+0.29)} ps={2*(wr_p_um+0.29)}
* o_b flop (from o): master
xmocm_pd ocm_pm o vdd vdd sky130_fd_pr__pfet_01v8 w={w1p_um} l={l_um} ad={w1p_um*0.29} as={w1p_um*0.29} pd={2*(w1p_um+0.29)} ps={2*(w1p_um+0.29)}
xmocm_pc ocm_x ck1g_b ocm_pm vdd sky130_fd_pr__pfet_01v8 w={w1p_um} l={l_um} ad={w1p_um*0.29} as={w1p_um*0.29} pd={2*(w1p_um+0.29)} ps={2*(w1p_um+0.29)}
xmocm_nc ocm_x ck1g ocm_nm vss sky130_fd_pr__nfet_01v8 w={w1n_um} l={l_um} ad={w1n_um*0.29} as={w1n_um*0.29} pd={2*(w1n_um+0.29)} ps={2*(w1n_um+0.29)}
xmocm_nd ocm_nm o vss vss sky130_fd_pr__nfet_01v8 w={w1n_um} l={l_um} ad={w1n_um*0.29} as={w1n_um*0.29} pd={2*(w1n_um+0.29)} ps={2*(w1n_um+0.29)}
* o_b flop: slave
xmocs_pd ocs_pm ocm_x vdd vdd sky130_fd_pr__pfet_01v8 w={w1p_um} l={l_um} ad={w1p_um*0.29} as={w1p_um*0.29} pd={2*(w1p_um+0.29)} ps={2*(w1p_um+0.29)}
xmocs_pc ocs_x ck1g ocs_pm vdd sky130_fd_pr__pfet_01v8 w={w1p_um} l={l_um} ad={w1p_um*0.29} as={w1p_um*0.29} pd={2*(w1p_um+0.29)} ps={2*(w1p_um+0.29)}
xmocs_nc ocs_x ck1g_b ocs_nm vss sky130_fd_pr__nfet_01v8 w={w1n_um} l={l_um} ad={w1n_um*0.29} as={w1n_um*0.29} pd={2*(w1n_um+0.29)} ps={2*(w1n_um+0.29)}
xmocs_nd ocs_nm ocm_x vss vss sky130_fd_pr__nfet_01v8 w={w1n_um} l={l_um} ad={w1n_um*0.29} as={w1n_um*0.29} pd={2*(w1n_um+0.29)} ps={2*(w1n_um+0.29)}
xmocs_inv_n of_b ocs_x vss vss sky130_fd_pr__nfet_01v8 w={wr_n_um} l={l_um} ad={wr_n_um*0.29} as={wr_n_um*0.29} pd={2*(wr_n_um+0.29)} ps={2*(wr_n_um+0.29)}
xmocs_inv_p of_b ocs_x vdd vdd sky130_fd_pr__pfet_01v8 w={wr_p_um} l={l_um} ad={wr_p_um*0.29} as={wr_p_um*0.29} pd={2*(wr_p_um+0.29)} ps={2*(wr_p_um+0.29)}
* ---- final 2:1 muxes, one per output polarity: el (el_b) while ck1g low, of (of_b) while ck1g high
xmout_tge_n out_mx ck1g_b el vss sky130_fd_pr__nfet_01v8 w={wm_n_um} l={l_um} ad={wm_n_um*0.29} as={wm_n_um*0.29} pd={2*(wm_n_um+0.29)} ps={2*(wm_n_um+0.29)}
xmout_tge_p out_mx ck1g el vdd sky130_fd_pr__pfet_01v8 w={wm_p_um} l={l_um} ad={wm_p_um*0.29} as={wm_p_um*0.29} pd={2*(wm_p_um+0.29)} ps={2*(wm_p_um+0.29)}
xmout_tgo_n out_mx ck1g of vss sky130_fd_pr__nfet_01v8 w={wm_n_um} l={l_um} ad={wm_n_um*0.29} as={wm_n_um*0.29} pd={2*(wm_n_um+0.29)} ps={2*(wm_n_um+0.29)}
xmout_tgo_p out_mx ck1g_b of vdd sky130_fd_pr__pfet_01v8 w={wm_p_um} l={l_um} ad={wm_p_um*0.29} as={wm_p_um*0.29} pd={2*(wm_p_um+0.29)} ps={2*(wm_p_um+0.29)}
xmout_b_tge_n out_b_mx ck1g_b el_b vss sky130_fd_pr__nfet_01v8 w={wm_n_um} l={l_um} ad={wm_n_um*0.29} as={wm_n_um*0.29} pd={2*(wm_n_um+0.29)} ps={2*(wm_n_um+0.29)}
xmout_b_tge_p out_b_mx ck1g el_b vdd sky130_fd_pr__pfet_01v8 w={wm_p_um} l={l_um} ad={wm_p_um*0.29} as={wm_p_um*0.29} pd={2*(wm_p_um+0.29)} ps={2*(wm_p_um+0.29)}
xmout_b_tgo_n out_b_mx ck1g of_b vss sky130_fd_pr__nfet_01v8 w={wm_n_um} l={l_um} ad={wm_n_um*0.29} as={wm_n_um*0.29} pd={2*(wm_n_um+0.29)} ps={2*(wm_n_um+0.29)}
xmout_b_tgo_p out_b_mx ck1g_b of_b vdd sky130_fd_pr__pfet_01v8 w={wm_p_um} l={l_um} ad={wm_p_um*0.29} as={wm_p_um*0.29} pd={2*(wm_p_um+0.29)} ps={2*(wm_p_um+0.29)}
* ---- output buffers, two inverters each side
xmout_buf1_n out_inv out_mx vss vss sky130_fd_pr__nfet_01v8 w={wb1_n_um} l={l_um} ad={wb1_n_um*0.29} as={wb1_n_um*0.29} pd={2*(wb1_n_um+0.29)} ps={2*(wb1_n_um+0.29)}
xmout_buf1_p out_inv out_mx vdd vdd sky130_fd_pr__pfet_01v8 w={wb1_p_um} l={l_um} ad={wb1_p_um*0.29} as={wb1_p_um*0.29} pd={2*(wb1_p_um+0.29)} ps={2*(wb1_p_um+0.29)}
xmout_buf2_n out out_inv vss vss sky130_fd_pr__nfet_01v8 w={wb2_n_um} l={l_um} ad={wb2_n_um*0.29} as={wb2_n_um*0.29} pd={2*(wb2_n_um+0.29)} ps={2*(wb2_n_um+0.29)}
xmout_buf2_p out out_inv vdd vdd sky130_fd_pr__pfet_01v8 w={wb2_p_um} l={l_um} ad={wb2_p_um*0.29} as={wb2_p_um*0.29} pd={2*(wb2_p_um+0.29)} ps={2*(wb2_p_um+0.29)}
xmout_b_buf1_n out_b_inv out_b_mx vss vss sky130_fd_pr__nfet_01v8 w={wb1_n_um} l={l_um} ad={wb1_n_um*0.29} as={wb1_n_um*0.29} pd={2*(wb1_n_um+0.29)} ps={2*(wb1_n_um+0.29)}
xmout_b_buf1_p out_b_inv out_b_mx vdd vdd sky130_fd_pr__pfet_01v8 w={wb1_p_um} l={l_um} ad={wb1_p_um*0.29} as={wb1_p_um*0.29} pd={2*(wb1_p_um+0.29)} ps={2*(wb1_p_um+0.29)}
xmout_b_buf2_n out_b out_b_inv vss vss sky130_fd_pr__nfet_01v8 w={wb2_n_um} l={l_um} ad={wb2_n_um*0.29} as={wb2_n_um*0.29} pd={2*(wb2_n_um+0.29)} ps={2*(wb2_n_um+0.29)}
xmout_b_buf2_p out_b out_b_inv vdd vdd sky130_fd_pr__pfet_01v8 w={wb2_p_um} l={l_um} ad={wb2_p_um*0.29} as={wb2_p_um*0.29} pd={2*(wb2_p_um+0.29)} ps={2*(wb2_p_um+0.29)}
* ---- estimated wire loads (see header)
cw_ck500 ck500 vss 6f
cw_ck500_b ck500_b vss 6f
cw_ck1g ck1g vss 4f
cw_ck1g_b ck1g_b vss 4f
cw_out out vss 3f
cw_out_b out_b vss 3f
.ends mux4to1
