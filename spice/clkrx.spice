* clkrx -- forwarded-clock receiver (draft)
.subckt clkrx in_p in_n out out_b vdd vss
.param wc_um=6 lr_um=27
.param wn1_um=2.2 wp1_um=7 wn2_um=1.5 wp2_um=3 wnx_um=0.42 wpx_um=0.84
* coupling caps
xcc_p in_p g_p sky130_fd_pr__cap_mim_m3_1 w={wc_um} l={wc_um}
xcc_n in_n g_n sky130_fd_pr__cap_mim_m3_1 w={wc_um} l={wc_um}
* self-bias resistors
xrf_p g_p a_p vss sky130_fd_pr__res_xhigh_po_0p35 l={lr_um}
xrf_n g_n a_n vss sky130_fd_pr__res_xhigh_po_0p35 l={lr_um}
* stage 1
xmn1_p a_p g_p vss vss sky130_fd_pr__nfet_01v8 w={wn1_um} l=0.15 ad={wn1_um*0.29} as={wn1_um*0.29} pd={2*(wn1_um+0.29)} ps={2*(wn1_um+0.29)}
xmp1_p a_p g_p vdd vdd sky130_fd_pr__pfet_01v8 w={wp1_um} l=0.15 ad={wp1_um*0.29} as={wp1_um*0.29} pd={2*(wp1_um+0.29)} ps={2*(wp1_um+0.29)}
xmn1_n a_n g_n vss vss sky130_fd_pr__nfet_01v8 w={wn1_um} l=0.15 ad={wn1_um*0.29} as={wn1_um*0.29} pd={2*(wn1_um+0.29)} ps={2*(wn1_um+0.29)}
xmp1_n a_n g_n vdd vdd sky130_fd_pr__pfet_01v8 w={wp1_um} l=0.15 ad={wp1_um*0.29} as={wp1_um*0.29} pd={2*(wp1_um+0.29)} ps={2*(wp1_um+0.29)}
* stage 2
xmn2_p out a_p vss vss sky130_fd_pr__nfet_01v8 w={wn2_um} l=0.15 ad={wn2_um*0.29} as={wn2_um*0.29} pd={2*(wn2_um+0.29)} ps={2*(wn2_um+0.29)}
xmp2_p out a_p vdd vdd sky130_fd_pr__pfet_01v8 w={wp2_um} l=0.15 ad={wp2_um*0.29} as={wp2_um*0.29} pd={2*(wp2_um+0.29)} ps={2*(wp2_um+0.29)}
xmn2_n out_b a_n vss vss sky130_fd_pr__nfet_01v8 w={wn2_um} l=0.15 ad={wn2_um*0.29} as={wn2_um*0.29} pd={2*(wn2_um+0.29)} ps={2*(wn2_um+0.29)}
xmp2_n out_b a_n vdd vdd sky130_fd_pr__pfet_01v8 w={wp2_um} l=0.15 ad={wp2_um*0.29} as={wp2_um*0.29} pd={2*(wp2_um+0.29)} ps={2*(wp2_um+0.29)}
* weak cross-coupled pair on stage-2 outputs
xmnx_p out out_b vss vss sky130_fd_pr__nfet_01v8 w={wnx_um} l=0.15 ad={wnx_um*0.29} as={wnx_um*0.29} pd={2*(wnx_um+0.29)} ps={2*(wnx_um+0.29)}
xmpx_p out out_b vdd vdd sky130_fd_pr__pfet_01v8 w={wpx_um} l=0.15 ad={wpx_um*0.29} as={wpx_um*0.29} pd={2*(wpx_um+0.29)} ps={2*(wpx_um+0.29)}
xmnx_n out_b out vss vss sky130_fd_pr__nfet_01v8 w={wnx_um} l=0.15 ad={wnx_um*0.29} as={wnx_um*0.29} pd={2*(wnx_um+0.29)} ps={2*(wnx_um+0.29)}
xmpx_n out_b out vdd vdd sky130_fd_pr__pfet_01v8 w={wpx_um} l=0.15 ad={wpx_um*0.29} as={wpx_um*0.29} pd={2*(wpx_um+0.29)} ps={2*(wpx_um+0.29)}
cw_in_p in_p vss 1f
cw_in_n in_n vss 1f
cw_g_p g_p vss 2f
cw_g_n g_n vss 2f
cw_out out vss 10f
cw_out_b out_b vss 10f
.ends clkrx
