* rxterm -- the large receiver load RL of the capacitive pre-emphasis link, per side, segmented,
*   returning to a DC level made from the rails (no reference source)
* Technique: "A 0.28pJ/b 2Gb/s/ch Transceiver in 90nm CMOS for 10mm On-Chip Interconnects",
*   Fig. 22.9.2: RL with the driver's small Gm holds the line's DC level; RL*Cwire = Cs/Gm.
* Topology, each side: 7 matched unit pairs (segments rl0, rl1, rl2 = 1, 2, 4 units in parallel);
*   a unit is R_up from vdd and R_dn to vss (xhigh_po), each joined to the line through a PMOS
*   switch (gate rl_b_i = !rl_i, on with Vsg = v(line) ~ 1.1 V). Thevenin: RL_unit = R_up || R_dn
*   = 63.6 kOhm at Vth = vdd x R_dn/(R_up + R_dn) = 0.622 vdd = 1.12 V. The switches sit between
*   the resistors and the line, so a disabled unit's resistors rest at vdd and at vss (no current,
*   no floating resistor end; docs/failures/capdrv-floating-resistor-chain.md) and the line sees
*   only the switches' off junctions.
* Ports: in_p, in_n (the line after the receive pads, and the slicer inputs: low swing around
*   the DC level); rl0..rl2 (static CMOS code, LSB first); vdd, vss.
* Codes (binary, conductance): rl code r (1..7): RL = 63.6 kOhm / r per side (r = 4: 15.9 kOhm,
*   the long route; r = 3: 21.2 kOhm, the short route; r = 2: 31.8 kOhm). r = 0 leaves the line
*   with no DC path but the driver's Gm: not a working code.
* DC level: 1.119 V with the driver idle (measured at typical; 0.622 vdd: 1.064 V at slow 1.71 V,
*   1.176 V at fast 1.89 V), inside the StrongARM NMOS pair's 0.95-1.25 V; with the driver's Gm on
*   (pulling towards vdd/2 with G*RL ~ 0.1) the line's common mode is 1.100 V (typical).
* Static current: vdd/(R_up + R_dn) = 1.8/(102.9k + 169.4k) = 6.6 uA per unit per side; r = 4:
*   26.5 uA a side, 53 uA (96 uW) for the pair; r = 3: 40 uA (72 uW). Measured in
*   benches/driver_line_tb.sp with the data running: 97 uW (long), 73 uW (short) at typical.
* Sizing (typical, measured here: xhigh_po 0.35 um wide 7.04 kOhm per um + 3.1 kOhm of heads):
*   - R_up = 63.6k x 1.8/1.12 = 102 kOhm total: PMOS switch 2.0 um (~7 kOhm at Vsg = 1.1 V, body
*     at vdd) + xhigh_po l = 13.2 um (96 kOhm).
*   - R_dn = 63.6k x 1.8/0.68 = 168 kOhm total: PMOS switch 2.0 um (~11 kOhm; its source is the
*     line) + xhigh_po l = 22.0 um (158 kOhm).
*   - The switches are 4-7% of a unit and move with the corner (pfet +19% at slow): Vth moves by
*     < 0.5%, RL by < 1.5%. Wider switches would put more junction on the line (14 switches x 2 um
*     a side now, ~10 fF, counted in Cwire).
*   - Why xhigh_po: 7x the sheet of high_po, so 7 unit pairs are 7 x 35 um of 0.35 um poly a side
*     instead of ~1.9 mm; and the driver's Gm is the same xhigh_po, so G*RL tracks over corners.
*   - Code inverters at minimum size (static).
* Estimated wire loads: 5 fF on in_p/in_n (the route from the bump to the load and the slicers).
* Corners seen: Vth and RL as above (RL 15.9k typical, 18.3k slow, 13.5k fast at r = 4, with
*   G moving the same way, so G*RL holds); see docs/driver.md.
* Known limits: the DC level follows vdd (0.622 vdd); rl = 0 is not usable; the static current is
*   the price of the flat DC path (the alternative, a shared divider with RL to its tap, would cost
*   less current but leaves the common mode soft).
.subckt rxterm in_p in_n rl0 rl1 rl2 vdd vss
.param rup_l_um=13.2 rdn_l_um=22.0 wp_sw_um=2.0 wn_lg_um=0.42 wp_lg_um=0.84
* --- code inverters (static): rl_b_i = !rl_i for the PMOS switches
xmrl0inv_n rl_b0 rl0 vss vss sky130_fd_pr__nfet_01v8 w={wn_lg_um} l=0.15
+ ad={wn_lg_um*0.29} as={wn_lg_um*0.29} pd={2*(wn_lg_um+0.29)} ps={2*(wn_lg_um+0.29)}
xmrl0inv_p rl_b0 rl0 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_lg_um} l=0.15
+ ad={wp_lg_um*0.29} as={wp_lg_um*0.29} pd={2*(wp_lg_um+0.29)} ps={2*(wp_lg_um+0.29)}
xmrl1inv_n rl_b1 rl1 vss vss sky130_fd_pr__nfet_01v8 w={wn_lg_um} l=0.15
+ ad={wn_lg_um*0.29} as={wn_lg_um*0.29} pd={2*(wn_lg_um+0.29)} ps={2*(wn_lg_um+0.29)}
xmrl1inv_p rl_b1 rl1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_lg_um} l=0.15
+ ad={wp_lg_um*0.29} as={wp_lg_um*0.29} pd={2*(wp_lg_um+0.29)} ps={2*(wp_lg_um+0.29)}
xmrl2inv_n rl_b2 rl2 vss vss sky130_fd_pr__nfet_01v8 w={wn_lg_um} l=0.15
+ ad={wn_lg_um*0.29} as={wn_lg_um*0.29} pd={2*(wn_lg_um+0.29)} ps={2*(wn_lg_um+0.29)}
xmrl2inv_p rl_b2 rl2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_lg_um} l=0.15
+ ad={wp_lg_um*0.29} as={wp_lg_um*0.29} pd={2*(wp_lg_um+0.29)} ps={2*(wp_lg_um+0.29)}
* ======== side p: in_p
* --- segment rl0: weight 1: 1 R_up from vdd to up0_p, 1 R_dn from dn0_p to vss, PMOS switches (gate rl_b0, m = 1) from up0_p and dn0_p to in_p
xrup0_0_p vdd up0_p vss sky130_fd_pr__res_xhigh_po_0p35 l={rup_l_um}
xmsw_up0_p in_p rl_b0 up0_p vdd sky130_fd_pr__pfet_01v8 w={wp_sw_um} l=0.15
+ ad={wp_sw_um*0.29} as={wp_sw_um*0.29} pd={2*(wp_sw_um+0.29)} ps={2*(wp_sw_um+0.29)}
xmsw_dn0_p dn0_p rl_b0 in_p vdd sky130_fd_pr__pfet_01v8 w={wp_sw_um} l=0.15
+ ad={wp_sw_um*0.29} as={wp_sw_um*0.29} pd={2*(wp_sw_um+0.29)} ps={2*(wp_sw_um+0.29)}
xrdn0_0_p dn0_p vss vss sky130_fd_pr__res_xhigh_po_0p35 l={rdn_l_um}
* --- segment rl1: weight 2: 2 R_up from vdd to up1_p, 2 R_dn from dn1_p to vss, PMOS switches (gate rl_b1, m = 2) from up1_p and dn1_p to in_p
xrup1_0_p vdd up1_p vss sky130_fd_pr__res_xhigh_po_0p35 l={rup_l_um}
xrup1_1_p vdd up1_p vss sky130_fd_pr__res_xhigh_po_0p35 l={rup_l_um}
xmsw_up1_p in_p rl_b1 up1_p vdd sky130_fd_pr__pfet_01v8 w={wp_sw_um} l=0.15 m=2
+ ad={wp_sw_um*0.29} as={wp_sw_um*0.29} pd={2*(wp_sw_um+0.29)} ps={2*(wp_sw_um+0.29)}
xmsw_dn1_p dn1_p rl_b1 in_p vdd sky130_fd_pr__pfet_01v8 w={wp_sw_um} l=0.15 m=2
+ ad={wp_sw_um*0.29} as={wp_sw_um*0.29} pd={2*(wp_sw_um+0.29)} ps={2*(wp_sw_um+0.29)}
xrdn1_0_p dn1_p vss vss sky130_fd_pr__res_xhigh_po_0p35 l={rdn_l_um}
xrdn1_1_p dn1_p vss vss sky130_fd_pr__res_xhigh_po_0p35 l={rdn_l_um}
* --- segment rl2: weight 4: 4 R_up from vdd to up2_p, 4 R_dn from dn2_p to vss, PMOS switches (gate rl_b2, m = 4) from up2_p and dn2_p to in_p
xrup2_0_p vdd up2_p vss sky130_fd_pr__res_xhigh_po_0p35 l={rup_l_um}
xrup2_1_p vdd up2_p vss sky130_fd_pr__res_xhigh_po_0p35 l={rup_l_um}
xrup2_2_p vdd up2_p vss sky130_fd_pr__res_xhigh_po_0p35 l={rup_l_um}
xrup2_3_p vdd up2_p vss sky130_fd_pr__res_xhigh_po_0p35 l={rup_l_um}
xmsw_up2_p in_p rl_b2 up2_p vdd sky130_fd_pr__pfet_01v8 w={wp_sw_um} l=0.15 m=4
+ ad={wp_sw_um*0.29} as={wp_sw_um*0.29} pd={2*(wp_sw_um+0.29)} ps={2*(wp_sw_um+0.29)}
xmsw_dn2_p dn2_p rl_b2 in_p vdd sky130_fd_pr__pfet_01v8 w={wp_sw_um} l=0.15 m=4
+ ad={wp_sw_um*0.29} as={wp_sw_um*0.29} pd={2*(wp_sw_um+0.29)} ps={2*(wp_sw_um+0.29)}
xrdn2_0_p dn2_p vss vss sky130_fd_pr__res_xhigh_po_0p35 l={rdn_l_um}
xrdn2_1_p dn2_p vss vss sky130_fd_pr__res_xhigh_po_0p35 l={rdn_l_um}
xrdn2_2_p dn2_p vss vss sky130_fd_pr__res_xhigh_po_0p35 l={rdn_l_um}
xrdn2_3_p dn2_p vss vss sky130_fd_pr__res_xhigh_po_0p35 l={rdn_l_um}
* ======== side n: in_n
* --- segment rl0: weight 1: 1 R_up from vdd to up0_n, 1 R_dn from dn0_n to vss, PMOS switches (gate rl_b0, m = 1) from up0_n and dn0_n to in_n
xrup0_0_n vdd up0_n vss sky130_fd_pr__res_xhigh_po_0p35 l={rup_l_um}
xmsw_up0_n in_n rl_b0 up0_n vdd sky130_fd_pr__pfet_01v8 w={wp_sw_um} l=0.15
+ ad={wp_sw_um*0.29} as={wp_sw_um*0.29} pd={2*(wp_sw_um+0.29)} ps={2*(wp_sw_um+0.29)}
xmsw_dn0_n dn0_n rl_b0 in_n vdd sky130_fd_pr__pfet_01v8 w={wp_sw_um} l=0.15
+ ad={wp_sw_um*0.29} as={wp_sw_um*0.29} pd={2*(wp_sw_um+0.29)} ps={2*(wp_sw_um+0.29)}
xrdn0_0_n dn0_n vss vss sky130_fd_pr__res_xhigh_po_0p35 l={rdn_l_um}
* --- segment rl1: weight 2: 2 R_up from vdd to up1_n, 2 R_dn from dn1_n to vss, PMOS switches (gate rl_b1, m = 2) from up1_n and dn1_n to in_n
xrup1_0_n vdd up1_n vss sky130_fd_pr__res_xhigh_po_0p35 l={rup_l_um}
xrup1_1_n vdd up1_n vss sky130_fd_pr__res_xhigh_po_0p35 l={rup_l_um}
xmsw_up1_n in_n rl_b1 up1_n vdd sky130_fd_pr__pfet_01v8 w={wp_sw_um} l=0.15 m=2
+ ad={wp_sw_um*0.29} as={wp_sw_um*0.29} pd={2*(wp_sw_um+0.29)} ps={2*(wp_sw_um+0.29)}
xmsw_dn1_n dn1_n rl_b1 in_n vdd sky130_fd_pr__pfet_01v8 w={wp_sw_um} l=0.15 m=2
+ ad={wp_sw_um*0.29} as={wp_sw_um*0.29} pd={2*(wp_sw_um+0.29)} ps={2*(wp_sw_um+0.29)}
xrdn1_0_n dn1_n vss vss sky130_fd_pr__res_xhigh_po_0p35 l={rdn_l_um}
xrdn1_1_n dn1_n vss vss sky130_fd_pr__res_xhigh_po_0p35 l={rdn_l_um}
* --- segment rl2: weight 4: 4 R_up from vdd to up2_n, 4 R_dn from dn2_n to vss, PMOS switches (gate rl_b2, m = 4) from up2_n and dn2_n to in_n
xrup2_0_n vdd up2_n vss sky130_fd_pr__res_xhigh_po_0p35 l={rup_l_um}
xrup2_1_n vdd up2_n vss sky130_fd_pr__res_xhigh_po_0p35 l={rup_l_um}
xrup2_2_n vdd up2_n vss sky130_fd_pr__res_xhigh_po_0p35 l={rup_l_um}
xrup2_3_n vdd up2_n vss sky130_fd_pr__res_xhigh_po_0p35 l={rup_l_um}
xmsw_up2_n in_n rl_b2 up2_n vdd sky130_fd_pr__pfet_01v8 w={wp_sw_um} l=0.15 m=4
+ ad={wp_sw_um*0.29} as={wp_sw_um*0.29} pd={2*(wp_sw_um+0.29)} ps={2*(wp_sw_um+0.29)}
xmsw_dn2_n dn2_n rl_b2 in_n vdd sky130_fd_pr__pfet_01v8 w={wp_sw_um} l=0.15 m=4
+ ad={wp_sw_um*0.29} as={wp_sw_um*0.29} pd={2*(wp_sw_um+0.29)} ps={2*(wp_sw_um+0.29)}
xrdn2_0_n dn2_n vss vss sky130_fd_pr__res_xhigh_po_0p35 l={rdn_l_um}
xrdn2_1_n dn2_n vss vss sky130_fd_pr__res_xhigh_po_0p35 l={rdn_l_um}
xrdn2_2_n dn2_n vss vss sky130_fd_pr__res_xhigh_po_0p35 l={rdn_l_um}
xrdn2_3_n dn2_n vss vss sky130_fd_pr__res_xhigh_po_0p35 l={rdn_l_um}
* --- estimated wire loads
cw_in_p in_p vss 5f
cw_in_n in_n vss 5f
.ends rxterm
