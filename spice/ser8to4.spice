* ser8to4 -- CMOS 8:4 serialiser stage of one TX bit: 8 bits at 250 MHz to 4 bits at 500 Mb/s
*
* Function: d0..d7 are sampled at the ck250 rising edge (the bench changes them at ck250 falling).
*   For the word sampled at 4n ns, q_i = d_i from 4n+2 ns (ck250 falling) and q_i = d_(i+4) from
*   4n+4 ns (ck250 rising), each for 2 ns, so that mux4to1 sends d0, d1, ..., d7 in that order.
* Topology: four half-rate 2:1 muxes (one per q_i) at 250 MHz, all C2MOS (clocked-inverter,
*   dynamic) latches:
*   A path  d_i     -> master (open while ck250 low) -> slave (open while high): flop on ck250
*           rising; an inverter restores polarity and buffers the dynamic node;
*   B path  d_(i+4) -> master -> slave -> hold latch (open while ck250 low): the same flop,
*           then moved half a cycle later;
*   mux     two tri-state inverters on one node q_i: A's while ck250 low, B's while ck250 high.
*   A changes at ck250 rising, just as its tri-state turns off, and is stable for the whole low
*   phase in which it is selected; B's hold latch changes at ck250 falling and is stable for the
*   high phase. q_i is a static node (one tri-state always drives it).
*   Transistors: 4 x (5 latches x 4 + inverter 2 + mux 8) = 120.
*   Net names: s<i>am/s<i>as (A master/slave), s<i>bm/s<i>bs/s<i>bh (B master/slave/hold),
*   s<i>a_b (A after its inverter), s<i>_ta/s<i>_tb (mux tri-states); <stage>_pm/_nm are the
*   pull-up and pull-down stack nodes of a clocked inverter.
* Ports: d0..d7 (CMOS 0..vdd, sampled at ck250 rising), ck250 ck250_b (CMOS 0..vdd, complementary
*   250 MHz bench phases, rising edge of ck250 at 4k ns), q0..q3 (CMOS 0..vdd, 500 Mb/s, change
*   at both ck250 edges), vdd, vss.
* Sizing (typical figures measured here: gate capacitance 1.26 fF/um of width; on-resistance
*   about 2.0 kOhm*um for the nfet and 5.6 kOhm*um for the pfet, from 10 fF edge times):
*   l_um = 0.15, the kit's minimum; nothing here is speed-critical at 250 MHz.
*   wn_um = 0.42 (the kit's minimum nfet), wp_um = 0.84 (2 x wn: at fan-out 1 a 0.42/0.84
*   inverter measured 27 ps for both edges, so this ratio balances the data devices).
*   wck_um = 0.42 for both clocked devices of each latch, so that ck250 and ck250_b see
*   nearly the same gate width. A latch output drives the next latch's data pair (0.42 + 0.84 um
*   x 1.26 fF/um = 1.6 fF) plus its own drains (~0.8 fF), 2.4 fF: pull-down 2 x 4.7 kOhm x 2.4 fF
*   = 23 ps, pull-up (6.7 + 13.3) kOhm x 2.4 fF = 48 ps, both far inside the 2 ns half-period.
*   Dynamic storage: the longest hold is 2 ns (half a ck250 period). Off-current of a minimum
*   device, measured here: nfet 3.4 pA, pfet 0.17 nA at the slow corner (105 C), so the droop is
*   0.17 nA x 2 ns / 2.4 fF = 0.14 mV.
*   wtn_um = 0.42, wtp_um = 0.84 for all four devices of each mux tri-state: q_i carries
*   cw_q 4 fF + mux4to1's input data pair 1.6 fF + the tri-state drains ~1.5 fF = 7 fF; pull-up
*   2 x 6.7 kOhm x 7 fF = 94 ps, i.e. a ~210 ps 10-90% edge, settled long before mux4to1
*   samples q_i 1 ns after it changes (measured ck250-to-q: 90 ps mean, 115 ps worst, typical).
* Estimated wire loads: cw_q0..cw_q3 = 4 fF each (about 30 um of minimum-width metal to mux4to1
*   at ~0.13 fF/um); cw_ck250, cw_ck250_b = 10 fF each (clock spine of ~75 um along the four
*   bit pairs).
* Pin loads (charge over one rising edge / vdd, benches/ser8to4_tb.sp, typical): d0..d7 about
*   1.5 fF each; ck250 about 22 fF, ck250_b about 22 fF (wire estimate included).
* Corners seen (benches/ser8to4_tb.sp and benches/serialiser_tb.sp, 88 bits each):
*   typical (tt, 1.8 V, 27 C): 0 wrong of 88; ck250-to-q 90 ps mean, 115 ps worst;
*     supply 17 fJ a bit.
*   slow (ss, 1.71 V, 105 C): 0 wrong of 88; ck250-to-q 121 ps mean, 136 ps worst; 16 fJ a bit.
*   fast (ff, 1.89 V, -40 C): 0 wrong of 88; ck250-to-q 71 ps mean, 99 ps worst; 18 fJ a bit.
*   With mux4to1 (serialiser_tb): 0 wrong of 88 at every corner.
* Known limits: dynamic nodes; a clock stopped for microseconds loses the held words (the
*   lane's clocks never stop). Energy is not part of the lane's budget; measured figures are
*   in the corner lines.
.subckt ser8to4 d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250_b q0 q1 q2 q3 vdd vss
.param l_um=0.15 wn_um=0.42 wp_um=0.84 wck_um=0.42 wtn_um=0.42 wtp_um=0.84
* ---- bit pair 0: q0 = d0 while ck250 low, d4 while ck250 high
* A master: s0am_b = not d0 while ck250_b high
xms0am_pd s0am_pm d0 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
xms0am_pc s0am_b ck250 s0am_pm vdd sky130_fd_pr__pfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms0am_nc s0am_b ck250_b s0am_nm vss sky130_fd_pr__nfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms0am_nd s0am_nm d0 vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
* A slave: s0a = d0 flopped (changes as ck250 rises)
xms0as_pd s0as_pm s0am_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
xms0as_pc s0a ck250_b s0as_pm vdd sky130_fd_pr__pfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms0as_nc s0a ck250 s0as_nm vss sky130_fd_pr__nfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms0as_nd s0as_nm s0am_b vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
* A polarity inverter (its gate is the only load on the dynamic node s0a)
xms0a_inv_n s0a_b s0a vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
xms0a_inv_p s0a_b s0a vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
* B master
xms0bm_pd s0bm_pm d4 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
xms0bm_pc s0bm_b ck250 s0bm_pm vdd sky130_fd_pr__pfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms0bm_nc s0bm_b ck250_b s0bm_nm vss sky130_fd_pr__nfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms0bm_nd s0bm_nm d4 vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
* B slave: s0b = d4 flopped
xms0bs_pd s0bs_pm s0bm_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
xms0bs_pc s0b ck250_b s0bs_pm vdd sky130_fd_pr__pfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms0bs_nc s0b ck250 s0bs_nm vss sky130_fd_pr__nfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms0bs_nd s0bs_nm s0bm_b vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
* B hold latch: s0b_b = not s0b, moves half a cycle later
xms0bh_pd s0bh_pm s0b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
xms0bh_pc s0b_b ck250 s0bh_pm vdd sky130_fd_pr__pfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms0bh_nc s0b_b ck250_b s0bh_nm vss sky130_fd_pr__nfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms0bh_nd s0bh_nm s0b vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
* mux, two tri-state inverters: q0 = not s0a_b while ck250_b high, not s0b_b while ck250 high
xms0_ta_pd s0_ta_pm s0a_b vdd vdd sky130_fd_pr__pfet_01v8 w={wtp_um} l={l_um} ad={wtp_um*0.29} as={wtp_um*0.29} pd={2*(wtp_um+0.29)} ps={2*(wtp_um+0.29)}
xms0_ta_pc q0 ck250 s0_ta_pm vdd sky130_fd_pr__pfet_01v8 w={wtp_um} l={l_um} ad={wtp_um*0.29} as={wtp_um*0.29} pd={2*(wtp_um+0.29)} ps={2*(wtp_um+0.29)}
xms0_ta_nc q0 ck250_b s0_ta_nm vss sky130_fd_pr__nfet_01v8 w={wtn_um} l={l_um} ad={wtn_um*0.29} as={wtn_um*0.29} pd={2*(wtn_um+0.29)} ps={2*(wtn_um+0.29)}
xms0_ta_nd s0_ta_nm s0a_b vss vss sky130_fd_pr__nfet_01v8 w={wtn_um} l={l_um} ad={wtn_um*0.29} as={wtn_um*0.29} pd={2*(wtn_um+0.29)} ps={2*(wtn_um+0.29)}
xms0_tb_pd s0_tb_pm s0b_b vdd vdd sky130_fd_pr__pfet_01v8 w={wtp_um} l={l_um} ad={wtp_um*0.29} as={wtp_um*0.29} pd={2*(wtp_um+0.29)} ps={2*(wtp_um+0.29)}
xms0_tb_pc q0 ck250_b s0_tb_pm vdd sky130_fd_pr__pfet_01v8 w={wtp_um} l={l_um} ad={wtp_um*0.29} as={wtp_um*0.29} pd={2*(wtp_um+0.29)} ps={2*(wtp_um+0.29)}
xms0_tb_nc q0 ck250 s0_tb_nm vss sky130_fd_pr__nfet_01v8 w={wtn_um} l={l_um} ad={wtn_um*0.29} as={wtn_um*0.29} pd={2*(wtn_um+0.29)} ps={2*(wtn_um+0.29)}
xms0_tb_nd s0_tb_nm s0b_b vss vss sky130_fd_pr__nfet_01v8 w={wtn_um} l={l_um} ad={wtn_um*0.29} as={wtn_um*0.29} pd={2*(wtn_um+0.29)} ps={2*(wtn_um+0.29)}
* ---- bit pair 1: q1 = d1 while ck250 low, d5 while ck250 high
* A master: s1am_b = not d1 while ck250_b high
xms1am_pd s1am_pm d1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
xms1am_pc s1am_b ck250 s1am_pm vdd sky130_fd_pr__pfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms1am_nc s1am_b ck250_b s1am_nm vss sky130_fd_pr__nfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms1am_nd s1am_nm d1 vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
* A slave: s1a = d1 flopped (changes as ck250 rises)
xms1as_pd s1as_pm s1am_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
xms1as_pc s1a ck250_b s1as_pm vdd sky130_fd_pr__pfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms1as_nc s1a ck250 s1as_nm vss sky130_fd_pr__nfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms1as_nd s1as_nm s1am_b vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
* A polarity inverter (its gate is the only load on the dynamic node s1a)
xms1a_inv_n s1a_b s1a vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
xms1a_inv_p s1a_b s1a vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
* B master
xms1bm_pd s1bm_pm d5 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
xms1bm_pc s1bm_b ck250 s1bm_pm vdd sky130_fd_pr__pfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms1bm_nc s1bm_b ck250_b s1bm_nm vss sky130_fd_pr__nfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms1bm_nd s1bm_nm d5 vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
* B slave: s1b = d5 flopped
xms1bs_pd s1bs_pm s1bm_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
xms1bs_pc s1b ck250_b s1bs_pm vdd sky130_fd_pr__pfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms1bs_nc s1b ck250 s1bs_nm vss sky130_fd_pr__nfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms1bs_nd s1bs_nm s1bm_b vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
* B hold latch: s1b_b = not s1b, moves half a cycle later
xms1bh_pd s1bh_pm s1b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
xms1bh_pc s1b_b ck250 s1bh_pm vdd sky130_fd_pr__pfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms1bh_nc s1b_b ck250_b s1bh_nm vss sky130_fd_pr__nfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms1bh_nd s1bh_nm s1b vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
* mux, two tri-state inverters: q1 = not s1a_b while ck250_b high, not s1b_b while ck250 high
xms1_ta_pd s1_ta_pm s1a_b vdd vdd sky130_fd_pr__pfet_01v8 w={wtp_um} l={l_um} ad={wtp_um*0.29} as={wtp_um*0.29} pd={2*(wtp_um+0.29)} ps={2*(wtp_um+0.29)}
xms1_ta_pc q1 ck250 s1_ta_pm vdd sky130_fd_pr__pfet_01v8 w={wtp_um} l={l_um} ad={wtp_um*0.29} as={wtp_um*0.29} pd={2*(wtp_um+0.29)} ps={2*(wtp_um+0.29)}
xms1_ta_nc q1 ck250_b s1_ta_nm vss sky130_fd_pr__nfet_01v8 w={wtn_um} l={l_um} ad={wtn_um*0.29} as={wtn_um*0.29} pd={2*(wtn_um+0.29)} ps={2*(wtn_um+0.29)}
xms1_ta_nd s1_ta_nm s1a_b vss vss sky130_fd_pr__nfet_01v8 w={wtn_um} l={l_um} ad={wtn_um*0.29} as={wtn_um*0.29} pd={2*(wtn_um+0.29)} ps={2*(wtn_um+0.29)}
xms1_tb_pd s1_tb_pm s1b_b vdd vdd sky130_fd_pr__pfet_01v8 w={wtp_um} l={l_um} ad={wtp_um*0.29} as={wtp_um*0.29} pd={2*(wtp_um+0.29)} ps={2*(wtp_um+0.29)}
xms1_tb_pc q1 ck250_b s1_tb_pm vdd sky130_fd_pr__pfet_01v8 w={wtp_um} l={l_um} ad={wtp_um*0.29} as={wtp_um*0.29} pd={2*(wtp_um+0.29)} ps={2*(wtp_um+0.29)}
xms1_tb_nc q1 ck250 s1_tb_nm vss sky130_fd_pr__nfet_01v8 w={wtn_um} l={l_um} ad={wtn_um*0.29} as={wtn_um*0.29} pd={2*(wtn_um+0.29)} ps={2*(wtn_um+0.29)}
xms1_tb_nd s1_tb_nm s1b_b vss vss sky130_fd_pr__nfet_01v8 w={wtn_um} l={l_um} ad={wtn_um*0.29} as={wtn_um*0.29} pd={2*(wtn_um+0.29)} ps={2*(wtn_um+0.29)}
* ---- bit pair 2: q2 = d2 while ck250 low, d6 while ck250 high
* A master: s2am_b = not d2 while ck250_b high
xms2am_pd s2am_pm d2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
xms2am_pc s2am_b ck250 s2am_pm vdd sky130_fd_pr__pfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms2am_nc s2am_b ck250_b s2am_nm vss sky130_fd_pr__nfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms2am_nd s2am_nm d2 vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
* A slave: s2a = d2 flopped (changes as ck250 rises)
xms2as_pd s2as_pm s2am_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
xms2as_pc s2a ck250_b s2as_pm vdd sky130_fd_pr__pfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms2as_nc s2a ck250 s2as_nm vss sky130_fd_pr__nfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms2as_nd s2as_nm s2am_b vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
* A polarity inverter (its gate is the only load on the dynamic node s2a)
xms2a_inv_n s2a_b s2a vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
xms2a_inv_p s2a_b s2a vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
* B master
xms2bm_pd s2bm_pm d6 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
xms2bm_pc s2bm_b ck250 s2bm_pm vdd sky130_fd_pr__pfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms2bm_nc s2bm_b ck250_b s2bm_nm vss sky130_fd_pr__nfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms2bm_nd s2bm_nm d6 vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
* B slave: s2b = d6 flopped
xms2bs_pd s2bs_pm s2bm_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
xms2bs_pc s2b ck250_b s2bs_pm vdd sky130_fd_pr__pfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms2bs_nc s2b ck250 s2bs_nm vss sky130_fd_pr__nfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms2bs_nd s2bs_nm s2bm_b vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
* B hold latch: s2b_b = not s2b, moves half a cycle later
xms2bh_pd s2bh_pm s2b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
xms2bh_pc s2b_b ck250 s2bh_pm vdd sky130_fd_pr__pfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms2bh_nc s2b_b ck250_b s2bh_nm vss sky130_fd_pr__nfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms2bh_nd s2bh_nm s2b vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
* mux, two tri-state inverters: q2 = not s2a_b while ck250_b high, not s2b_b while ck250 high
xms2_ta_pd s2_ta_pm s2a_b vdd vdd sky130_fd_pr__pfet_01v8 w={wtp_um} l={l_um} ad={wtp_um*0.29} as={wtp_um*0.29} pd={2*(wtp_um+0.29)} ps={2*(wtp_um+0.29)}
xms2_ta_pc q2 ck250 s2_ta_pm vdd sky130_fd_pr__pfet_01v8 w={wtp_um} l={l_um} ad={wtp_um*0.29} as={wtp_um*0.29} pd={2*(wtp_um+0.29)} ps={2*(wtp_um+0.29)}
xms2_ta_nc q2 ck250_b s2_ta_nm vss sky130_fd_pr__nfet_01v8 w={wtn_um} l={l_um} ad={wtn_um*0.29} as={wtn_um*0.29} pd={2*(wtn_um+0.29)} ps={2*(wtn_um+0.29)}
xms2_ta_nd s2_ta_nm s2a_b vss vss sky130_fd_pr__nfet_01v8 w={wtn_um} l={l_um} ad={wtn_um*0.29} as={wtn_um*0.29} pd={2*(wtn_um+0.29)} ps={2*(wtn_um+0.29)}
xms2_tb_pd s2_tb_pm s2b_b vdd vdd sky130_fd_pr__pfet_01v8 w={wtp_um} l={l_um} ad={wtp_um*0.29} as={wtp_um*0.29} pd={2*(wtp_um+0.29)} ps={2*(wtp_um+0.29)}
xms2_tb_pc q2 ck250_b s2_tb_pm vdd sky130_fd_pr__pfet_01v8 w={wtp_um} l={l_um} ad={wtp_um*0.29} as={wtp_um*0.29} pd={2*(wtp_um+0.29)} ps={2*(wtp_um+0.29)}
xms2_tb_nc q2 ck250 s2_tb_nm vss sky130_fd_pr__nfet_01v8 w={wtn_um} l={l_um} ad={wtn_um*0.29} as={wtn_um*0.29} pd={2*(wtn_um+0.29)} ps={2*(wtn_um+0.29)}
xms2_tb_nd s2_tb_nm s2b_b vss vss sky130_fd_pr__nfet_01v8 w={wtn_um} l={l_um} ad={wtn_um*0.29} as={wtn_um*0.29} pd={2*(wtn_um+0.29)} ps={2*(wtn_um+0.29)}
* ---- bit pair 3: q3 = d3 while ck250 low, d7 while ck250 high
* A master: s3am_b = not d3 while ck250_b high
xms3am_pd s3am_pm d3 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
xms3am_pc s3am_b ck250 s3am_pm vdd sky130_fd_pr__pfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms3am_nc s3am_b ck250_b s3am_nm vss sky130_fd_pr__nfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms3am_nd s3am_nm d3 vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
* A slave: s3a = d3 flopped (changes as ck250 rises)
xms3as_pd s3as_pm s3am_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
xms3as_pc s3a ck250_b s3as_pm vdd sky130_fd_pr__pfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms3as_nc s3a ck250 s3as_nm vss sky130_fd_pr__nfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms3as_nd s3as_nm s3am_b vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
* A polarity inverter (its gate is the only load on the dynamic node s3a)
xms3a_inv_n s3a_b s3a vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
xms3a_inv_p s3a_b s3a vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
* B master
xms3bm_pd s3bm_pm d7 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
xms3bm_pc s3bm_b ck250 s3bm_pm vdd sky130_fd_pr__pfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms3bm_nc s3bm_b ck250_b s3bm_nm vss sky130_fd_pr__nfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms3bm_nd s3bm_nm d7 vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
* B slave: s3b = d7 flopped
xms3bs_pd s3bs_pm s3bm_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
xms3bs_pc s3b ck250_b s3bs_pm vdd sky130_fd_pr__pfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms3bs_nc s3b ck250 s3bs_nm vss sky130_fd_pr__nfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms3bs_nd s3bs_nm s3bm_b vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
* B hold latch: s3b_b = not s3b, moves half a cycle later
xms3bh_pd s3bh_pm s3b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_um} l={l_um} ad={wp_um*0.29} as={wp_um*0.29} pd={2*(wp_um+0.29)} ps={2*(wp_um+0.29)}
xms3bh_pc s3b_b ck250 s3bh_pm vdd sky130_fd_pr__pfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms3bh_nc s3b_b ck250_b s3bh_nm vss sky130_fd_pr__nfet_01v8 w={wck_um} l={l_um} ad={wck_um*0.29} as={wck_um*0.29} pd={2*(wck_um+0.29)} ps={2*(wck_um+0.29)}
xms3bh_nd s3bh_nm s3b vss vss sky130_fd_pr__nfet_01v8 w={wn_um} l={l_um} ad={wn_um*0.29} as={wn_um*0.29} pd={2*(wn_um+0.29)} ps={2*(wn_um+0.29)}
* mux, two tri-state inverters: q3 = not s3a_b while ck250_b high, not s3b_b while ck250 high
xms3_ta_pd s3_ta_pm s3a_b vdd vdd sky130_fd_pr__pfet_01v8 w={wtp_um} l={l_um} ad={wtp_um*0.29} as={wtp_um*0.29} pd={2*(wtp_um+0.29)} ps={2*(wtp_um+0.29)}
xms3_ta_pc q3 ck250 s3_ta_pm vdd sky130_fd_pr__pfet_01v8 w={wtp_um} l={l_um} ad={wtp_um*0.29} as={wtp_um*0.29} pd={2*(wtp_um+0.29)} ps={2*(wtp_um+0.29)}
xms3_ta_nc q3 ck250_b s3_ta_nm vss sky130_fd_pr__nfet_01v8 w={wtn_um} l={l_um} ad={wtn_um*0.29} as={wtn_um*0.29} pd={2*(wtn_um+0.29)} ps={2*(wtn_um+0.29)}
xms3_ta_nd s3_ta_nm s3a_b vss vss sky130_fd_pr__nfet_01v8 w={wtn_um} l={l_um} ad={wtn_um*0.29} as={wtn_um*0.29} pd={2*(wtn_um+0.29)} ps={2*(wtn_um+0.29)}
xms3_tb_pd s3_tb_pm s3b_b vdd vdd sky130_fd_pr__pfet_01v8 w={wtp_um} l={l_um} ad={wtp_um*0.29} as={wtp_um*0.29} pd={2*(wtp_um+0.29)} ps={2*(wtp_um+0.29)}
xms3_tb_pc q3 ck250_b s3_tb_pm vdd sky130_fd_pr__pfet_01v8 w={wtp_um} l={l_um} ad={wtp_um*0.29} as={wtp_um*0.29} pd={2*(wtp_um+0.29)} ps={2*(wtp_um+0.29)}
xms3_tb_nc q3 ck250 s3_tb_nm vss sky130_fd_pr__nfet_01v8 w={wtn_um} l={l_um} ad={wtn_um*0.29} as={wtn_um*0.29} pd={2*(wtn_um+0.29)} ps={2*(wtn_um+0.29)}
xms3_tb_nd s3_tb_nm s3b_b vss vss sky130_fd_pr__nfet_01v8 w={wtn_um} l={l_um} ad={wtn_um*0.29} as={wtn_um*0.29} pd={2*(wtn_um+0.29)} ps={2*(wtn_um+0.29)}
* ---- estimated wire loads (see header)
cw_q0 q0 vss 4f
cw_q1 q1 vss 4f
cw_q2 q2 vss 4f
cw_q3 q3 vss 4f
cw_ck250 ck250 vss 10f
cw_ck250_b ck250_b vss 10f
.ends ser8to4
