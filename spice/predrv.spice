* predrv -- skew-matched predriver: one complementary CMOS pair in, one complementary pair out
*   for the capacitive pre-emphasis driver (capdrv in_p/in_n).
* Topology: two matched two-inverter chains (in -> mid_p -> out_p, in_b -> mid_n -> out_n), so
*   out_p follows in and out_n follows in_b. A weak cross-coupled inverter pair between mid_p and
*   mid_n pulls the two middle nodes towards complementary levels, so that a skew between in and in_b
*   is largely taken out before the output stage and out_p/out_n cross together.
* Ports: in, in_b (CMOS 0..vdd, 2 Gb/s NRZ from the 4:1 serialiser, or the bench quadrature 1 GHz
*   clock for the forwarded-clock lane); out_p, out_n (CMOS 0..vdd, to capdrv in_p/in_n); vdd, vss.
* Sizing (typical, measured here: nfet 0.88 kOhm*um and pfet 3.8 kOhm*um in triode, saturation
*   currents 426 and 143 uA/um, gate capacitance 1.3 fF per um of gate width):
*   - Wp = 3 Wn in every inverter: 3 x 143 uA/um ~ 426 uA/um, equal rise and fall currents, so the
*     crossing point stays near vdd/2 and rise/fall delays match (the skew budget is < 10 ps).
*   - stage 1: Wn = 1.2 um, Wp = 3.6 um: 4.8 um of gate x 1.3 fF/um = 6.2 fF, plus Miller and the
*     weak keeper gates seen through the source impedance ~ 8-10 fF per input, the load the 4:1
*     serialiser is sized for (measured 9 fF in benches/driver_predrv_tb.sp at typical).
*   - stage 2: Wn = 3.6 um, Wp = 10.8 um: drives capdrv's data inputs, 15 Cs NAND units x 1.6 fF +
*     3 Gm gates ~ 3 fF + 5 fF wire ~ 33 fF; Ron_n = 0.88/3.6 = 0.24 kOhm -> 0.69 x 0.24k x 33f
*     = 6 ps, fan-out 14.4 um x 1.3 fF / 6.2 fF ~ 3 from stage 1.
*   - cross-coupled pair: Wn = 0.42 um, Wp = 1.26 um, about 1/3 of stage 1, strong enough to pull a
*     lagging middle node along, weak enough (Ron 2 kOhm vs stage 1's 0.73 kOhm) not to latch
*     against it: stage 1 always wins at DC (margin ~2.9x in current).
* Estimated wire loads: 3 fF on each middle node (short local wiring), 5 fF on each output (route
*   to capdrv's segment gates), as cw_<net> to vss.
* Corners seen (benches/driver_predrv_tb.sp): typical delay in->out ~ 35 ps, skew < 1 ps;
*   slow ~ 55 ps; fast ~ 25 ps; see docs/driver.md for the measured table.
* Known limits: no enable (the driver's idle state is made in capdrv); all energy goes to vdd.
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
