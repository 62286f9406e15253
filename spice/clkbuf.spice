* clkbuf -- one bit's clock buffers from the shared clock spine to its two slicers and two
*   deser1to4, with the bit's fine deskew: a thermometer code of 20 lines (dt1..dt20, 21 codes)
*
* Place in the clock path: rx pads -> rxterm -> clkrx -> clkspine (the spine driver and wire, shared
*   by the 16 bits) -> clkbuf, one a bit -> ck / ck_b -> the bit's two slicers and two deser1to4.
*   The sampling phase is set on the transmit die (clkpi); this block's code takes up what differs
*   between bits (route and device skew), about 0.2 UI. div4 takes the spine, not ck.
* Topology (the two phases alike: in -> ck, in_b -> ck_b): four inverters a phase, in -> n1 -> n2
*   -> n3 -> ck; four inversions, so ck follows in. The trim is switched capacitance on n1 and n2,
*   one unit a line a phase: a switch from the node to the gate of an nfet capacitor (source, drain
*   and body on vss). Lines with k mod 4 = 1, 2 sit on n1, lines with k mod 4 = 3, 0 on n2 (ten a
*   node). Odd lines switch through an nfet (gate de<k>, high with dt<k>), even lines through a pfet
*   (gate dn<k>, low with dt<k> high). An nfet switch lets its capacitor follow a rising node from
*   0 V but a falling one only below about vdd - Vt, so it adds more to the edge its node rises on;
*   a pfet switch does the mirror; alternating them on each node keeps ck's rising and falling
*   delays, and so the ck / ck_b crossing and the duty, together over the code (failure note
*   "clkbuf: a thermometer trim of nfet-switched units moved ck/ck_b's crossing with the code").
*   n3 / n3_b carry a weak cross-coupled pair, ck / ck_b a stronger one, which pull the two
*   phases' crossings together. Stage 3 is not trimmed, so ck's edge barely moves with the code.
* Code lines: each dt<k> drives one inverter on this block's vdd (dn<k>; odd lines a second,
*   de<k>); the switches see only those, so the logic's supply reaches no trim node, only the
*   gates of the line buffers' first inverters. Code k is dt1..dtk high; the delay grows with the
*   code. Any mix of lines is a valid setting (each line adds its own unit), one step toggles one
*   line, and a line that switches while an edge is in flight moves that edge by at most its own
*   unit's share: the code is safe to step while data runs (benches/clkbuf_step_tb.sp).
* Ports: in, in_b: the spine, CMOS complementary 1 GHz (an edge of 60..80 ps at the far end);
*   dt1..dt20: static CMOS 0..vdd of the logic's supply, thermometer (dt1 first); ck, ck_b: CMOS
*   complementary, ck follows in, ck_b follows in_b; vdd, vss.
* Input capacitance: one inverter 0.6 / 1.5 um a phase; the charge it draws over in's rising edge
*   is 2.6 fF x vdd (cin_ff_c0 = 2.64 / 2.61 fF at fast / slow, 2.58 / 2.48 at code 20,
*   benches/clkbuf_dly_tb.sp, design-time runs, Miller charge included). The spine carries 16.
* Loads on each of ck and ck_b (the benches' too): the drawn slicer's clock pin (its C-only
*   extraction), one deser1to4 clock pin (2.2 fF), and 20 fF of wire inside this block (cw_ck,
*   cw_ck_b: the run to the slicer and the deserialiser, the earlier block's estimate, which also
*   reached div4, kept). 0.5 fF of wire on n1 and n2, 1 fF on n3.
* Devices: 164 kit transistors (the two chains 16, cross pairs 8, trim units 80 (40 switches, 40
*   capacitors), line buffers 60) and 8 wire capacitors.
* Sizing and measured figures: to follow on this netlist (design-time runs in progress).
.subckt clkbuf in in_b dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dt16 dt17 dt18 dt19 dt20 ck ck_b vdd vss
.param wn1_um=0.6 wp1_um=1.5 wn2_um=1.2 wp2_um=3.09 wn3_um=2.4 wp3_um=6 wn4_um=5.4 wp4_um=13.58
+ wsn_um=0.42 wsp_um=0.42 wu_um=0.42 lun1_um=0.49 lup1_um=0.36 lun2_um=2.5 lup2_um=2.0
+ wbn_um=0.42 wbp_um=0.84 wnx_um=0.6 wpx_um=1.4 wno_um=2.2 wpo_um=5.3
* code-line buffers, on this block's vdd: dn<k> = not dt<k>; de<k> = dt<k> (odd lines only,
*   which switch through nfets; even lines switch through pfets and take dn<k>)
xmbn1 dn1 dt1 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp1 dn1 dt1 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmen1 de1 dn1 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmep1 de1 dn1 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn2 dn2 dt2 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp2 dn2 dt2 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn3 dn3 dt3 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp3 dn3 dt3 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmen3 de3 dn3 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmep3 de3 dn3 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn4 dn4 dt4 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp4 dn4 dt4 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn5 dn5 dt5 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp5 dn5 dt5 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmen5 de5 dn5 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmep5 de5 dn5 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn6 dn6 dt6 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp6 dn6 dt6 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn7 dn7 dt7 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp7 dn7 dt7 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmen7 de7 dn7 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmep7 de7 dn7 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn8 dn8 dt8 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp8 dn8 dt8 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn9 dn9 dt9 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp9 dn9 dt9 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmen9 de9 dn9 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmep9 de9 dn9 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn10 dn10 dt10 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp10 dn10 dt10 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn11 dn11 dt11 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp11 dn11 dt11 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmen11 de11 dn11 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmep11 de11 dn11 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn12 dn12 dt12 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp12 dn12 dt12 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn13 dn13 dt13 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp13 dn13 dt13 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmen13 de13 dn13 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmep13 de13 dn13 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn14 dn14 dt14 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp14 dn14 dt14 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn15 dn15 dt15 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp15 dn15 dt15 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmen15 de15 dn15 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmep15 de15 dn15 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn16 dn16 dt16 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp16 dn16 dt16 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn17 dn17 dt17 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp17 dn17 dt17 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmen17 de17 dn17 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmep17 de17 dn17 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn18 dn18 dt18 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp18 dn18 dt18 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn19 dn19 dt19 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp19 dn19 dt19 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmen19 de19 dn19 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmep19 de19 dn19 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn20 dn20 dt20 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp20 dn20 dt20 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
* the ck phase: in -> n1 -> n2 -> n3 -> ck
xmn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w={wn1_um} l={0.15} ad={wn1_um*0.29} as={wn1_um*0.29} pd={2*(wn1_um+0.29)} ps={2*(wn1_um+0.29)}
xmp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w={wp1_um} l={0.15} ad={wp1_um*0.29} as={wp1_um*0.29} pd={2*(wp1_um+0.29)} ps={2*(wp1_um+0.29)}
xmn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w={wn2_um} l={0.15} ad={wn2_um*0.29} as={wn2_um*0.29} pd={2*(wn2_um+0.29)} ps={2*(wn2_um+0.29)}
xmp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp2_um} l={0.15} ad={wp2_um*0.29} as={wp2_um*0.29} pd={2*(wp2_um+0.29)} ps={2*(wp2_um+0.29)}
xmn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w={wn3_um} l={0.15} ad={wn3_um*0.29} as={wn3_um*0.29} pd={2*(wn3_um+0.29)} ps={2*(wn3_um+0.29)}
xmp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp3_um} l={0.15} ad={wp3_um*0.29} as={wp3_um*0.29} pd={2*(wp3_um+0.29)} ps={2*(wp3_um+0.29)}
xmn4 ck n3 vss vss sky130_fd_pr__nfet_01v8 w={wn4_um} l={0.15} ad={wn4_um*0.29} as={wn4_um*0.29} pd={2*(wn4_um+0.29)} ps={2*(wn4_um+0.29)}
xmp4 ck n3 vdd vdd sky130_fd_pr__pfet_01v8 w={wp4_um} l={0.15} ad={wp4_um*0.29} as={wp4_um*0.29} pd={2*(wp4_um+0.29)} ps={2*(wp4_um+0.29)}
cw_n1 n1 vss 0.5f
cw_n2 n2 vss 0.5f
cw_n3 n3 vss 1f
cw_ck ck vss 20f
* the ck phase's trim units: line k on n1 (k mod 4 = 1, 2) or n2 (k mod 4 = 3, 0);
*   odd k through an nfet switch (gate de<k>), even k through a pfet switch (gate dn<k>)
xmsw1 n1 de1 u1 vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu1 vss u1 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw2 n1 dn2 u2 vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu2 vss u2 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw3 n2 de3 u3 vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu3 vss u3 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw4 n2 dn4 u4 vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu4 vss u4 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw5 n1 de5 u5 vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu5 vss u5 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw6 n1 dn6 u6 vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu6 vss u6 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw7 n2 de7 u7 vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu7 vss u7 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw8 n2 dn8 u8 vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu8 vss u8 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw9 n1 de9 u9 vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu9 vss u9 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw10 n1 dn10 u10 vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu10 vss u10 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw11 n2 de11 u11 vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu11 vss u11 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw12 n2 dn12 u12 vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu12 vss u12 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw13 n1 de13 u13 vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu13 vss u13 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw14 n1 dn14 u14 vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu14 vss u14 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw15 n2 de15 u15 vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu15 vss u15 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw16 n2 dn16 u16 vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu16 vss u16 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw17 n1 de17 u17 vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu17 vss u17 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw18 n1 dn18 u18 vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu18 vss u18 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw19 n2 de19 u19 vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu19 vss u19 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw20 n2 dn20 u20 vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu20 vss u20 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
* the ck_b phase: in_b -> n1_b -> n2_b -> n3_b -> ck_b
xmn1_b n1_b in_b vss vss sky130_fd_pr__nfet_01v8 w={wn1_um} l={0.15} ad={wn1_um*0.29} as={wn1_um*0.29} pd={2*(wn1_um+0.29)} ps={2*(wn1_um+0.29)}
xmp1_b n1_b in_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp1_um} l={0.15} ad={wp1_um*0.29} as={wp1_um*0.29} pd={2*(wp1_um+0.29)} ps={2*(wp1_um+0.29)}
xmn2_b n2_b n1_b vss vss sky130_fd_pr__nfet_01v8 w={wn2_um} l={0.15} ad={wn2_um*0.29} as={wn2_um*0.29} pd={2*(wn2_um+0.29)} ps={2*(wn2_um+0.29)}
xmp2_b n2_b n1_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp2_um} l={0.15} ad={wp2_um*0.29} as={wp2_um*0.29} pd={2*(wp2_um+0.29)} ps={2*(wp2_um+0.29)}
xmn3_b n3_b n2_b vss vss sky130_fd_pr__nfet_01v8 w={wn3_um} l={0.15} ad={wn3_um*0.29} as={wn3_um*0.29} pd={2*(wn3_um+0.29)} ps={2*(wn3_um+0.29)}
xmp3_b n3_b n2_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp3_um} l={0.15} ad={wp3_um*0.29} as={wp3_um*0.29} pd={2*(wp3_um+0.29)} ps={2*(wp3_um+0.29)}
xmn4_b ck_b n3_b vss vss sky130_fd_pr__nfet_01v8 w={wn4_um} l={0.15} ad={wn4_um*0.29} as={wn4_um*0.29} pd={2*(wn4_um+0.29)} ps={2*(wn4_um+0.29)}
xmp4_b ck_b n3_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp4_um} l={0.15} ad={wp4_um*0.29} as={wp4_um*0.29} pd={2*(wp4_um+0.29)} ps={2*(wp4_um+0.29)}
cw_n1_b n1_b vss 0.5f
cw_n2_b n2_b vss 0.5f
cw_n3_b n3_b vss 1f
cw_ck_b ck_b vss 20f
* the ck_b phase's trim units: line k on n1_b (k mod 4 = 1, 2) or n2_b (k mod 4 = 3, 0);
*   odd k through an nfet switch (gate de<k>), even k through a pfet switch (gate dn<k>)
xmsw1_b n1_b de1 u1_b vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu1_b vss u1_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw2_b n1_b dn2 u2_b vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu2_b vss u2_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw3_b n2_b de3 u3_b vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu3_b vss u3_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw4_b n2_b dn4 u4_b vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu4_b vss u4_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw5_b n1_b de5 u5_b vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu5_b vss u5_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw6_b n1_b dn6 u6_b vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu6_b vss u6_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw7_b n2_b de7 u7_b vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu7_b vss u7_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw8_b n2_b dn8 u8_b vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu8_b vss u8_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw9_b n1_b de9 u9_b vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu9_b vss u9_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw10_b n1_b dn10 u10_b vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu10_b vss u10_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw11_b n2_b de11 u11_b vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu11_b vss u11_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw12_b n2_b dn12 u12_b vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu12_b vss u12_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw13_b n1_b de13 u13_b vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu13_b vss u13_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw14_b n1_b dn14 u14_b vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu14_b vss u14_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw15_b n2_b de15 u15_b vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu15_b vss u15_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw16_b n2_b dn16 u16_b vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu16_b vss u16_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw17_b n1_b de17 u17_b vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu17_b vss u17_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw18_b n1_b dn18 u18_b vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu18_b vss u18_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw19_b n2_b de19 u19_b vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu19_b vss u19_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw20_b n2_b dn20 u20_b vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu20_b vss u20_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
* cross-coupled pairs: n3 / n3_b (weak) and ck / ck_b
xmnx n3 n3_b vss vss sky130_fd_pr__nfet_01v8 w={wnx_um} l={0.15} ad={wnx_um*0.29} as={wnx_um*0.29} pd={2*(wnx_um+0.29)} ps={2*(wnx_um+0.29)}
xmpx n3 n3_b vdd vdd sky130_fd_pr__pfet_01v8 w={wpx_um} l={0.15} ad={wpx_um*0.29} as={wpx_um*0.29} pd={2*(wpx_um+0.29)} ps={2*(wpx_um+0.29)}
xmnx_b n3_b n3 vss vss sky130_fd_pr__nfet_01v8 w={wnx_um} l={0.15} ad={wnx_um*0.29} as={wnx_um*0.29} pd={2*(wnx_um+0.29)} ps={2*(wnx_um+0.29)}
xmpx_b n3_b n3 vdd vdd sky130_fd_pr__pfet_01v8 w={wpx_um} l={0.15} ad={wpx_um*0.29} as={wpx_um*0.29} pd={2*(wpx_um+0.29)} ps={2*(wpx_um+0.29)}
xmno ck ck_b vss vss sky130_fd_pr__nfet_01v8 w={wno_um} l={0.15} ad={wno_um*0.29} as={wno_um*0.29} pd={2*(wno_um+0.29)} ps={2*(wno_um+0.29)}
xmpo ck ck_b vdd vdd sky130_fd_pr__pfet_01v8 w={wpo_um} l={0.15} ad={wpo_um*0.29} as={wpo_um*0.29} pd={2*(wpo_um+0.29)} ps={2*(wpo_um+0.29)}
xmno_b ck_b ck vss vss sky130_fd_pr__nfet_01v8 w={wno_um} l={0.15} ad={wno_um*0.29} as={wno_um*0.29} pd={2*(wno_um+0.29)} ps={2*(wno_um+0.29)}
xmpo_b ck_b ck vdd vdd sky130_fd_pr__pfet_01v8 w={wpo_um} l={0.15} ad={wpo_um*0.29} as={wpo_um*0.29} pd={2*(wpo_um+0.29)} ps={2*(wpo_um+0.29)}
.ends clkbuf
