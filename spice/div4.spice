* div4 -- divide-by-4 of the spine's 1 GHz clock: the port's word clock ck250/ck250_b (37.5 % duty) for the
*   32 deserialisers of the 16 bits and the logic's clk250 (shared by the 16 bits, in the clock lane; 1/16
*   charged to each bit)
*
* Place: the spine's driver (clkspine) in the clock lane feeds div4 at spc/spc_b; div4 sits beside it and
*   drives the word clock both ways along the port (Loads).
* Topology: a synchronous two-flop twisted-ring (Johnson) counter, both flops on ck rising:
*   a <= not b, b <= a, states ab = 00, 10, 11, 01; b is ck divided by 4 at 50 % duty. Both flops take
*   ck, so every rising edge of the word clock comes from one ck rising edge through one flop. Each flop
*   is a static master-slave transmission-gate flop driven directly by the spine (no local clock
*   inverters). A third flop, a2, takes not a on ck falling (ck_b rising): not a, half a period late.
*   The word clock is b and not a2: high from b's rise (a ck rising edge) to a2's rise (the ck falling
*   edge 1.5 periods later), 1.5 of its 4 ns (37.5 %). Both of its edges start from a flop's q rising
*   (failure note "div4: ck250's falling edge 71 ps later than its rising edge").
*   Why 37.5 %: the duty was chosen for a wiring in which the odd deserialisers took ck250 and ck250_b
*     exchanged and handed over on ck250's fall; that wiring made the odd word hold the odd bits one
*     word-bit late (failure note "deser1to4: the exchanged word clock made the odd word hold the odd
*     bits one word-bit late") and is gone. Every deserialiser now takes ck250's rising edge (through
*     its c250, one inverter after ck250_b's fall), and the logic takes ck250's rising edge too;
*     nothing uses the falling edge. The 37.5 % is kept because it is harmless for that rising-edge
*     detection: a deserialiser's first word-clock flop (r0) samples c250 once a bit period and ld
*     = r1 and not r2 fires on a 0 -> 1 change only, so the word clock needs to be high for at least
*     one bit period (1.5 ns >= 1 ns: at least one sample sees it high) and low for at least two (2.5
*     ns >= 2 ns: r1 and r2 are low again before the next rise); a falling edge sampled at r0's
*     decision point only moves the bit period in which r1 falls, which makes no ld. A 50 % word
*     clock would serve as well; keeping this one leaves div4 and its measured figures unchanged.
*   Reset: a two-flop synchroniser on ck rising (r1, r2, the counter's own flop) takes rst; its output
*   rst_s drives NOR gates at the counter flops' inputs, which force both D inputs low while rst_s is high
*   (a2 follows a low, so the word clock stays low). rst_s changes only clock-to-q after a ck rising
*   edge, so the counter never sees its inputs change near its sampling edge, whatever rst's timing.
*   Outputs: o1_b = nand(b, not a2) from b_sb and a2_s, o1 = nor(not b, a2) from b_s and a2_sb; a weak
*   cross-coupled pair between them; then three inverter stages each, the last driving the wire.
* Ports: ck, ck_b: the spine at its driver (clkspine's spc/spc_b), CMOS 1 GHz, complementary; rst: CMOS,
*   active high, asynchronous to ck; ck250, ck250_b: the word clock at the far end of its longer half
*   (the lane's own bit's two deserialisers, outside), CMOS 250 MHz, complementary, ck250 rising at ck
*   rising + tdiv, falling 1.5 ns later; vdd, vss.
* Reset: rst must be high at one ck rising edge or more (r1 takes it there); one edge later rst_s
*   is high and the next edge sets ab = 00 (ck250 low), held while rst stays high. After rst
*   falls, ck250 rises tdiv after the 4th ck rising edge and every 4th one after that: r1 takes
*   the release at the 1st edge, r2 passes it at the 2nd, the counter leaves 00 at the 3rd and b
*   rises at the 4th. A release inside r1's decision window is taken at the 2nd edge instead, and
*   ck250 rises after the 5th; that choice moves the word alignment, which the lane finds, and
*   nothing else (failure note "div4: reset release taken straight into the counter").
* Loads (an estimate; the floorplan of clkspine's header: 16 bits of 110 um, the clock lane in the
*   middle, 880 um from the lane's centre to the far bit's centre each way):
*   - Wire: metal 3, 0.4 um wide, 2 um clear of its neighbours on each side, each way 880 um to the far
*     bit's deserialisers (1760 um a phase). From the kit's standard-cell technology LEF
*     (sky130_fd_sc_hd, nominal corner; its LAYER met3 section): RPERSQ 0.047 ohm, CPERSQDIST
*     12.37 aF/um^2, EDGECAPACITANCE 40.99 aF/um. Per um: R = 0.047 / 0.4 = 0.1175 ohm; C to substrate
*     0.4 x 12.37 + 2 x 40.99 = 86.9 aF; to the neighbours, as parallel plates of the metal's 0.8 um
*     thickness at 2 um in oxide (relative permittivity 3.9, an assumption), 2 x 3.9 x 8.854 x 0.8 / 2
*     = 27.6 aF: c_um = 0.115 fF/um, 101 fF and 103 ohm each way, 202 fF a phase.
*   - 32 deserialiser pins (ck250 and ck250_b each drive one 0.42/0.84 um inverter in each
*     deserialiser, about 1.6 fF of gate, with a stub of wire c_pin_ff = 2 fF): 30 inside, 15 a half
*     (the far half's pins 5, 5, 4 on its three nodes; the lane's own bit's 2 at the ports, outside),
*     60 fF inside.
*   - The logic's clk250 input and its wire: c_lg_ff = 10 fF at the driver.
*   - In all 272 fF a phase inside the block, 276 fF with the lane's own bit (against 40 fF before,
*     when div4 ran on one bit's clock for its own two deserialisers).
*   Model: each half three pi sections of 293 um (34 ohm, 33.7 fF) with its pins at the nodes.
* Sizing (typical unless stated):
*   Flops at minimum devices (transmission gates 0.42/0.42 um, forward inverters 0.42/0.84,
*     feedback inverters 0.42/0.42); NOR2 for the reset 0.42 / 1.26 um.
*   NAND2 1.68 um nfets (series) and 1.68 um pfets; NOR2 0.6 um nfets and 2.4 um pfets (series); the
*     cross pair 0.42/0.84 um.
*   Inverter stages 0.42/1.0, 3/6.6, 10/22 um: the last drives about 276 fF behind the wire's
*     103 ohm a half. The second stage's size sets tdiv (Timing).
*   114 transistors (94 before the 37.5 % word clock: a2 is 16, the NAND and NOR 8 against the former
*     first-stage inverters' 4).
* Timing: see deser1to4's header: c250's rising edge (one inverter after ck250_b's fall) must fall after
*   the odd deserialisers' first word-clock sampling edge (r0's) and before the even ones', over every
*   bit's fine code; deser1to4's r0 clock places its edge for div4's tdiv (Timing margins there).
* Measured (schematic; design-time and bench runs named):
*   benches/div4_tb.sp (div4 on clkspine from a CMOS clock source; the release sweep, 40 releases 25 ps
*     apart over a period and a 14-step bisection of r1's decision point):
*   | | typical | slow | fast | slow_cold |
*   | bad runs, sweep / bisection | 0 of 40 / 0 of 14 | 0 of 40 / 0 of 14 | 0 of 40 / 0 of 14 | 0 of 40 / 0 of 14 |
*   | edges to ck250's first rise | 4..5 | 4..5 | 4..5 | 4..5 |
*   | tdiv (spine at div4 to ck250 rising at the far end) | 461.8 ps | 596.2 ps | 377.6 ps | 608.1 ps |
*   | first rise against the settled tdiv | 0.24 ps | 0.61 ps | 0.00 ps | 0.47 ps |
*   | duty | 37.4 % | 38.1 % | 36.6 % | 37.0 % |
*   | pair skew (ck250_b's first fall to ck250's first rise) | 5.6 ps | 18.0 ps | 35.4 ps | 15.5 ps |
*   | r1's longest settling at the bisection's end | 344 ps | 499 ps | 213 ps | 496 ps |
*   | largest ck250 during reset, from 4.6 ns | 0.0002 mV | 23 mV | 0.00005 mV | 0.00003 mV |
*   (at slow the 23 mV is the tail of ck250's last fall before the reset took hold, at the far end of
*   the wire: the bench's window opens 4.6 ns in, three edges after rst rises plus a tdiv of 600 ps.)
*   benches/deser1to4_tb.sp (div4 on the spine, four deserialisers at the far end): tdiv rise / fall
*     462.6 / 462.7 ps at typical, 597.0 / 620.3 slow, 378.4 / 349.9 fast, 608.7 / 611.3 slow_cold;
*     duty 37.4 / 38.1 / 36.6 / 37.0 %; pair skew at the rising / falling edge 5.9 / 12.7 ps at
*     typical, 17.7 / 9.7 slow, 35.7 / 38.8 fast, 15.9 / 28.0 slow_cold; energy 0.68 / 0.62 / 0.74 /
*     0.60 pJ/ns (typical / slow / fast / slow_cold; 0.145 pJ/ns before, at 40 fF): 0.021 pJ/bit at
*     typical for each of 16 bits at 2 Gb/s.
* Known limits: the word clock is the port's longest shared wire (1760 um a phase); its far end sees the
*   edges some ps after the near bits do (the wire's RC, 103 ohm and 101 fF a half), inside the
*   handover's margins. ck250 and ck250_b cross up to 39 ps apart at fast (the NAND and the NOR take
*   their edges differently): every deserialiser takes ck250_b's edge (its c250) and the logic takes
*   ck250's, so the logic's edge and the deserialisers' differ by that much at most. The word clock is high for 37.5 %
*   (a logic that used its falling edge would need to know; nothing uses it now). The estimate is not from a layout.
.subckt div4 ck ck_b rst ck250 ck250_b vdd vss
* flops and reset gates: minimum devices (see Sizing)
.param w_tg_um=0.42 wn_ff_um=0.42 wp_ff_um=0.84 wn_fb_um=0.42 wp_fb_um=0.42 wn_nor_um=0.42 wp_nor_um=1.26
* output stages
.param wn_nd_um=1.68 wp_nd_um=1.68 wn_nr_um=0.6 wp_nr_um=2.4 wn_x_um=0.42 wp_x_um=0.84
.param l_o2_um=0.15 wn_o2_um=0.42 wp_o2_um=1.0 wn_o3_um=3 wp_o3_um=6.6 wn_o4_um=10 wp_o4_um=22
* the word clock's wire (per um: c_um fF, r_um ohm), one section's length, a deserialiser pin, the logic's input
.param c_um=0.115 r_um=0.1175 lsec_um=293 c_pin_ff=2 c_lg_ff=10
.param rws={r_um*lsec_um} cws={c_um*lsec_um*1e-15} cpin={c_pin_ff*1e-15} clg={c_lg_ff*1e-15}
* reset synchroniser: rst through two flops on ck rising (r1, r2: the counter's flop at minimum
*   devices); rst_s = r2's q changes only ck-to-q after a ck rising edge, whatever rst's timing
* flop r1: d=rst, clocked on ck rising; q = r1_sb
xmr1_tm_n r1_m ck_b rst vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmr1_tm_p r1_m ck rst vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmr1_im_n r1_mb r1_m vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xmr1_im_p r1_mb r1_m vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xmr1_fm_n r1_mf r1_mb vss vss sky130_fd_pr__nfet_01v8 w={wn_fb_um} l=0.15 ad={wn_fb_um*0.29} as={wn_fb_um*0.29} pd={2*(wn_fb_um+0.29)} ps={2*(wn_fb_um+0.29)}
xmr1_fm_p r1_mf r1_mb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_fb_um} l=0.15 ad={wp_fb_um*0.29} as={wp_fb_um*0.29} pd={2*(wp_fb_um+0.29)} ps={2*(wp_fb_um+0.29)}
xmr1_tmf_n r1_m ck r1_mf vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmr1_tmf_p r1_m ck_b r1_mf vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmr1_ts_n r1_s ck r1_mb vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmr1_ts_p r1_s ck_b r1_mb vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmr1_is_n r1_sb r1_s vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xmr1_is_p r1_sb r1_s vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xmr1_fs_n r1_sf r1_sb vss vss sky130_fd_pr__nfet_01v8 w={wn_fb_um} l=0.15 ad={wn_fb_um*0.29} as={wn_fb_um*0.29} pd={2*(wn_fb_um+0.29)} ps={2*(wn_fb_um+0.29)}
xmr1_fs_p r1_sf r1_sb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_fb_um} l=0.15 ad={wp_fb_um*0.29} as={wp_fb_um*0.29} pd={2*(wp_fb_um+0.29)} ps={2*(wp_fb_um+0.29)}
xmr1_tsf_n r1_s ck_b r1_sf vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmr1_tsf_p r1_s ck r1_sf vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
* flop r2: d=r1_sb, clocked on ck rising; q = rst_s (the synchronised reset)
xmr2_tm_n r2_m ck_b r1_sb vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmr2_tm_p r2_m ck r1_sb vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmr2_im_n r2_mb r2_m vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xmr2_im_p r2_mb r2_m vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xmr2_fm_n r2_mf r2_mb vss vss sky130_fd_pr__nfet_01v8 w={wn_fb_um} l=0.15 ad={wn_fb_um*0.29} as={wn_fb_um*0.29} pd={2*(wn_fb_um+0.29)} ps={2*(wn_fb_um+0.29)}
xmr2_fm_p r2_mf r2_mb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_fb_um} l=0.15 ad={wp_fb_um*0.29} as={wp_fb_um*0.29} pd={2*(wp_fb_um+0.29)} ps={2*(wp_fb_um+0.29)}
xmr2_tmf_n r2_m ck r2_mf vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmr2_tmf_p r2_m ck_b r2_mf vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmr2_ts_n r2_s ck r2_mb vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmr2_ts_p r2_s ck_b r2_mb vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmr2_is_n rst_s r2_s vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xmr2_is_p rst_s r2_s vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xmr2_fs_n r2_sf rst_s vss vss sky130_fd_pr__nfet_01v8 w={wn_fb_um} l=0.15 ad={wn_fb_um*0.29} as={wn_fb_um*0.29} pd={2*(wn_fb_um+0.29)} ps={2*(wn_fb_um+0.29)}
xmr2_fs_p r2_sf rst_s vdd vdd sky130_fd_pr__pfet_01v8 w={wp_fb_um} l=0.15 ad={wp_fb_um*0.29} as={wp_fb_um*0.29} pd={2*(wp_fb_um+0.29)} ps={2*(wp_fb_um+0.29)}
xmr2_tsf_n r2_s ck_b r2_sf vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmr2_tsf_p r2_s ck r2_sf vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
* synchronous reset at the counter flops' inputs: a_d = NOR(b_sb, rst_s), b_d = NOR(a_qb, rst_s)
xmnora_na a_d b_sb vss vss sky130_fd_pr__nfet_01v8 w={wn_nor_um} l=0.15 ad={wn_nor_um*0.29} as={wn_nor_um*0.29} pd={2*(wn_nor_um+0.29)} ps={2*(wn_nor_um+0.29)}
xmnora_nb a_d rst_s vss vss sky130_fd_pr__nfet_01v8 w={wn_nor_um} l=0.15 ad={wn_nor_um*0.29} as={wn_nor_um*0.29} pd={2*(wn_nor_um+0.29)} ps={2*(wn_nor_um+0.29)}
xmnora_pa nora_mid b_sb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_nor_um} l=0.15 ad={wp_nor_um*0.29} as={wp_nor_um*0.29} pd={2*(wp_nor_um+0.29)} ps={2*(wp_nor_um+0.29)}
xmnora_pb a_d rst_s nora_mid vdd sky130_fd_pr__pfet_01v8 w={wp_nor_um} l=0.15 ad={wp_nor_um*0.29} as={wp_nor_um*0.29} pd={2*(wp_nor_um+0.29)} ps={2*(wp_nor_um+0.29)}
xmnorb_na b_d a_qb vss vss sky130_fd_pr__nfet_01v8 w={wn_nor_um} l=0.15 ad={wn_nor_um*0.29} as={wn_nor_um*0.29} pd={2*(wn_nor_um+0.29)} ps={2*(wn_nor_um+0.29)}
xmnorb_nb b_d rst_s vss vss sky130_fd_pr__nfet_01v8 w={wn_nor_um} l=0.15 ad={wn_nor_um*0.29} as={wn_nor_um*0.29} pd={2*(wn_nor_um+0.29)} ps={2*(wn_nor_um+0.29)}
xmnorb_pa norb_mid a_qb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_nor_um} l=0.15 ad={wp_nor_um*0.29} as={wp_nor_um*0.29} pd={2*(wp_nor_um+0.29)} ps={2*(wp_nor_um+0.29)}
xmnorb_pb b_d rst_s norb_mid vdd sky130_fd_pr__pfet_01v8 w={wp_nor_um} l=0.15 ad={wp_nor_um*0.29} as={wp_nor_um*0.29} pd={2*(wp_nor_um+0.29)} ps={2*(wp_nor_um+0.29)}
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
* flop a2: d=a_qb (not a), clocked on ck_b rising (ck falling): not a, a half period behind a; ck250 falls
*   when its q (a2_sb) rises, the same kind of flop transition as b's rise that starts ck250
xma2_tm_n a2_m ck a_qb vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xma2_tm_p a2_m ck_b a_qb vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xma2_im_n a2_mb a2_m vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xma2_im_p a2_mb a2_m vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xma2_fm_n a2_mf a2_mb vss vss sky130_fd_pr__nfet_01v8 w={wn_fb_um} l=0.15 ad={wn_fb_um*0.29} as={wn_fb_um*0.29} pd={2*(wn_fb_um+0.29)} ps={2*(wn_fb_um+0.29)}
xma2_fm_p a2_mf a2_mb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_fb_um} l=0.15 ad={wp_fb_um*0.29} as={wp_fb_um*0.29} pd={2*(wp_fb_um+0.29)} ps={2*(wp_fb_um+0.29)}
xma2_tmf_n a2_m ck_b a2_mf vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xma2_tmf_p a2_m ck a2_mf vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xma2_ts_n a2_s ck_b a2_mb vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xma2_ts_p a2_s ck a2_mb vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xma2_is_n a2_sb a2_s vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xma2_is_p a2_sb a2_s vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xma2_fs_n a2_sf a2_sb vss vss sky130_fd_pr__nfet_01v8 w={wn_fb_um} l=0.15 ad={wn_fb_um*0.29} as={wn_fb_um*0.29} pd={2*(wn_fb_um+0.29)} ps={2*(wn_fb_um+0.29)}
xma2_fs_p a2_sf a2_sb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_fb_um} l=0.15 ad={wp_fb_um*0.29} as={wp_fb_um*0.29} pd={2*(wp_fb_um+0.29)} ps={2*(wp_fb_um+0.29)}
xma2_tsf_n a2_s ck a2_sf vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xma2_tsf_p a2_s ck_b a2_sf vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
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
* output gates: ck250 = b and not a2 (high from b's rise on a ck rising edge to a2's rise on a ck falling
*   edge, 1.5 of the 4 ns); o1_b = nand(b, not a2) (ck250_b's polarity), o1 = nor(not b, a2) (ck250's)
xmio1_na o1_b b_sb nand_mid vss sky130_fd_pr__nfet_01v8 w={wn_nd_um} l=0.15 ad={wn_nd_um*0.29} as={wn_nd_um*0.29} pd={2*(wn_nd_um+0.29)} ps={2*(wn_nd_um+0.29)}
xmio1_nb nand_mid a2_s vss vss sky130_fd_pr__nfet_01v8 w={wn_nd_um} l=0.15 ad={wn_nd_um*0.29} as={wn_nd_um*0.29} pd={2*(wn_nd_um+0.29)} ps={2*(wn_nd_um+0.29)}
xmio1_pa o1_b b_sb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_nd_um} l=0.15 ad={wp_nd_um*0.29} as={wp_nd_um*0.29} pd={2*(wp_nd_um+0.29)} ps={2*(wp_nd_um+0.29)}
xmio1_pb o1_b a2_s vdd vdd sky130_fd_pr__pfet_01v8 w={wp_nd_um} l=0.15 ad={wp_nd_um*0.29} as={wp_nd_um*0.29} pd={2*(wp_nd_um+0.29)} ps={2*(wp_nd_um+0.29)}
xmio1b_na o1 b_s vss vss sky130_fd_pr__nfet_01v8 w={wn_nr_um} l=0.15 ad={wn_nr_um*0.29} as={wn_nr_um*0.29} pd={2*(wn_nr_um+0.29)} ps={2*(wn_nr_um+0.29)}
xmio1b_nb o1 a2_sb vss vss sky130_fd_pr__nfet_01v8 w={wn_nr_um} l=0.15 ad={wn_nr_um*0.29} as={wn_nr_um*0.29} pd={2*(wn_nr_um+0.29)} ps={2*(wn_nr_um+0.29)}
xmio1b_pa nor_mid b_s vdd vdd sky130_fd_pr__pfet_01v8 w={wp_nr_um} l=0.15 ad={wp_nr_um*0.29} as={wp_nr_um*0.29} pd={2*(wp_nr_um+0.29)} ps={2*(wp_nr_um+0.29)}
xmio1b_pb o1 a2_sb nor_mid vdd sky130_fd_pr__pfet_01v8 w={wp_nr_um} l=0.15 ad={wp_nr_um*0.29} as={wp_nr_um*0.29} pd={2*(wp_nr_um+0.29)} ps={2*(wp_nr_um+0.29)}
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
xmio4_n w250 o3_b vss vss sky130_fd_pr__nfet_01v8 w={wn_o4_um} l=0.15 ad={wn_o4_um*0.29} as={wn_o4_um*0.29} pd={2*(wn_o4_um+0.29)} ps={2*(wn_o4_um+0.29)}
xmio4_p w250 o3_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_o4_um} l=0.15 ad={wp_o4_um*0.29} as={wp_o4_um*0.29} pd={2*(wp_o4_um+0.29)} ps={2*(wp_o4_um+0.29)}
xmio4b_n w250_b o3 vss vss sky130_fd_pr__nfet_01v8 w={wn_o4_um} l=0.15 ad={wn_o4_um*0.29} as={wn_o4_um*0.29} pd={2*(wn_o4_um+0.29)} ps={2*(wn_o4_um+0.29)}
xmio4b_p w250_b o3 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_o4_um} l=0.15 ad={wp_o4_um*0.29} as={wp_o4_um*0.29} pd={2*(wp_o4_um+0.29)} ps={2*(wp_o4_um+0.29)}
* the word clock's wire along the port (see Loads): the logic's clk250 input at the driver, then each half
*   in three pi sections with the deserialisers' pins it passes; the far half ends at the ports ck250 /
*   ck250_b (the lane's own bit, whose two pins are outside)
cw_lg w250 vss {clg}
cw_lg_b w250_b vss {clg}
cwf0 w250 vss {cws/2}
rwf1 w250 wf1 {rws}
cwf1 wf1 vss {cws+5*cpin}
rwf2 wf1 wf2 {rws}
cwf2 wf2 vss {cws+5*cpin}
rwf3 wf2 ck250 {rws}
cwf3 ck250 vss {cws/2+4*cpin}
cwf0_b w250_b vss {cws/2}
rwf1_b w250_b wf1_b {rws}
cwf1_b wf1_b vss {cws+5*cpin}
rwf2_b wf1_b wf2_b {rws}
cwf2_b wf2_b vss {cws+5*cpin}
rwf3_b wf2_b ck250_b {rws}
cwf3_b ck250_b vss {cws/2+4*cpin}
cwn0 w250 vss {cws/2}
rwn1 w250 wn1 {rws}
cwn1 wn1 vss {cws+5*cpin}
rwn2 wn1 wn2 {rws}
cwn2 wn2 vss {cws+5*cpin}
rwn3 wn2 wn3 {rws}
cwn3 wn3 vss {cws/2+6*cpin}
cwn0_b w250_b vss {cws/2}
rwn1_b w250_b wn1_b {rws}
cwn1_b wn1_b vss {cws+5*cpin}
rwn2_b wn1_b wn2_b {rws}
cwn2_b wn2_b vss {cws+5*cpin}
rwn3_b wn2_b wn3_b {rws}
cwn3_b wn3_b vss {cws/2+6*cpin}
.ends div4
