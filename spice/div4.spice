* div4 -- divide-by-4 of the received 1 GHz clock: ck250/ck250_b for both deserialisers
*
* Topology: a synchronous two-flop twisted-ring (Johnson) counter, both flops on ck rising:
*   a <= not b, b <= a, states ab = 00, 10, 11, 01; b is ck divided by 4 at 50 % duty. The two
*   flops are the two divide-by-2 stages, but both take ck, so every ck250 edge comes from one ck
*   rising edge through one flop (a ripple of two divide-by-2 stages would add the first stage's
*   delay and its spread). Each flop is a static master-slave transmission-gate flop driven
*   directly by clkbuf's ck/ck_b (no local clock inverters: ck/ck_b cross within 10 ps).
*   Reset is synchronous: NOR gates at the flop inputs force both D inputs low while rst is high.
*   Outputs: flop b's slave nodes (b_sb = q, b_s = not q), four inverter stages each, a weak
*   cross-coupled pair after the first stage, and a long-channel second stage that sets tdiv.
* Ports: ck, ck_b: CMOS 1 GHz from clkbuf, complementary; rst: CMOS, active high, synchronous;
*   ck250, ck250_b: CMOS 250 MHz, complementary, edges at ck rising + tdiv; vdd, vss.
* Reset: while rst is high for 2 or more ck cycles the counter holds ab = 00 (ck250 low). After
*   rst falls, ck250 rises tdiv after the 2nd ck rising edge and every 4th one after that, so the
*   phase is set by the ck edge that follows rst's fall. rst should change at least 200 ps away
*   from a ck rising edge (NOR delay plus flop setup); the benches release it 0.4 ns before one.
* Sizing (typical unless stated):
*   Flops at minimum devices (transmission gates 0.42/0.42 um, forward inverters 0.42/0.84,
*     feedback inverters 0.42/0.42): the loop b -> NOR -> a has a whole ck period, 1 ns, for
*     ck-to-q 132..171 ps (measured) + NOR about 40 ps + setup.
*   NOR2: nfets 0.42 um, series pfets 1.26 um (two in series at about half the nfet mobility).
*   First output stage 0.84/1.68 um on b_sb, 0.6/1.2 um on b_s: b_sb comes one inverter after b_s,
*     and the lighter inverter on b_s makes up that delay (with equal first stages ck250 and
*     ck250_b crossed 22 ps apart). Cross pair 0.42/0.84 um, half the first stage.
*   Delay stage 0.42/1.8 um at L = 0.35 um: the two deserialisers sample ck250 (through one
*     inverter from ck250_b) on their local bit clock, which runs about 190 ps after the clock
*     pin: the even one after ck falling, the odd one after ck rising, 500 ps apart. ck250's edge
*     belongs between them, a little nearer the odd one, because their flops need less on the
*     hold side than on the setup side (see deser1to4). tdiv = 364 ps puts the edge 202 ps after
*     the odd instance's sampling edge and 281 ps before the even one's (benches/deser1to4_tb.sp).
*     Wp/Wn = 4.3 at L = 0.35 keeps that stage's two edges equal (at Wp/Wn = 2 the pair skew was
*     52 ps).
*   Third stage 0.84/1.68 um; output stage 2/4 um drives the 20 fF wire estimate, two
*     deserialiser pins (one inverter each, about 2 fF) and the logic's clk250 input (10 fF
*     assumed in the benches), about 35 fF, with about 70 ps edges (20..80 %).
* Measured (benches/clkpath_tb.sp and benches/deser1to4_tb.sp, typical): tdiv 364 ps (ck rising
*   to ck250 rising; 370 ps in the deser bench, ck250_b falling 367 ps); ck250 falling edge
*   412 ps after ck rising (not used by the deserialisers); pair skew 2..3 ps;
*   energy 0.14..0.15 pJ/ns (the shared clock lane).
* Corners seen: slow tdiv 478..486 ps, pair skew 8..9 ps, 0.13..0.14 pJ/ns; fast tdiv 281 ps,
*   pair skew 0.1 ps, 0.15 pJ/ns.
* Known limits: tdiv moves with corner (281..486 ps) as a CMOS delay; the deserialisers' local
*   clock delay moves with it only in part, so at the slow corner the even instance's word-clock
*   setup margin is under 100 ps (see deser1to4). ck250's falling edge is 45 ps later than its
*   rising edge.
.subckt div4 ck ck_b rst ck250 ck250_b vdd vss
* flops and reset gates: minimum devices (see Sizing)
.param w_tg_um=0.42 wn_ff_um=0.42 wp_ff_um=0.84 wn_fb_um=0.42 wp_fb_um=0.42 wn_nor_um=0.42 wp_nor_um=1.26
* output stages
.param wn_o1_um=0.84 wp_o1_um=1.68 wn_o1b_um=0.6 wp_o1b_um=1.2 wn_x_um=0.42 wp_x_um=0.84
.param l_o2_um=0.35 wn_o2_um=0.42 wp_o2_um=1.8 wn_o3_um=0.84 wp_o3_um=1.68 wn_o4_um=2 wp_o4_um=4
* synchronous reset at the flop inputs: a_d = NOR(b_sb, rst), b_d = NOR(a_qb, rst)
xmnora_na a_d b_sb vss vss sky130_fd_pr__nfet_01v8 w={wn_nor_um} l=0.15 ad={wn_nor_um*0.29} as={wn_nor_um*0.29} pd={2*(wn_nor_um+0.29)} ps={2*(wn_nor_um+0.29)}
xmnora_nb a_d rst vss vss sky130_fd_pr__nfet_01v8 w={wn_nor_um} l=0.15 ad={wn_nor_um*0.29} as={wn_nor_um*0.29} pd={2*(wn_nor_um+0.29)} ps={2*(wn_nor_um+0.29)}
xmnora_pa nora_mid b_sb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_nor_um} l=0.15 ad={wp_nor_um*0.29} as={wp_nor_um*0.29} pd={2*(wp_nor_um+0.29)} ps={2*(wp_nor_um+0.29)}
xmnora_pb a_d rst nora_mid vdd sky130_fd_pr__pfet_01v8 w={wp_nor_um} l=0.15 ad={wp_nor_um*0.29} as={wp_nor_um*0.29} pd={2*(wp_nor_um+0.29)} ps={2*(wp_nor_um+0.29)}
xmnorb_na b_d a_qb vss vss sky130_fd_pr__nfet_01v8 w={wn_nor_um} l=0.15 ad={wn_nor_um*0.29} as={wn_nor_um*0.29} pd={2*(wn_nor_um+0.29)} ps={2*(wn_nor_um+0.29)}
xmnorb_nb b_d rst vss vss sky130_fd_pr__nfet_01v8 w={wn_nor_um} l=0.15 ad={wn_nor_um*0.29} as={wn_nor_um*0.29} pd={2*(wn_nor_um+0.29)} ps={2*(wn_nor_um+0.29)}
xmnorb_pa norb_mid a_qb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_nor_um} l=0.15 ad={wp_nor_um*0.29} as={wp_nor_um*0.29} pd={2*(wp_nor_um+0.29)} ps={2*(wp_nor_um+0.29)}
xmnorb_pb b_d rst norb_mid vdd sky130_fd_pr__pfet_01v8 w={wp_nor_um} l=0.15 ad={wp_nor_um*0.29} as={wp_nor_um*0.29} pd={2*(wp_nor_um+0.29)} ps={2*(wp_nor_um+0.29)}
xmiaqb_n a_qb a_sb vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xmiaqb_p a_qb a_sb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
* flop a: d=a_d, clocked on ck rising; q = a_sb, q_b = a_s
xma_tm_n a_m ck_b a_d vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xma_tm_p a_m ck a_d vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xma_im_n a_mb a_m vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xma_im_p a_mb a_m vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xma_fm_n a_mf a_mb vss vss sky130_fd_pr__nfet_01v8 w={wn_fb_um} l=0.15 ad={wn_fb_um*0.29} as={wn_fb_um*0.29} pd={2*(wn_fb_um+0.29)} ps={2*(wn_fb_um+0.29)}
xma_fm_p a_mf a_mb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_fb_um} l=0.15 ad={wp_fb_um*0.29} as={wp_fb_um*0.29} pd={2*(wp_fb_um+0.29)} ps={2*(wp_fb_um+0.29)}
xma_tmf_n a_m ck a_mf vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xma_tmf_p a_m ck_b a_mf vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xma_ts_n a_s ck a_mb vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xma_ts_p a_s ck_b a_mb vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xma_is_n a_sb a_s vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xma_is_p a_sb a_s vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xma_fs_n a_sf a_sb vss vss sky130_fd_pr__nfet_01v8 w={wn_fb_um} l=0.15 ad={wn_fb_um*0.29} as={wn_fb_um*0.29} pd={2*(wn_fb_um+0.29)} ps={2*(wn_fb_um+0.29)}
xma_fs_p a_sf a_sb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_fb_um} l=0.15 ad={wp_fb_um*0.29} as={wp_fb_um*0.29} pd={2*(wp_fb_um+0.29)} ps={2*(wp_fb_um+0.29)}
xma_tsf_n a_s ck_b a_sf vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xma_tsf_p a_s ck a_sf vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
* flop b: d=b_d, clocked on ck rising; q = b_sb, q_b = b_s
xmb_tm_n b_m ck_b b_d vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmb_tm_p b_m ck b_d vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmb_im_n b_mb b_m vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xmb_im_p b_mb b_m vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xmb_fm_n b_mf b_mb vss vss sky130_fd_pr__nfet_01v8 w={wn_fb_um} l=0.15 ad={wn_fb_um*0.29} as={wn_fb_um*0.29} pd={2*(wn_fb_um+0.29)} ps={2*(wn_fb_um+0.29)}
xmb_fm_p b_mf b_mb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_fb_um} l=0.15 ad={wp_fb_um*0.29} as={wp_fb_um*0.29} pd={2*(wp_fb_um+0.29)} ps={2*(wp_fb_um+0.29)}
xmb_tmf_n b_m ck b_mf vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmb_tmf_p b_m ck_b b_mf vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmb_ts_n b_s ck b_mb vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmb_ts_p b_s ck_b b_mb vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmb_is_n b_sb b_s vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xmb_is_p b_sb b_s vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xmb_fs_n b_sf b_sb vss vss sky130_fd_pr__nfet_01v8 w={wn_fb_um} l=0.15 ad={wn_fb_um*0.29} as={wn_fb_um*0.29} pd={2*(wn_fb_um+0.29)} ps={2*(wn_fb_um+0.29)}
xmb_fs_p b_sf b_sb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_fb_um} l=0.15 ad={wp_fb_um*0.29} as={wp_fb_um*0.29} pd={2*(wp_fb_um+0.29)} ps={2*(wp_fb_um+0.29)}
xmb_tsf_n b_s ck_b b_sf vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmb_tsf_p b_s ck b_sf vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
* output drivers: ck250 = flop b q (from b_sb), ck250_b = its complement (from b_s)
xmio1_n o1_b b_sb vss vss sky130_fd_pr__nfet_01v8 w={wn_o1_um} l=0.15 ad={wn_o1_um*0.29} as={wn_o1_um*0.29} pd={2*(wn_o1_um+0.29)} ps={2*(wn_o1_um+0.29)}
xmio1_p o1_b b_sb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_o1_um} l=0.15 ad={wp_o1_um*0.29} as={wp_o1_um*0.29} pd={2*(wp_o1_um+0.29)} ps={2*(wp_o1_um+0.29)}
xmio1b_n o1 b_s vss vss sky130_fd_pr__nfet_01v8 w={wn_o1b_um} l=0.15 ad={wn_o1b_um*0.29} as={wn_o1b_um*0.29} pd={2*(wn_o1b_um+0.29)} ps={2*(wn_o1b_um+0.29)}
xmio1b_p o1 b_s vdd vdd sky130_fd_pr__pfet_01v8 w={wp_o1b_um} l=0.15 ad={wp_o1b_um*0.29} as={wp_o1b_um*0.29} pd={2*(wp_o1b_um+0.29)} ps={2*(wp_o1b_um+0.29)}
* weak cross-coupled pair: pulls the two paths' crossings together
xmixo_n o1_b o1 vss vss sky130_fd_pr__nfet_01v8 w={wn_x_um} l=0.15 ad={wn_x_um*0.29} as={wn_x_um*0.29} pd={2*(wn_x_um+0.29)} ps={2*(wn_x_um+0.29)}
xmixo_p o1_b o1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_x_um} l=0.15 ad={wp_x_um*0.29} as={wp_x_um*0.29} pd={2*(wp_x_um+0.29)} ps={2*(wp_x_um+0.29)}
xmixob_n o1 o1_b vss vss sky130_fd_pr__nfet_01v8 w={wn_x_um} l=0.15 ad={wn_x_um*0.29} as={wn_x_um*0.29} pd={2*(wn_x_um+0.29)} ps={2*(wn_x_um+0.29)}
xmixob_p o1 o1_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_x_um} l=0.15 ad={wp_x_um*0.29} as={wp_x_um*0.29} pd={2*(wp_x_um+0.29)} ps={2*(wp_x_um+0.29)}
* delay stages: set tdiv so that ck250 edges sit mid-way between the two deserialisers' sampling edges
xmio2_n o2 o1_b vss vss sky130_fd_pr__nfet_01v8 w={wn_o2_um} l={l_o2_um} ad={wn_o2_um*0.29} as={wn_o2_um*0.29} pd={2*(wn_o2_um+0.29)} ps={2*(wn_o2_um+0.29)}
xmio2_p o2 o1_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_o2_um} l={l_o2_um} ad={wp_o2_um*0.29} as={wp_o2_um*0.29} pd={2*(wp_o2_um+0.29)} ps={2*(wp_o2_um+0.29)}
xmio2b_n o2_b o1 vss vss sky130_fd_pr__nfet_01v8 w={wn_o2_um} l={l_o2_um} ad={wn_o2_um*0.29} as={wn_o2_um*0.29} pd={2*(wn_o2_um+0.29)} ps={2*(wn_o2_um+0.29)}
xmio2b_p o2_b o1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_o2_um} l={l_o2_um} ad={wp_o2_um*0.29} as={wp_o2_um*0.29} pd={2*(wp_o2_um+0.29)} ps={2*(wp_o2_um+0.29)}
xmio3_n o3_b o2 vss vss sky130_fd_pr__nfet_01v8 w={wn_o3_um} l=0.15 ad={wn_o3_um*0.29} as={wn_o3_um*0.29} pd={2*(wn_o3_um+0.29)} ps={2*(wn_o3_um+0.29)}
xmio3_p o3_b o2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_o3_um} l=0.15 ad={wp_o3_um*0.29} as={wp_o3_um*0.29} pd={2*(wp_o3_um+0.29)} ps={2*(wp_o3_um+0.29)}
xmio3b_n o3 o2_b vss vss sky130_fd_pr__nfet_01v8 w={wn_o3_um} l=0.15 ad={wn_o3_um*0.29} as={wn_o3_um*0.29} pd={2*(wn_o3_um+0.29)} ps={2*(wn_o3_um+0.29)}
xmio3b_p o3 o2_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_o3_um} l=0.15 ad={wp_o3_um*0.29} as={wp_o3_um*0.29} pd={2*(wp_o3_um+0.29)} ps={2*(wp_o3_um+0.29)}
xmio4_n ck250 o3_b vss vss sky130_fd_pr__nfet_01v8 w={wn_o4_um} l=0.15 ad={wn_o4_um*0.29} as={wn_o4_um*0.29} pd={2*(wn_o4_um+0.29)} ps={2*(wn_o4_um+0.29)}
xmio4_p ck250 o3_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_o4_um} l=0.15 ad={wp_o4_um*0.29} as={wp_o4_um*0.29} pd={2*(wp_o4_um+0.29)} ps={2*(wp_o4_um+0.29)}
xmio4b_n ck250_b o3 vss vss sky130_fd_pr__nfet_01v8 w={wn_o4_um} l=0.15 ad={wn_o4_um*0.29} as={wn_o4_um*0.29} pd={2*(wn_o4_um+0.29)} ps={2*(wn_o4_um+0.29)}
xmio4b_p ck250_b o3 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_o4_um} l=0.15 ad={wp_o4_um*0.29} as={wp_o4_um*0.29} pd={2*(wp_o4_um+0.29)} ps={2*(wp_o4_um+0.29)}
* estimated wire loads: ck250/ck250_b run to both deserialisers and the logic's clk250 input
cw_ck250 ck250 vss 20f
cw_ck250_b ck250_b vss 20f
.ends div4
