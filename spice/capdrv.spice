* capdrv -- capacitive pre-emphasis driver, one differential bit (or the forwarded-clock pair)
* Technique: "A 0.28pJ/b 2Gb/s/ch Transceiver in 90nm CMOS for 10mm On-Chip Interconnects",
*   Fig. 22.9.2: a series capacitor Cs injects a charge on every transition; a small Gm from the data
*   and the large receiver load RL (rxterm) hold the DC level, flat when Cs/Gm = RL*Cwire.
* Topology, each side (p shown; n is the same from in_n to tx_n):
*   - Cs: 4 binary segments (weights 1, 2, 4, 8 units). Segment i: NAND2(in_p, en_i) -> csg_i ->
*     inverter -> bot_i (bottom plate, metal3, c1) -> MIM Cs -> tx_p (top plate, c0). Enabled,
*     bot_i follows in_p; disabled (cs_i = 0 or idle = 1), bot_i is held at vss (static).
*   - Gm: one data driver, NOR2(in_n, idle) -> gmo_p (= in_p, rail to rail; vss when idle), then
*     3 binary segments (weights 1, 2, 4 units of conductance): chains of 4, 2 and 1 unit xhigh_po
*     resistors from gmo_p to gmsw_j, and a PMOS switch (gate gen_b_j = !(gm_j & !idle)) from gmsw_j
*     to tx_p. The Gm is a linear conductance from a rail-level copy of the data,
*     i = G*(v(in_p) - v(tx_p)), so the DC swing per side is vdd*G*RL/(1+G*RL), the same form as the
*     high-frequency swing vdd*Cs/(Cs+Cwire): flat when G*RL = Cs/Cwire. G and RL (rxterm) are
*     both xhigh_po, so their product tracks over process and temperature (measured within 1%).
*     The switch sits at the line end so that no resistor end ever floats
*     (docs/failures/capdrv-floating-resistor-chain.md).
*   - Static code logic shared by both sides: en_i = cs_i & !idle; gen_b_j = !(gm_j & !idle).
* Ports: in_p, in_n (CMOS 0..vdd from predrv out_p/out_n; tx_p follows in_p); cs0..cs3, gm0..gm2,
*   idle (static CMOS codes, LSB first); tx_p, tx_n (low-swing line, DC level from rxterm,
*   ~1.10 V); vdd, vss.
* Codes (binary weights, code = sum of bit_k x 2^k):
*   cs code k (0..15): Cs = k x 16.2 fF per side (2.7 x 2.7 um MIM units: 2.0 fF/um^2 x 2.85^2 um^2
*     with the kit's +0.15 um edge = 16.2 fF, measured 16.2 fF at typical, 19.2 slow, 13.6 fast).
*   gm code g (0..7): G = g x 1.08 uS per side (unit: four 218 kOhm resistors in series + the
*     switch and the driver, 926 kOhm; measured 1.080, 2.156, 4.296 uS for g = 1, 2, 4 at typical).
*   idle = 1: every bottom plate at vss, every Gm switch off and the Gm driver at vss: no current,
*     no charge; the line rests at rxterm's DC level (slicer offset calibration). Measured with
*     data toggling: each line side moves < 0.2 mV (benches/capdrv_tb.sp).
* Disabled Cs segments: bottom plate held at vss (static). Cost in swing: a disabled segment is a
*   static load on the line, part of Cwire. Short route, cs = 6: 9 units (146 fF) stay on a 0.72 pF
*   route, so the swing per side is 1.8 x 97/(97 + 724 + 146) = 180 mV instead of 1.8 x 97/(97 +
*   724) = 213 mV (-15%); long route, cs = 12: 3 units (49 fF) on 1.89 pF, -2.3%. A tri-stated
*   plate would keep the swing, but its DC level would be set by leakage alone; held is robust.
* Route codes (docs/driver.md has the worked numbers and tables):
*   long (8 mm): cs = 12 (195 fF), gm = 6 (6.47 uS), rl = 4 (15.9 kOhm): G*RL = 0.103 against
*     Cs/Cwire = 195/1941 = 0.100 (p side; n side 0.093 with 0.15 pF of coupling to the neighbour);
*     per-side swing 1.8 x 195/2136 = 164 mV, differential about +-159 mV.
*   short (2 mm): cs = 6 (97 fF), gm = 5 (5.39 uS), rl = 3 (21.2 kOhm): G*RL = 0.114 against
*     Cs/Cwire = 97/870 = 0.111; per-side swing 180 mV.
* Sizing (typical, measured here: nfet 0.88 kOhm*um, pfet 3.8 kOhm*um in triode; gate capacitance
*   1.3 fF per um of gate width; xhigh_po 7.04 kOhm per um of length + 3.1 kOhm of heads):
*   - Cs unit 16.2 fF: the long route needs Cs ~ 0.19 pF for ~160 mV per side on ~1.94 pF; 15 units
*     (243 fF) leave 3 codes (+25%) above cs = 12 for the fast corner, where the MIM falls by 16%.
*   - Segment inverter unit Wn = 0.6 um, Wp = 1.8 um (Wp = 3 Wn, equal saturation currents): a
*     unit drives 16.2 fF in series with the line (~14.9 fF) + 1 fF of plate wiring + ~1.5 fF of
*     drains: Ron_n = 0.88k/0.6 = 1.47 kOhm -> tau = 25 ps; Ron_p = 3.8k/1.8 = 2.1 kOhm -> 36 ps.
*     Scaled by the weight (m = 1, 2, 4, 8), so every code has the same edge: bottom plate 10-90%
*     measured 122 ps rising, 124 ps falling (0.25 UI; benches/driver_predrv_tb.sp setup).
*   - Segment NAND unit: Wn = 0.5 um (two in series, 3.5 kOhm), Wp = 0.6 um (6.3 kOhm) into one
*     inverter unit's 2.4 um x 1.3 = 3.1 fF + 1.5 fF of drains: 16 / 29 ps. Data-input load
*     (0.5 + 0.6) x 1.3 = 1.4 fF per unit, 21 fF for 15 units: most of the predriver's load.
*   - Gm unit resistor: xhigh_po 0.35 x 30.6 um = 218 kOhm; weight 4 = 1 unit, weight 2 = 2 in
*     series, weight 1 = 4 in series (7 matched units a side). Long route: Cs/Cwire ~ 0.100 at
*     RL = 15.9 kOhm needs G = 6.3 uS -> gm = 6 (6.47 uS).
*   - Gm switches: PMOS 0.5 um x m (m = 1, 2, 4 with the weight), on with Vsg ~ 1.1 V (source at
*     the line): ~45 kOhm per 0.5 um, 5% of a unit chain and the same share in every segment.
*   - Gm driver NOR2: Wn = 0.84 um, Wp = 4.0 um (two in series, 1.9 kOhm): 1.4% of the 7-unit
*     parallel chain (133 kOhm). The Gm carries the low-frequency part of the response (its
*     zero G/Cs ~ 30 ns), so the driver's delay (~40 ps) does not matter.
*   - Static code gates: minimum Wn = 0.42 um, Wp = 0.84 um (no speed requirement).
* Static current: the Gm's DC current, vdd side to the line (data high) and line to vss (data
*   low): 4.0 uA for the pair on the long-route codes, 3.3 uA on the short (typical).
* Energy per transition (typical, both sides, benches/capdrv_tb.sp): long codes 903 fJ, of which
*   the Cs charge C_ser x vdd^2 = (195 x 1860/2055 fF) x 1.8^2 = 573 fJ and the segment gates ~330
*   fJ; short codes 470 fJ. With the predriver (293 fJ): 1.19 pJ per transition, 0.60 pJ/bit at a
*   transition density of 0.5 (long).
* Estimated wire loads (as cw_<net> to vss): 1 fF per Cs unit on each bottom plate (metal3 plate
*   to substrate and its local route); 10 fF on tx_p/tx_n (metal4 route from the Cs array to the
*   bump; part of Cwire); 1 fF on each Gm driver output.
* Corners seen (benches/capdrv_tb.sp, lumped route; benches/driver_line_tb.sp, channel): the MIM
*   moves +18% (slow) / -16% (fast) while G*RL stays within 1%: on the long-route codes the DC level
*   is 90% of the edge's level at slow (flat_pct 90) and 114% at fast (114), typical 101; one cs
*   step (8%) takes most of either back. With the channel (benches/driver_line_tb.sp), typical /
*   slow / fast: level after 32 equal bits 157 / 162 / 148 mV long, 175 / 176 / 172 mV short;
*   eye height 309 / 329 / 257 mV long, 339 / 353 / 300 mV short (docs/driver.md).
* Known limits: cs = 0 with gm > 0 gives a pure Gm driver (slow, DC only); the Gm draws a small
*   static current whenever enabled; disabled Cs units stay on the line as load; the Gm switches
*   (PMOS, gate at 0) need the line above ~0.7 V (Vsg = v(line)): met by the 0.95-1.25 V level.
.subckt capdrv in_p in_n cs0 cs1 cs2 cs3 gm0 gm1 gm2 idle tx_p tx_n vdd vss
.param cs_w_um=2.7 cs_l_um=2.7 wn_cs_um=0.6 wp_cs_um=1.8 wn_nd_um=0.5 wp_nd_um=0.6
+ wn_gmo_um=0.84 wp_gmo_um=4.0 rgm_l_um=30.6 wp_gsw_um=0.5 wn_lg_um=0.42 wp_lg_um=0.84
* --- static code gating, shared by both sides: en_i = cs_i & !idle; gen_b_j = !(gm_j & !idle)
xmidle_inv_n idle_b idle vss vss sky130_fd_pr__nfet_01v8 w={wn_lg_um} l=0.15
+ ad={wn_lg_um*0.29} as={wn_lg_um*0.29} pd={2*(wn_lg_um+0.29)} ps={2*(wn_lg_um+0.29)}
xmidle_inv_p idle_b idle vdd vdd sky130_fd_pr__pfet_01v8 w={wp_lg_um} l=0.15
+ ad={wp_lg_um*0.29} as={wp_lg_um*0.29} pd={2*(wp_lg_um+0.29)} ps={2*(wp_lg_um+0.29)}
xmcs0_nd_na en_b0 cs0 cs0_stk vss sky130_fd_pr__nfet_01v8 w={wn_lg_um} l=0.15
+ ad={wn_lg_um*0.29} as={wn_lg_um*0.29} pd={2*(wn_lg_um+0.29)} ps={2*(wn_lg_um+0.29)}
xmcs0_nd_nb cs0_stk idle_b vss vss sky130_fd_pr__nfet_01v8 w={wn_lg_um} l=0.15
+ ad={wn_lg_um*0.29} as={wn_lg_um*0.29} pd={2*(wn_lg_um+0.29)} ps={2*(wn_lg_um+0.29)}
xmcs0_nd_pa en_b0 cs0 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_lg_um} l=0.15
+ ad={wp_lg_um*0.29} as={wp_lg_um*0.29} pd={2*(wp_lg_um+0.29)} ps={2*(wp_lg_um+0.29)}
xmcs0_nd_pb en_b0 idle_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_lg_um} l=0.15
+ ad={wp_lg_um*0.29} as={wp_lg_um*0.29} pd={2*(wp_lg_um+0.29)} ps={2*(wp_lg_um+0.29)}
xmcs0_inv_n en0 en_b0 vss vss sky130_fd_pr__nfet_01v8 w={wn_lg_um} l=0.15
+ ad={wn_lg_um*0.29} as={wn_lg_um*0.29} pd={2*(wn_lg_um+0.29)} ps={2*(wn_lg_um+0.29)}
xmcs0_inv_p en0 en_b0 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_lg_um} l=0.15
+ ad={wp_lg_um*0.29} as={wp_lg_um*0.29} pd={2*(wp_lg_um+0.29)} ps={2*(wp_lg_um+0.29)}
xmcs1_nd_na en_b1 cs1 cs1_stk vss sky130_fd_pr__nfet_01v8 w={wn_lg_um} l=0.15
+ ad={wn_lg_um*0.29} as={wn_lg_um*0.29} pd={2*(wn_lg_um+0.29)} ps={2*(wn_lg_um+0.29)}
xmcs1_nd_nb cs1_stk idle_b vss vss sky130_fd_pr__nfet_01v8 w={wn_lg_um} l=0.15
+ ad={wn_lg_um*0.29} as={wn_lg_um*0.29} pd={2*(wn_lg_um+0.29)} ps={2*(wn_lg_um+0.29)}
xmcs1_nd_pa en_b1 cs1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_lg_um} l=0.15
+ ad={wp_lg_um*0.29} as={wp_lg_um*0.29} pd={2*(wp_lg_um+0.29)} ps={2*(wp_lg_um+0.29)}
xmcs1_nd_pb en_b1 idle_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_lg_um} l=0.15
+ ad={wp_lg_um*0.29} as={wp_lg_um*0.29} pd={2*(wp_lg_um+0.29)} ps={2*(wp_lg_um+0.29)}
xmcs1_inv_n en1 en_b1 vss vss sky130_fd_pr__nfet_01v8 w={wn_lg_um} l=0.15
+ ad={wn_lg_um*0.29} as={wn_lg_um*0.29} pd={2*(wn_lg_um+0.29)} ps={2*(wn_lg_um+0.29)}
xmcs1_inv_p en1 en_b1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_lg_um} l=0.15
+ ad={wp_lg_um*0.29} as={wp_lg_um*0.29} pd={2*(wp_lg_um+0.29)} ps={2*(wp_lg_um+0.29)}
xmcs2_nd_na en_b2 cs2 cs2_stk vss sky130_fd_pr__nfet_01v8 w={wn_lg_um} l=0.15
+ ad={wn_lg_um*0.29} as={wn_lg_um*0.29} pd={2*(wn_lg_um+0.29)} ps={2*(wn_lg_um+0.29)}
xmcs2_nd_nb cs2_stk idle_b vss vss sky130_fd_pr__nfet_01v8 w={wn_lg_um} l=0.15
+ ad={wn_lg_um*0.29} as={wn_lg_um*0.29} pd={2*(wn_lg_um+0.29)} ps={2*(wn_lg_um+0.29)}
xmcs2_nd_pa en_b2 cs2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_lg_um} l=0.15
+ ad={wp_lg_um*0.29} as={wp_lg_um*0.29} pd={2*(wp_lg_um+0.29)} ps={2*(wp_lg_um+0.29)}
xmcs2_nd_pb en_b2 idle_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_lg_um} l=0.15
+ ad={wp_lg_um*0.29} as={wp_lg_um*0.29} pd={2*(wp_lg_um+0.29)} ps={2*(wp_lg_um+0.29)}
xmcs2_inv_n en2 en_b2 vss vss sky130_fd_pr__nfet_01v8 w={wn_lg_um} l=0.15
+ ad={wn_lg_um*0.29} as={wn_lg_um*0.29} pd={2*(wn_lg_um+0.29)} ps={2*(wn_lg_um+0.29)}
xmcs2_inv_p en2 en_b2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_lg_um} l=0.15
+ ad={wp_lg_um*0.29} as={wp_lg_um*0.29} pd={2*(wp_lg_um+0.29)} ps={2*(wp_lg_um+0.29)}
xmcs3_nd_na en_b3 cs3 cs3_stk vss sky130_fd_pr__nfet_01v8 w={wn_lg_um} l=0.15
+ ad={wn_lg_um*0.29} as={wn_lg_um*0.29} pd={2*(wn_lg_um+0.29)} ps={2*(wn_lg_um+0.29)}
xmcs3_nd_nb cs3_stk idle_b vss vss sky130_fd_pr__nfet_01v8 w={wn_lg_um} l=0.15
+ ad={wn_lg_um*0.29} as={wn_lg_um*0.29} pd={2*(wn_lg_um+0.29)} ps={2*(wn_lg_um+0.29)}
xmcs3_nd_pa en_b3 cs3 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_lg_um} l=0.15
+ ad={wp_lg_um*0.29} as={wp_lg_um*0.29} pd={2*(wp_lg_um+0.29)} ps={2*(wp_lg_um+0.29)}
xmcs3_nd_pb en_b3 idle_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_lg_um} l=0.15
+ ad={wp_lg_um*0.29} as={wp_lg_um*0.29} pd={2*(wp_lg_um+0.29)} ps={2*(wp_lg_um+0.29)}
xmcs3_inv_n en3 en_b3 vss vss sky130_fd_pr__nfet_01v8 w={wn_lg_um} l=0.15
+ ad={wn_lg_um*0.29} as={wn_lg_um*0.29} pd={2*(wn_lg_um+0.29)} ps={2*(wn_lg_um+0.29)}
xmcs3_inv_p en3 en_b3 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_lg_um} l=0.15
+ ad={wp_lg_um*0.29} as={wp_lg_um*0.29} pd={2*(wp_lg_um+0.29)} ps={2*(wp_lg_um+0.29)}
xmgm0_nd_na gen_b0 gm0 gm0_stk vss sky130_fd_pr__nfet_01v8 w={wn_lg_um} l=0.15
+ ad={wn_lg_um*0.29} as={wn_lg_um*0.29} pd={2*(wn_lg_um+0.29)} ps={2*(wn_lg_um+0.29)}
xmgm0_nd_nb gm0_stk idle_b vss vss sky130_fd_pr__nfet_01v8 w={wn_lg_um} l=0.15
+ ad={wn_lg_um*0.29} as={wn_lg_um*0.29} pd={2*(wn_lg_um+0.29)} ps={2*(wn_lg_um+0.29)}
xmgm0_nd_pa gen_b0 gm0 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_lg_um} l=0.15
+ ad={wp_lg_um*0.29} as={wp_lg_um*0.29} pd={2*(wp_lg_um+0.29)} ps={2*(wp_lg_um+0.29)}
xmgm0_nd_pb gen_b0 idle_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_lg_um} l=0.15
+ ad={wp_lg_um*0.29} as={wp_lg_um*0.29} pd={2*(wp_lg_um+0.29)} ps={2*(wp_lg_um+0.29)}
xmgm1_nd_na gen_b1 gm1 gm1_stk vss sky130_fd_pr__nfet_01v8 w={wn_lg_um} l=0.15
+ ad={wn_lg_um*0.29} as={wn_lg_um*0.29} pd={2*(wn_lg_um+0.29)} ps={2*(wn_lg_um+0.29)}
xmgm1_nd_nb gm1_stk idle_b vss vss sky130_fd_pr__nfet_01v8 w={wn_lg_um} l=0.15
+ ad={wn_lg_um*0.29} as={wn_lg_um*0.29} pd={2*(wn_lg_um+0.29)} ps={2*(wn_lg_um+0.29)}
xmgm1_nd_pa gen_b1 gm1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_lg_um} l=0.15
+ ad={wp_lg_um*0.29} as={wp_lg_um*0.29} pd={2*(wp_lg_um+0.29)} ps={2*(wp_lg_um+0.29)}
xmgm1_nd_pb gen_b1 idle_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_lg_um} l=0.15
+ ad={wp_lg_um*0.29} as={wp_lg_um*0.29} pd={2*(wp_lg_um+0.29)} ps={2*(wp_lg_um+0.29)}
xmgm2_nd_na gen_b2 gm2 gm2_stk vss sky130_fd_pr__nfet_01v8 w={wn_lg_um} l=0.15
+ ad={wn_lg_um*0.29} as={wn_lg_um*0.29} pd={2*(wn_lg_um+0.29)} ps={2*(wn_lg_um+0.29)}
xmgm2_nd_nb gm2_stk idle_b vss vss sky130_fd_pr__nfet_01v8 w={wn_lg_um} l=0.15
+ ad={wn_lg_um*0.29} as={wn_lg_um*0.29} pd={2*(wn_lg_um+0.29)} ps={2*(wn_lg_um+0.29)}
xmgm2_nd_pa gen_b2 gm2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_lg_um} l=0.15
+ ad={wp_lg_um*0.29} as={wp_lg_um*0.29} pd={2*(wp_lg_um+0.29)} ps={2*(wp_lg_um+0.29)}
xmgm2_nd_pb gen_b2 idle_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_lg_um} l=0.15
+ ad={wp_lg_um*0.29} as={wp_lg_um*0.29} pd={2*(wp_lg_um+0.29)} ps={2*(wp_lg_um+0.29)}
* ======== side p: data in_p, line tx_p
* --- Cs segment 0: weight 1, NAND2(in_p, en0) -> csg0_p -> inverter -> bot0_p -> Cs -> tx_p
xmcs0nd_na_p csg0_p in_p csstk0_p vss sky130_fd_pr__nfet_01v8 w={wn_nd_um} l=0.15
+ ad={wn_nd_um*0.29} as={wn_nd_um*0.29} pd={2*(wn_nd_um+0.29)} ps={2*(wn_nd_um+0.29)}
xmcs0nd_nb_p csstk0_p en0 vss vss sky130_fd_pr__nfet_01v8 w={wn_nd_um} l=0.15
+ ad={wn_nd_um*0.29} as={wn_nd_um*0.29} pd={2*(wn_nd_um+0.29)} ps={2*(wn_nd_um+0.29)}
xmcs0nd_pa_p csg0_p in_p vdd vdd sky130_fd_pr__pfet_01v8 w={wp_nd_um} l=0.15
+ ad={wp_nd_um*0.29} as={wp_nd_um*0.29} pd={2*(wp_nd_um+0.29)} ps={2*(wp_nd_um+0.29)}
xmcs0nd_pb_p csg0_p en0 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_nd_um} l=0.15
+ ad={wp_nd_um*0.29} as={wp_nd_um*0.29} pd={2*(wp_nd_um+0.29)} ps={2*(wp_nd_um+0.29)}
xmcs0drv_n_p bot0_p csg0_p vss vss sky130_fd_pr__nfet_01v8 w={wn_cs_um} l=0.15
+ ad={wn_cs_um*0.29} as={wn_cs_um*0.29} pd={2*(wn_cs_um+0.29)} ps={2*(wn_cs_um+0.29)}
xmcs0drv_p_p bot0_p csg0_p vdd vdd sky130_fd_pr__pfet_01v8 w={wp_cs_um} l=0.15
+ ad={wp_cs_um*0.29} as={wp_cs_um*0.29} pd={2*(wp_cs_um+0.29)} ps={2*(wp_cs_um+0.29)}
xcs0_p tx_p bot0_p sky130_fd_pr__cap_mim_m3_1 w={cs_w_um} l={cs_l_um}
* --- Cs segment 1: weight 2, NAND2(in_p, en1) -> csg1_p -> inverter -> bot1_p -> Cs -> tx_p
xmcs1nd_na_p csg1_p in_p csstk1_p vss sky130_fd_pr__nfet_01v8 w={wn_nd_um} l=0.15 m=2
+ ad={wn_nd_um*0.29} as={wn_nd_um*0.29} pd={2*(wn_nd_um+0.29)} ps={2*(wn_nd_um+0.29)}
xmcs1nd_nb_p csstk1_p en1 vss vss sky130_fd_pr__nfet_01v8 w={wn_nd_um} l=0.15 m=2
+ ad={wn_nd_um*0.29} as={wn_nd_um*0.29} pd={2*(wn_nd_um+0.29)} ps={2*(wn_nd_um+0.29)}
xmcs1nd_pa_p csg1_p in_p vdd vdd sky130_fd_pr__pfet_01v8 w={wp_nd_um} l=0.15 m=2
+ ad={wp_nd_um*0.29} as={wp_nd_um*0.29} pd={2*(wp_nd_um+0.29)} ps={2*(wp_nd_um+0.29)}
xmcs1nd_pb_p csg1_p en1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_nd_um} l=0.15 m=2
+ ad={wp_nd_um*0.29} as={wp_nd_um*0.29} pd={2*(wp_nd_um+0.29)} ps={2*(wp_nd_um+0.29)}
xmcs1drv_n_p bot1_p csg1_p vss vss sky130_fd_pr__nfet_01v8 w={wn_cs_um} l=0.15 m=2
+ ad={wn_cs_um*0.29} as={wn_cs_um*0.29} pd={2*(wn_cs_um+0.29)} ps={2*(wn_cs_um+0.29)}
xmcs1drv_p_p bot1_p csg1_p vdd vdd sky130_fd_pr__pfet_01v8 w={wp_cs_um} l=0.15 m=2
+ ad={wp_cs_um*0.29} as={wp_cs_um*0.29} pd={2*(wp_cs_um+0.29)} ps={2*(wp_cs_um+0.29)}
xcs1_p tx_p bot1_p sky130_fd_pr__cap_mim_m3_1 w={cs_w_um} l={cs_l_um} mult=2 m=2
* --- Cs segment 2: weight 4, NAND2(in_p, en2) -> csg2_p -> inverter -> bot2_p -> Cs -> tx_p
xmcs2nd_na_p csg2_p in_p csstk2_p vss sky130_fd_pr__nfet_01v8 w={wn_nd_um} l=0.15 m=4
+ ad={wn_nd_um*0.29} as={wn_nd_um*0.29} pd={2*(wn_nd_um+0.29)} ps={2*(wn_nd_um+0.29)}
xmcs2nd_nb_p csstk2_p en2 vss vss sky130_fd_pr__nfet_01v8 w={wn_nd_um} l=0.15 m=4
+ ad={wn_nd_um*0.29} as={wn_nd_um*0.29} pd={2*(wn_nd_um+0.29)} ps={2*(wn_nd_um+0.29)}
xmcs2nd_pa_p csg2_p in_p vdd vdd sky130_fd_pr__pfet_01v8 w={wp_nd_um} l=0.15 m=4
+ ad={wp_nd_um*0.29} as={wp_nd_um*0.29} pd={2*(wp_nd_um+0.29)} ps={2*(wp_nd_um+0.29)}
xmcs2nd_pb_p csg2_p en2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_nd_um} l=0.15 m=4
+ ad={wp_nd_um*0.29} as={wp_nd_um*0.29} pd={2*(wp_nd_um+0.29)} ps={2*(wp_nd_um+0.29)}
xmcs2drv_n_p bot2_p csg2_p vss vss sky130_fd_pr__nfet_01v8 w={wn_cs_um} l=0.15 m=4
+ ad={wn_cs_um*0.29} as={wn_cs_um*0.29} pd={2*(wn_cs_um+0.29)} ps={2*(wn_cs_um+0.29)}
xmcs2drv_p_p bot2_p csg2_p vdd vdd sky130_fd_pr__pfet_01v8 w={wp_cs_um} l=0.15 m=4
+ ad={wp_cs_um*0.29} as={wp_cs_um*0.29} pd={2*(wp_cs_um+0.29)} ps={2*(wp_cs_um+0.29)}
xcs2_p tx_p bot2_p sky130_fd_pr__cap_mim_m3_1 w={cs_w_um} l={cs_l_um} mult=4 m=4
* --- Cs segment 3: weight 8, NAND2(in_p, en3) -> csg3_p -> inverter -> bot3_p -> Cs -> tx_p
xmcs3nd_na_p csg3_p in_p csstk3_p vss sky130_fd_pr__nfet_01v8 w={wn_nd_um} l=0.15 m=8
+ ad={wn_nd_um*0.29} as={wn_nd_um*0.29} pd={2*(wn_nd_um+0.29)} ps={2*(wn_nd_um+0.29)}
xmcs3nd_nb_p csstk3_p en3 vss vss sky130_fd_pr__nfet_01v8 w={wn_nd_um} l=0.15 m=8
+ ad={wn_nd_um*0.29} as={wn_nd_um*0.29} pd={2*(wn_nd_um+0.29)} ps={2*(wn_nd_um+0.29)}
xmcs3nd_pa_p csg3_p in_p vdd vdd sky130_fd_pr__pfet_01v8 w={wp_nd_um} l=0.15 m=8
+ ad={wp_nd_um*0.29} as={wp_nd_um*0.29} pd={2*(wp_nd_um+0.29)} ps={2*(wp_nd_um+0.29)}
xmcs3nd_pb_p csg3_p en3 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_nd_um} l=0.15 m=8
+ ad={wp_nd_um*0.29} as={wp_nd_um*0.29} pd={2*(wp_nd_um+0.29)} ps={2*(wp_nd_um+0.29)}
xmcs3drv_n_p bot3_p csg3_p vss vss sky130_fd_pr__nfet_01v8 w={wn_cs_um} l=0.15 m=8
+ ad={wn_cs_um*0.29} as={wn_cs_um*0.29} pd={2*(wn_cs_um+0.29)} ps={2*(wn_cs_um+0.29)}
xmcs3drv_p_p bot3_p csg3_p vdd vdd sky130_fd_pr__pfet_01v8 w={wp_cs_um} l=0.15 m=8
+ ad={wp_cs_um*0.29} as={wp_cs_um*0.29} pd={2*(wp_cs_um+0.29)} ps={2*(wp_cs_um+0.29)}
xcs3_p tx_p bot3_p sky130_fd_pr__cap_mim_m3_1 w={cs_w_um} l={cs_l_um} mult=8 m=8
* --- Gm data driver: NOR2(in_n, idle), so gmo_p = in_p (rail to rail, never tri-stated); held at vss when idle
xmgmdrv_pa_p gmnor_p idle vdd vdd sky130_fd_pr__pfet_01v8 w={wp_gmo_um} l=0.15
+ ad={wp_gmo_um*0.29} as={wp_gmo_um*0.29} pd={2*(wp_gmo_um+0.29)} ps={2*(wp_gmo_um+0.29)}
xmgmdrv_pb_p gmo_p in_n gmnor_p vdd sky130_fd_pr__pfet_01v8 w={wp_gmo_um} l=0.15
+ ad={wp_gmo_um*0.29} as={wp_gmo_um*0.29} pd={2*(wp_gmo_um+0.29)} ps={2*(wp_gmo_um+0.29)}
xmgmdrv_na_p gmo_p in_n vss vss sky130_fd_pr__nfet_01v8 w={wn_gmo_um} l=0.15
+ ad={wn_gmo_um*0.29} as={wn_gmo_um*0.29} pd={2*(wn_gmo_um+0.29)} ps={2*(wn_gmo_um+0.29)}
xmgmdrv_nb_p gmo_p idle vss vss sky130_fd_pr__nfet_01v8 w={wn_gmo_um} l=0.15
+ ad={wn_gmo_um*0.29} as={wn_gmo_um*0.29} pd={2*(wn_gmo_um+0.29)} ps={2*(wn_gmo_um+0.29)}
* --- Gm segment 0: weight 1: 4 unit resistor(s) in series from gmo_p to gmsw0_p, PMOS switch (gate gen_b0, m = 1) from gmsw0_p to tx_p
xrgm0_0_p gmo_p gmr0_1_p vss sky130_fd_pr__res_xhigh_po_0p35 l={rgm_l_um}
xrgm0_1_p gmr0_1_p gmr0_2_p vss sky130_fd_pr__res_xhigh_po_0p35 l={rgm_l_um}
xrgm0_2_p gmr0_2_p gmr0_3_p vss sky130_fd_pr__res_xhigh_po_0p35 l={rgm_l_um}
xrgm0_3_p gmr0_3_p gmsw0_p vss sky130_fd_pr__res_xhigh_po_0p35 l={rgm_l_um}
xmgmsw0_p tx_p gen_b0 gmsw0_p vdd sky130_fd_pr__pfet_01v8 w={wp_gsw_um} l=0.15
+ ad={wp_gsw_um*0.29} as={wp_gsw_um*0.29} pd={2*(wp_gsw_um+0.29)} ps={2*(wp_gsw_um+0.29)}
* --- Gm segment 1: weight 2: 2 unit resistor(s) in series from gmo_p to gmsw1_p, PMOS switch (gate gen_b1, m = 2) from gmsw1_p to tx_p
xrgm1_0_p gmo_p gmr1_1_p vss sky130_fd_pr__res_xhigh_po_0p35 l={rgm_l_um}
xrgm1_1_p gmr1_1_p gmsw1_p vss sky130_fd_pr__res_xhigh_po_0p35 l={rgm_l_um}
xmgmsw1_p tx_p gen_b1 gmsw1_p vdd sky130_fd_pr__pfet_01v8 w={wp_gsw_um} l=0.15 m=2
+ ad={wp_gsw_um*0.29} as={wp_gsw_um*0.29} pd={2*(wp_gsw_um+0.29)} ps={2*(wp_gsw_um+0.29)}
* --- Gm segment 2: weight 4: 1 unit resistor(s) in series from gmo_p to gmsw2_p, PMOS switch (gate gen_b2, m = 4) from gmsw2_p to tx_p
xrgm2_0_p gmo_p gmsw2_p vss sky130_fd_pr__res_xhigh_po_0p35 l={rgm_l_um}
xmgmsw2_p tx_p gen_b2 gmsw2_p vdd sky130_fd_pr__pfet_01v8 w={wp_gsw_um} l=0.15 m=4
+ ad={wp_gsw_um*0.29} as={wp_gsw_um*0.29} pd={2*(wp_gsw_um+0.29)} ps={2*(wp_gsw_um+0.29)}
* ======== side n: data in_n, line tx_n
* --- Cs segment 0: weight 1, NAND2(in_n, en0) -> csg0_n -> inverter -> bot0_n -> Cs -> tx_n
xmcs0nd_na_n csg0_n in_n csstk0_n vss sky130_fd_pr__nfet_01v8 w={wn_nd_um} l=0.15
+ ad={wn_nd_um*0.29} as={wn_nd_um*0.29} pd={2*(wn_nd_um+0.29)} ps={2*(wn_nd_um+0.29)}
xmcs0nd_nb_n csstk0_n en0 vss vss sky130_fd_pr__nfet_01v8 w={wn_nd_um} l=0.15
+ ad={wn_nd_um*0.29} as={wn_nd_um*0.29} pd={2*(wn_nd_um+0.29)} ps={2*(wn_nd_um+0.29)}
xmcs0nd_pa_n csg0_n in_n vdd vdd sky130_fd_pr__pfet_01v8 w={wp_nd_um} l=0.15
+ ad={wp_nd_um*0.29} as={wp_nd_um*0.29} pd={2*(wp_nd_um+0.29)} ps={2*(wp_nd_um+0.29)}
xmcs0nd_pb_n csg0_n en0 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_nd_um} l=0.15
+ ad={wp_nd_um*0.29} as={wp_nd_um*0.29} pd={2*(wp_nd_um+0.29)} ps={2*(wp_nd_um+0.29)}
xmcs0drv_n_n bot0_n csg0_n vss vss sky130_fd_pr__nfet_01v8 w={wn_cs_um} l=0.15
+ ad={wn_cs_um*0.29} as={wn_cs_um*0.29} pd={2*(wn_cs_um+0.29)} ps={2*(wn_cs_um+0.29)}
xmcs0drv_p_n bot0_n csg0_n vdd vdd sky130_fd_pr__pfet_01v8 w={wp_cs_um} l=0.15
+ ad={wp_cs_um*0.29} as={wp_cs_um*0.29} pd={2*(wp_cs_um+0.29)} ps={2*(wp_cs_um+0.29)}
xcs0_n tx_n bot0_n sky130_fd_pr__cap_mim_m3_1 w={cs_w_um} l={cs_l_um}
* --- Cs segment 1: weight 2, NAND2(in_n, en1) -> csg1_n -> inverter -> bot1_n -> Cs -> tx_n
xmcs1nd_na_n csg1_n in_n csstk1_n vss sky130_fd_pr__nfet_01v8 w={wn_nd_um} l=0.15 m=2
+ ad={wn_nd_um*0.29} as={wn_nd_um*0.29} pd={2*(wn_nd_um+0.29)} ps={2*(wn_nd_um+0.29)}
xmcs1nd_nb_n csstk1_n en1 vss vss sky130_fd_pr__nfet_01v8 w={wn_nd_um} l=0.15 m=2
+ ad={wn_nd_um*0.29} as={wn_nd_um*0.29} pd={2*(wn_nd_um+0.29)} ps={2*(wn_nd_um+0.29)}
xmcs1nd_pa_n csg1_n in_n vdd vdd sky130_fd_pr__pfet_01v8 w={wp_nd_um} l=0.15 m=2
+ ad={wp_nd_um*0.29} as={wp_nd_um*0.29} pd={2*(wp_nd_um+0.29)} ps={2*(wp_nd_um+0.29)}
xmcs1nd_pb_n csg1_n en1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_nd_um} l=0.15 m=2
+ ad={wp_nd_um*0.29} as={wp_nd_um*0.29} pd={2*(wp_nd_um+0.29)} ps={2*(wp_nd_um+0.29)}
xmcs1drv_n_n bot1_n csg1_n vss vss sky130_fd_pr__nfet_01v8 w={wn_cs_um} l=0.15 m=2
+ ad={wn_cs_um*0.29} as={wn_cs_um*0.29} pd={2*(wn_cs_um+0.29)} ps={2*(wn_cs_um+0.29)}
xmcs1drv_p_n bot1_n csg1_n vdd vdd sky130_fd_pr__pfet_01v8 w={wp_cs_um} l=0.15 m=2
+ ad={wp_cs_um*0.29} as={wp_cs_um*0.29} pd={2*(wp_cs_um+0.29)} ps={2*(wp_cs_um+0.29)}
xcs1_n tx_n bot1_n sky130_fd_pr__cap_mim_m3_1 w={cs_w_um} l={cs_l_um} mult=2 m=2
* --- Cs segment 2: weight 4, NAND2(in_n, en2) -> csg2_n -> inverter -> bot2_n -> Cs -> tx_n
xmcs2nd_na_n csg2_n in_n csstk2_n vss sky130_fd_pr__nfet_01v8 w={wn_nd_um} l=0.15 m=4
+ ad={wn_nd_um*0.29} as={wn_nd_um*0.29} pd={2*(wn_nd_um+0.29)} ps={2*(wn_nd_um+0.29)}
xmcs2nd_nb_n csstk2_n en2 vss vss sky130_fd_pr__nfet_01v8 w={wn_nd_um} l=0.15 m=4
+ ad={wn_nd_um*0.29} as={wn_nd_um*0.29} pd={2*(wn_nd_um+0.29)} ps={2*(wn_nd_um+0.29)}
xmcs2nd_pa_n csg2_n in_n vdd vdd sky130_fd_pr__pfet_01v8 w={wp_nd_um} l=0.15 m=4
+ ad={wp_nd_um*0.29} as={wp_nd_um*0.29} pd={2*(wp_nd_um+0.29)} ps={2*(wp_nd_um+0.29)}
xmcs2nd_pb_n csg2_n en2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_nd_um} l=0.15 m=4
+ ad={wp_nd_um*0.29} as={wp_nd_um*0.29} pd={2*(wp_nd_um+0.29)} ps={2*(wp_nd_um+0.29)}
xmcs2drv_n_n bot2_n csg2_n vss vss sky130_fd_pr__nfet_01v8 w={wn_cs_um} l=0.15 m=4
+ ad={wn_cs_um*0.29} as={wn_cs_um*0.29} pd={2*(wn_cs_um+0.29)} ps={2*(wn_cs_um+0.29)}
xmcs2drv_p_n bot2_n csg2_n vdd vdd sky130_fd_pr__pfet_01v8 w={wp_cs_um} l=0.15 m=4
+ ad={wp_cs_um*0.29} as={wp_cs_um*0.29} pd={2*(wp_cs_um+0.29)} ps={2*(wp_cs_um+0.29)}
xcs2_n tx_n bot2_n sky130_fd_pr__cap_mim_m3_1 w={cs_w_um} l={cs_l_um} mult=4 m=4
* --- Cs segment 3: weight 8, NAND2(in_n, en3) -> csg3_n -> inverter -> bot3_n -> Cs -> tx_n
xmcs3nd_na_n csg3_n in_n csstk3_n vss sky130_fd_pr__nfet_01v8 w={wn_nd_um} l=0.15 m=8
+ ad={wn_nd_um*0.29} as={wn_nd_um*0.29} pd={2*(wn_nd_um+0.29)} ps={2*(wn_nd_um+0.29)}
xmcs3nd_nb_n csstk3_n en3 vss vss sky130_fd_pr__nfet_01v8 w={wn_nd_um} l=0.15 m=8
+ ad={wn_nd_um*0.29} as={wn_nd_um*0.29} pd={2*(wn_nd_um+0.29)} ps={2*(wn_nd_um+0.29)}
xmcs3nd_pa_n csg3_n in_n vdd vdd sky130_fd_pr__pfet_01v8 w={wp_nd_um} l=0.15 m=8
+ ad={wp_nd_um*0.29} as={wp_nd_um*0.29} pd={2*(wp_nd_um+0.29)} ps={2*(wp_nd_um+0.29)}
xmcs3nd_pb_n csg3_n en3 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_nd_um} l=0.15 m=8
+ ad={wp_nd_um*0.29} as={wp_nd_um*0.29} pd={2*(wp_nd_um+0.29)} ps={2*(wp_nd_um+0.29)}
xmcs3drv_n_n bot3_n csg3_n vss vss sky130_fd_pr__nfet_01v8 w={wn_cs_um} l=0.15 m=8
+ ad={wn_cs_um*0.29} as={wn_cs_um*0.29} pd={2*(wn_cs_um+0.29)} ps={2*(wn_cs_um+0.29)}
xmcs3drv_p_n bot3_n csg3_n vdd vdd sky130_fd_pr__pfet_01v8 w={wp_cs_um} l=0.15 m=8
+ ad={wp_cs_um*0.29} as={wp_cs_um*0.29} pd={2*(wp_cs_um+0.29)} ps={2*(wp_cs_um+0.29)}
xcs3_n tx_n bot3_n sky130_fd_pr__cap_mim_m3_1 w={cs_w_um} l={cs_l_um} mult=8 m=8
* --- Gm data driver: NOR2(in_p, idle), so gmo_n = in_n (rail to rail, never tri-stated); held at vss when idle
xmgmdrv_pa_n gmnor_n idle vdd vdd sky130_fd_pr__pfet_01v8 w={wp_gmo_um} l=0.15
+ ad={wp_gmo_um*0.29} as={wp_gmo_um*0.29} pd={2*(wp_gmo_um+0.29)} ps={2*(wp_gmo_um+0.29)}
xmgmdrv_pb_n gmo_n in_p gmnor_n vdd sky130_fd_pr__pfet_01v8 w={wp_gmo_um} l=0.15
+ ad={wp_gmo_um*0.29} as={wp_gmo_um*0.29} pd={2*(wp_gmo_um+0.29)} ps={2*(wp_gmo_um+0.29)}
xmgmdrv_na_n gmo_n in_p vss vss sky130_fd_pr__nfet_01v8 w={wn_gmo_um} l=0.15
+ ad={wn_gmo_um*0.29} as={wn_gmo_um*0.29} pd={2*(wn_gmo_um+0.29)} ps={2*(wn_gmo_um+0.29)}
xmgmdrv_nb_n gmo_n idle vss vss sky130_fd_pr__nfet_01v8 w={wn_gmo_um} l=0.15
+ ad={wn_gmo_um*0.29} as={wn_gmo_um*0.29} pd={2*(wn_gmo_um+0.29)} ps={2*(wn_gmo_um+0.29)}
* --- Gm segment 0: weight 1: 4 unit resistor(s) in series from gmo_n to gmsw0_n, PMOS switch (gate gen_b0, m = 1) from gmsw0_n to tx_n
xrgm0_0_n gmo_n gmr0_1_n vss sky130_fd_pr__res_xhigh_po_0p35 l={rgm_l_um}
xrgm0_1_n gmr0_1_n gmr0_2_n vss sky130_fd_pr__res_xhigh_po_0p35 l={rgm_l_um}
xrgm0_2_n gmr0_2_n gmr0_3_n vss sky130_fd_pr__res_xhigh_po_0p35 l={rgm_l_um}
xrgm0_3_n gmr0_3_n gmsw0_n vss sky130_fd_pr__res_xhigh_po_0p35 l={rgm_l_um}
xmgmsw0_n tx_n gen_b0 gmsw0_n vdd sky130_fd_pr__pfet_01v8 w={wp_gsw_um} l=0.15
+ ad={wp_gsw_um*0.29} as={wp_gsw_um*0.29} pd={2*(wp_gsw_um+0.29)} ps={2*(wp_gsw_um+0.29)}
* --- Gm segment 1: weight 2: 2 unit resistor(s) in series from gmo_n to gmsw1_n, PMOS switch (gate gen_b1, m = 2) from gmsw1_n to tx_n
xrgm1_0_n gmo_n gmr1_1_n vss sky130_fd_pr__res_xhigh_po_0p35 l={rgm_l_um}
xrgm1_1_n gmr1_1_n gmsw1_n vss sky130_fd_pr__res_xhigh_po_0p35 l={rgm_l_um}
xmgmsw1_n tx_n gen_b1 gmsw1_n vdd sky130_fd_pr__pfet_01v8 w={wp_gsw_um} l=0.15 m=2
+ ad={wp_gsw_um*0.29} as={wp_gsw_um*0.29} pd={2*(wp_gsw_um+0.29)} ps={2*(wp_gsw_um+0.29)}
* --- Gm segment 2: weight 4: 1 unit resistor(s) in series from gmo_n to gmsw2_n, PMOS switch (gate gen_b2, m = 4) from gmsw2_n to tx_n
xrgm2_0_n gmo_n gmsw2_n vss sky130_fd_pr__res_xhigh_po_0p35 l={rgm_l_um}
xmgmsw2_n tx_n gen_b2 gmsw2_n vdd sky130_fd_pr__pfet_01v8 w={wp_gsw_um} l=0.15 m=4
+ ad={wp_gsw_um*0.29} as={wp_gsw_um*0.29} pd={2*(wp_gsw_um+0.29)} ps={2*(wp_gsw_um+0.29)}
* --- estimated wire loads
cw_bot0_p bot0_p vss 1f
cw_bot1_p bot1_p vss 2f
cw_bot2_p bot2_p vss 4f
cw_bot3_p bot3_p vss 8f
cw_bot0_n bot0_n vss 1f
cw_bot1_n bot1_n vss 2f
cw_bot2_n bot2_n vss 4f
cw_bot3_n bot3_n vss 8f
cw_tx_p tx_p vss 10f
cw_tx_n tx_n vss 10f
cw_gmo_p gmo_p vss 1f
cw_gmo_n gmo_n vss 1f
.ends capdrv
