* capdrv -- capacitive pre-emphasis driver, one differential bit (or the forwarded-clock pair)
* Technique: "A 0.28pJ/b 2Gb/s/ch Transceiver in 90nm CMOS for 10mm On-Chip Interconnects",
*   Fig. 22.9.2: a series capacitor Cs injects a charge on every transition; a small Gm from the data
*   and the large receiver load RL (rxterm) hold the DC level, flat when Cs/Gm = RL*Cwire.
* Topology, each side (p shown; n is the same from in_n to tx_n):
*   - Cs: 4 binary segments (weights 1, 2, 4, 8 units). Segment i: NAND2(in_p, en_i) -> csg_i ->
*     inverter -> bot_i (bottom plate, metal3, c1) -> MIM Cs -> tx_p (top plate, c0). Enabled,
*     bot_i follows in_p; disabled (cs_i = 0 or idle = 1), bot_i is held at vss (static).
*   - Gm: 3 binary segments (weights 1, 2, 4 units of conductance). Segment j: a tri-state driver
*     (PMOS gate = NAND2(in_p, gen_j), NMOS gate = NOR2(in_p, gen_b_j)) drives gmo_j = in_p when
*     enabled and floats when not; from gmo_j a chain of unit xhigh_po resistors (4, 2, 1 in series
*     for weights 1, 2, 4) goes to tx_p. The Gm is a linear conductance from a rail-level copy of the
*     data: i = G*(v(in_p) - v(tx_p)), so the DC swing is vdd*G*RL/(1+G*RL), the same form as the
*     high-frequency swing vdd*Cs/(Cs+Cwire); the flat condition is G*RL = Cs/Cwire. Both G and RL
*     (rxterm) are xhigh_po, so their product tracks over process and temperature.
*   - Static code logic shared by both sides: en_i = cs_i & !idle, gen_j = gm_j & !idle.
* Ports: in_p, in_n (CMOS 0..vdd from predrv out_p/out_n; tx_p follows in_p); cs0..cs3, gm0..gm2,
*   idle (static CMOS codes, LSB first); tx_p, tx_n (low-swing line, DC level from rxterm,
*   ~1.10 V); vdd, vss.
* Codes (binary weights, code = sum of bit_k * 2^k):
*   cs code k (0..15): Cs = k x 16.2 fF per side (typical; 2.7 x 2.7 um MIM units, kit area density
*     2.0 fF/um^2 with the kit's +0.15 um edge: 2.0 x 2.85^2 = 16.2 fF, measured 16.2 fF).
*   gm code g (0..7): G = g x 1.08 uS per side (unit conductance: four 232 kOhm units in series,
*     928 kOhm incl. the driver's ~3 kOhm).
*   idle = 1: every bottom plate at vss, every Gm driver tri-stated: no current, no charge; the line
*     rests at rxterm's DC level (slicer offset calibration).
* Disabled Cs segments: bottom plate held at vss. Cost in swing: a disabled segment is a static load
*   on the line, part of Cwire: short-route code cs = 6 leaves 9 units (146 fF) on a 0.70 pF line,
*   swing vdd*Cs/(Cs+Cwire) falls from 1.8*97/(97+700) = 219 mV to 1.8*97/(97+846) = 185 mV (-15%);
*   on the long route (cs = 12, 3 units off, 49 fF on 1.84 pF) it is -2.3%. A tri-stated plate would
*   save this but leaves the plate's DC level undefined (it drifts with leakage); held static is robust.
* Sizing (typical, measured here: nfet 0.88 kOhm*um, pfet 3.8 kOhm*um in triode; gate capacitance
*   1.3 fF per um of gate width; xhigh_po ~7.04 kOhm per um of length + ~3.1 kOhm of heads):
*   - Cs unit 2.7 x 2.7 um (16.2 fF): long route needs Cs ~ 0.19 pF for a per-side swing of
*     1.8 x 195/(195+1840+49) = 168 mV (diff +-168 mV): code 12 = 195 fF; short route code 6 =
*     97 fF (185 mV). 15 units = 243 fF leave 3 codes (+25%) above the long-route code for the
*     fast corner, where the MIM falls by 16%.
*   - Cs segment inverter unit Wn = 0.7 um, Wp = 2.1 um (Wp = 3 Wn: equal saturation currents):
*     a unit drives 16.2 fF in series with the line (~14.8 fF) + 1 fF of bottom plate: Ron_n =
*     0.88k/0.7 = 1.25 kOhm -> tau = 1.25k x 15.8 fF = 20 ps; Ron_p = 3.8k/2.1 = 1.8 kOhm -> 29 ps.
*     Scaled by the weight (m = 1, 2, 4, 8), so every code has the same edge (~2.2 tau ~ 60 ps =
*     0.12 UI). Full array: 15 x 2.8 um = 42 um of gate = 55 fF.
*   - Cs NAND unit: Wn = 0.5 um (two in series, 2 x 0.88k/0.5 = 3.5 kOhm) and Wp = 0.75 um (5 kOhm)
*     into one inverter unit's 2.8 um x 1.3 = 3.6 fF + 2 fF of drains: ~20-28 ps. Data-input load
*     (0.5 + 0.75) x 1.3 = 1.6 fF per unit, 24 fF for 15 units: the predriver's load.
*   - Gm unit resistor: xhigh_po 0.35 x 32 um = 229 kOhm (typical), so weight 4 = 1 unit (232 kOhm
*     with the driver), weight 2 = 2 in series, weight 1 = 4 in series: 7 unit resistors a side,
*     all of one matched unit. Long route: RL = 16 kOhm (rxterm rl = 4), Cs/Cwire = 195/1889 =
*     0.103 -> G = 0.103/16k = 6.4 uS -> gm code 6 (6.47 uS). Short route: RL = 32 kOhm (rl = 2),
*     Cs/Cwire = 97/846 = 0.115 -> G = 3.6 uS -> gm code 3 (3.23 uS, 10% low: a 10% overshoot that
*     decays with tau = RL*Cwire = 27 ns), or 4 (4.31 uS) with a 10% droop; 3 is chosen (a peak is
*     better than a droop for the eye).
*   - Gm driver: output Wn = 0.42 um (2.1 kOhm), Wp = 1.0 um (3.8 kOhm): 1-2% of the smallest
*     segment's 232 kOhm, so G is set by the resistor. Its gates (NAND2/NOR2) at minimum size:
*     the Gm branch carries the low-frequency part of the response (zero at G/Cs = 30 ns), so a
*     gate delay of ~50 ps does not matter. Static current of a side: at most 0.7 V x 6.5 uS = 4.5
*     uA (line at 1.1 V, data high) -- the DC current that sets the line's low-frequency level.
*   - Static code gates: minimum Wn = 0.42 um, Wp = 0.84 um (static, no speed requirement).
* Estimated wire loads (as cw_<net> to vss): 1 fF per Cs unit on each bottom plate (metal3 plate
*   to substrate and its local route); 10 fF on tx_p/tx_n (metal4 route from the Cs array to the
*   bump; part of Cwire); 1 fF on each Gm driver output.
* Corners seen (benches/driver_line_tb.sp, benches/capdrv_tb.sp): see docs/driver.md. The MIM moves
*   +18% (slow) / -16% (fast) while Gm*RL (two xhigh_po) stays within ~1%: at slow the edge peaks
*   above the DC level, at fast it droops below it; the cs code can take either back.
* Known limits: code cs = 0 with gm > 0 gives a pure Gm driver (slow, DC only); the Gm branch has
*   a small static current whenever it is enabled; disabled Cs units stay on the line as load.
.subckt capdrv in_p in_n cs0 cs1 cs2 cs3 gm0 gm1 gm2 idle tx_p tx_n vdd vss
.param cs_w_um=2.7 cs_l_um=2.7 wn_cs_um=0.6 wp_cs_um=1.8 wn_nd_um=0.5 wp_nd_um=0.6
+ wn_gmo_um=0.84 wp_gmo_um=2.0 rgm_l_um=30.6 wp_gsw_um=0.5 wn_lg_um=0.42 wp_lg_um=0.84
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
* --- Gm data driver: inverter from in_n, so gmo_p = in_p (rail to rail, never tri-stated)
xmgmdrv_n_p gmo_p in_n vss vss sky130_fd_pr__nfet_01v8 w={wn_gmo_um} l=0.15
+ ad={wn_gmo_um*0.29} as={wn_gmo_um*0.29} pd={2*(wn_gmo_um+0.29)} ps={2*(wn_gmo_um+0.29)}
xmgmdrv_p_p gmo_p in_n vdd vdd sky130_fd_pr__pfet_01v8 w={wp_gmo_um} l=0.15
+ ad={wp_gmo_um*0.29} as={wp_gmo_um*0.29} pd={2*(wp_gmo_um+0.29)} ps={2*(wp_gmo_um+0.29)}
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
* --- Gm data driver: inverter from in_p, so gmo_n = in_n (rail to rail, never tri-stated)
xmgmdrv_n_n gmo_n in_p vss vss sky130_fd_pr__nfet_01v8 w={wn_gmo_um} l=0.15
+ ad={wn_gmo_um*0.29} as={wn_gmo_um*0.29} pd={2*(wn_gmo_um+0.29)} ps={2*(wn_gmo_um+0.29)}
xmgmdrv_p_n gmo_n in_p vdd vdd sky130_fd_pr__pfet_01v8 w={wp_gmo_um} l=0.15
+ ad={wp_gmo_um*0.29} as={wp_gmo_um*0.29} pd={2*(wp_gmo_um+0.29)} ps={2*(wp_gmo_um+0.29)}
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
