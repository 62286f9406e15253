* clkbuf -- draft
.subckt clkbuf in in_b ck ck_b vdd vss
.param wn1_um=2.5 wp1_um=5 wn2_um=6 wp2_um=12 wnx_um=1 wpx_um=2
xmn1 m_b in vss vss sky130_fd_pr__nfet_01v8 w={wn1_um} l=0.15 ad={wn1_um*0.29} as={wn1_um*0.29} pd={2*(wn1_um+0.29)} ps={2*(wn1_um+0.29)}
xmp1 m_b in vdd vdd sky130_fd_pr__pfet_01v8 w={wp1_um} l=0.15 ad={wp1_um*0.29} as={wp1_um*0.29} pd={2*(wp1_um+0.29)} ps={2*(wp1_um+0.29)}
xmn1b m in_b vss vss sky130_fd_pr__nfet_01v8 w={wn1_um} l=0.15 ad={wn1_um*0.29} as={wn1_um*0.29} pd={2*(wn1_um+0.29)} ps={2*(wn1_um+0.29)}
xmp1b m in_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp1_um} l=0.15 ad={wp1_um*0.29} as={wp1_um*0.29} pd={2*(wp1_um+0.29)} ps={2*(wp1_um+0.29)}
xmnx m m_b vss vss sky130_fd_pr__nfet_01v8 w={wnx_um} l=0.15 ad={wnx_um*0.29} as={wnx_um*0.29} pd={2*(wnx_um+0.29)} ps={2*(wnx_um+0.29)}
xmpx m m_b vdd vdd sky130_fd_pr__pfet_01v8 w={wpx_um} l=0.15 ad={wpx_um*0.29} as={wpx_um*0.29} pd={2*(wpx_um+0.29)} ps={2*(wpx_um+0.29)}
xmnxb m_b m vss vss sky130_fd_pr__nfet_01v8 w={wnx_um} l=0.15 ad={wnx_um*0.29} as={wnx_um*0.29} pd={2*(wnx_um+0.29)} ps={2*(wnx_um+0.29)}
xmpxb m_b m vdd vdd sky130_fd_pr__pfet_01v8 w={wpx_um} l=0.15 ad={wpx_um*0.29} as={wpx_um*0.29} pd={2*(wpx_um+0.29)} ps={2*(wpx_um+0.29)}
xmn2 ck m_b vss vss sky130_fd_pr__nfet_01v8 w={wn2_um} l=0.15 ad={wn2_um*0.29} as={wn2_um*0.29} pd={2*(wn2_um+0.29)} ps={2*(wn2_um+0.29)}
xmp2 ck m_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp2_um} l=0.15 ad={wp2_um*0.29} as={wp2_um*0.29} pd={2*(wp2_um+0.29)} ps={2*(wp2_um+0.29)}
xmn2b ck_b m vss vss sky130_fd_pr__nfet_01v8 w={wn2_um} l=0.15 ad={wn2_um*0.29} as={wn2_um*0.29} pd={2*(wn2_um+0.29)} ps={2*(wn2_um+0.29)}
xmp2b ck_b m vdd vdd sky130_fd_pr__pfet_01v8 w={wp2_um} l=0.15 ad={wp2_um*0.29} as={wp2_um*0.29} pd={2*(wp2_um+0.29)} ps={2*(wp2_um+0.29)}
cw_m m vss 2f
cw_m_b m_b vss 2f
cw_ck ck vss 20f
cw_ck_b ck_b vss 20f
.ends clkbuf
