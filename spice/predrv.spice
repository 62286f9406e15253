* predrv -- skew-matched predriver: one complementary CMOS pair in, one complementary pair out
*   for the capacitive pre-emphasis driver (capdrv in_p/in_n).
* Topology: two matched two-inverter chains (in -> mid_p -> out_p, in_b -> mid_n -> out_n), so
*   out_p follows in and out_n follows in_b. Weak cross-coupled inverter pairs between mid_p and
*   mid_n and between out_p and out_n pull each pair towards complementary levels, so that a skew
*   between in and in_b is largely taken out and out_p/out_n cross together.
* Ports: in, in_b (CMOS 0..vdd, 2 Gb/s NRZ from the 4:1 serialiser, or the bench quadrature 1 GHz
*   clock for the forwarded-clock lane); out_p, out_n (CMOS 0..vdd, to capdrv in_p/in_n); vdd, vss.
* Sizing (typical, measured here: nfet 0.88 kOhm*um and pfet 3.8 kOhm*um in triode, saturation
*   currents 426 and 143 uA/um, gate capacitance 1.3 fF per um of gate width):
*   - Wp = 3 Wn in every inverter: 3 x 143 uA/um ~ 426 uA/um, equal rise and fall currents, so the
*     crossing stays near vdd/2 and rise and fall delays match (measured within 0.5 ps).
*   - stage 1: Wn = 1.8 um, Wp = 5.4 um: 7.2 um of gate x 1.3 fF/um = 9.4 fF, the 8-10 fF per input
*     that the 4:1 serialiser is sized for (measured 8.8 fF: charge through the source over an edge).
*   - stage 2: Wn = 3.6 um, Wp = 10.8 um: drives capdrv's data inputs, 15 NAND units x 1.4 fF = 21
*     fF + the other side's Gm NOR2 gates 6.3 fF + the output pair's gates 4.7 fF + ~8 fF of drains
*     + 5 fF of wire ~ 45 fF; Ron_n = 0.88k/3.6 = 0.24 kOhm -> 0.69 x 0.24k x 45 fF = 8 ps; it is
*     a fan-out of 14.4/7.2 = 2 from stage 1.
*   - middle pair: Wn = 0.6 um, Wp = 1.8 um, 1/3 of stage 1; output pair: Wn = 0.9 um, Wp = 2.7 um,
*     1/4 of stage 2. Each pulls a lagging node along but loses to its own stage at DC (current
*     ratio 3-4), so it can't latch against the data.
*   - The pairs hold each node until the other side crosses: most of the measured 87 ps delay
*     (2 x ~43 ps); the delay is the same on the forwarded clock's copy, so it cancels at the slicer.
* Estimated wire loads: 3 fF on each middle node (short local wiring), 5 fF on each output (route
*   to capdrv's segment gates), as cw_<net> to vss.
* Measured (benches/driver_predrv_tb.sp, loaded by capdrv on the long-route codes):
*   in -> out_p delay 87 ps typical (rise 87.3, fall 87.8), 110 ps slow, 70 ps fast;
*   out_p/out_n crossing skew 0.5 ps typical (0.1 ps slow and fast); with in_b 20 ps late:
*   7.9 ps typical, 8.0 slow, 7.3 fast; input capacitance 8.8 fF at every corner.
* Energy: ~293 fJ per transition for the pair at typical on the long-route load (capdrv_tb).
* Known limits: no enable (the driver's idle state is made in capdrv); an input skew is reduced
*   to ~40%, not removed.
.subckt predrv in in_b out_p out_n vdd vss
.param wn1_um=1.8 wp1_um=5.4 wn2_um=3.6 wp2_um=10.8 wnx_um=0.6 wpx_um=1.8 wno_um=0.9 wpo_um=2.7
* --- stage 1: in -> mid_p, in_b -> mid_n
xmn1_p mid_p in vss vss sky130_fd_pr__nfet_01v8 w={wn1_um} l=0.15
+ ad={wn1_um*0.29} as={wn1_um*0.29} pd={2*(wn1_um+0.29)} ps={2*(wn1_um+0.29)}
xmp1_p mid_p in vdd vdd sky130_fd_pr__pfet_01v8 w={wp1_um} l=0.15
+ ad={wp1_um*0.29} as={wp1_um*0.29} pd={2*(wp1_um+0.29)} ps={2*(wp1_um+0.29)}
xmn1_n mid_n in_b vss vss sky130_fd_pr__nfet_01v8 w={wn1_um} l=0.15
+ ad={wn1_um*0.29} as={wn1_um*0.29} pd={2*(wn1_um+0.29)} ps={2*(wn1_um+0.29)}
xmp1_n mid_n in_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp1_um} l=0.15
+ ad={wp1_um*0.29} as={wp1_um*0.29} pd={2*(wp1_um+0.29)} ps={2*(wp1_um+0.29)}
* --- weak cross-coupled inverters between the middle nodes (skew correction)
xmnx_p mid_n mid_p vss vss sky130_fd_pr__nfet_01v8 w={wnx_um} l=0.15
+ ad={wnx_um*0.29} as={wnx_um*0.29} pd={2*(wnx_um+0.29)} ps={2*(wnx_um+0.29)}
xmpx_p mid_n mid_p vdd vdd sky130_fd_pr__pfet_01v8 w={wpx_um} l=0.15
+ ad={wpx_um*0.29} as={wpx_um*0.29} pd={2*(wpx_um+0.29)} ps={2*(wpx_um+0.29)}
xmnx_n mid_p mid_n vss vss sky130_fd_pr__nfet_01v8 w={wnx_um} l=0.15
+ ad={wnx_um*0.29} as={wnx_um*0.29} pd={2*(wnx_um+0.29)} ps={2*(wnx_um+0.29)}
xmpx_n mid_p mid_n vdd vdd sky130_fd_pr__pfet_01v8 w={wpx_um} l=0.15
+ ad={wpx_um*0.29} as={wpx_um*0.29} pd={2*(wpx_um+0.29)} ps={2*(wpx_um+0.29)}
* --- stage 2: mid_p -> out_p, mid_n -> out_n
xmn2_p out_p mid_p vss vss sky130_fd_pr__nfet_01v8 w={wn2_um} l=0.15
+ ad={wn2_um*0.29} as={wn2_um*0.29} pd={2*(wn2_um+0.29)} ps={2*(wn2_um+0.29)}
xmp2_p out_p mid_p vdd vdd sky130_fd_pr__pfet_01v8 w={wp2_um} l=0.15
+ ad={wp2_um*0.29} as={wp2_um*0.29} pd={2*(wp2_um+0.29)} ps={2*(wp2_um+0.29)}
xmn2_n out_n mid_n vss vss sky130_fd_pr__nfet_01v8 w={wn2_um} l=0.15
+ ad={wn2_um*0.29} as={wn2_um*0.29} pd={2*(wn2_um+0.29)} ps={2*(wn2_um+0.29)}
xmp2_n out_n mid_n vdd vdd sky130_fd_pr__pfet_01v8 w={wp2_um} l=0.15
+ ad={wp2_um*0.29} as={wp2_um*0.29} pd={2*(wp2_um+0.29)} ps={2*(wp2_um+0.29)}
* --- weak cross-coupled inverters between the outputs (second skew correction)
xmno_p out_n out_p vss vss sky130_fd_pr__nfet_01v8 w={wno_um} l=0.15
+ ad={wno_um*0.29} as={wno_um*0.29} pd={2*(wno_um+0.29)} ps={2*(wno_um+0.29)}
xmpo_p out_n out_p vdd vdd sky130_fd_pr__pfet_01v8 w={wpo_um} l=0.15
+ ad={wpo_um*0.29} as={wpo_um*0.29} pd={2*(wpo_um+0.29)} ps={2*(wpo_um+0.29)}
xmno_n out_p out_n vss vss sky130_fd_pr__nfet_01v8 w={wno_um} l=0.15
+ ad={wno_um*0.29} as={wno_um*0.29} pd={2*(wno_um+0.29)} ps={2*(wno_um+0.29)}
xmpo_n out_p out_n vdd vdd sky130_fd_pr__pfet_01v8 w={wpo_um} l=0.15
+ ad={wpo_um*0.29} as={wpo_um*0.29} pd={2*(wpo_um+0.29)} ps={2*(wpo_um+0.29)}
* --- estimated wire loads
cw_mid_p mid_p vss 3f
cw_mid_n mid_n vss 3f
cw_out_p out_p vss 5f
cw_out_n out_n vss 5f
.ends predrv
