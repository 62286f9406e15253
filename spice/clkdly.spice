* clkdly -- the clock lane's shared delay trim: clkrx out/out_b -> 31-step delay (thermometer unit lines
*   ct1..ct31) -> the clock spine out/out_b that the 16 bits' clkbufs take
*
* HEADER TO BE WRITTEN (integration copy of the line of the helper branch clkdly, code logic removed)
.subckt clkdly in in_b ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15 ct16 ct17 ct18 ct19 ct20 ct21 ct22 ct23 ct24 ct25 ct26 ct27 ct28 ct29 ct30 ct31 out out_b vdd vss
* line: stage inverters, trim units (nfet switch, nfet gate capacitor), wire a node
.param wnd_um=1 wpd_um=2 wsw_um=0.42 wu_um=0.87 cw_node_ff=1
* the units' gate lengths by round: round r holds steps 4r+1 .. 4r+4 (one a stage pair)
.param lu1_um=1.6 lu2_um=1.45 lu3_um=1.2 lu4_um=1.1 lu5_um=1.1 lu6_um=1.1 lu7_um=1.05 lu8_um=1.0
* the units' gate lengths by node: odd nodes fo x, even nodes fe x, the last pair's nodes (a7, b7; a8, b8) f7 x and f8 x
.param fo=1.03 fe=0.97 f7=0.67 f8=1.03
* buffer to the spine: pre-driver, cross pair, output stage
.param wn1_um=2.5 wp1_um=4.5 wnx_um=1.4 wpx_um=2.8 wn2_um=8 wp2_um=16
*
* ---- the two lines: in -> a1 .. a8, in_b -> b1 .. b8; step k's units on both nodes of stage pair
*      (k-1) mod 4 of each line, gate length of its round
xmda1_n a1 in vss vss sky130_fd_pr__nfet_01v8 w={wnd_um} l={0.15} ad={wnd_um*0.29} as={wnd_um*0.29} pd={2*(wnd_um+0.29)} ps={2*(wnd_um+0.29)}
xmda1_p a1 in vdd vdd sky130_fd_pr__pfet_01v8 w={wpd_um} l={0.15} ad={wpd_um*0.29} as={wpd_um*0.29} pd={2*(wpd_um+0.29)} ps={2*(wpd_um+0.29)}
cw_a1 a1 vss {cw_node_ff*1f}
xmda2_n a2 a1 vss vss sky130_fd_pr__nfet_01v8 w={wnd_um} l={0.15} ad={wnd_um*0.29} as={wnd_um*0.29} pd={2*(wnd_um+0.29)} ps={2*(wnd_um+0.29)}
xmda2_p a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w={wpd_um} l={0.15} ad={wpd_um*0.29} as={wpd_um*0.29} pd={2*(wpd_um+0.29)} ps={2*(wpd_um+0.29)}
cw_a2 a2 vss {cw_node_ff*1f}
xmda3_n a3 a2 vss vss sky130_fd_pr__nfet_01v8 w={wnd_um} l={0.15} ad={wnd_um*0.29} as={wnd_um*0.29} pd={2*(wnd_um+0.29)} ps={2*(wnd_um+0.29)}
xmda3_p a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w={wpd_um} l={0.15} ad={wpd_um*0.29} as={wpd_um*0.29} pd={2*(wpd_um+0.29)} ps={2*(wpd_um+0.29)}
cw_a3 a3 vss {cw_node_ff*1f}
xmda4_n a4 a3 vss vss sky130_fd_pr__nfet_01v8 w={wnd_um} l={0.15} ad={wnd_um*0.29} as={wnd_um*0.29} pd={2*(wnd_um+0.29)} ps={2*(wnd_um+0.29)}
xmda4_p a4 a3 vdd vdd sky130_fd_pr__pfet_01v8 w={wpd_um} l={0.15} ad={wpd_um*0.29} as={wpd_um*0.29} pd={2*(wpd_um+0.29)} ps={2*(wpd_um+0.29)}
cw_a4 a4 vss {cw_node_ff*1f}
xmda5_n a5 a4 vss vss sky130_fd_pr__nfet_01v8 w={wnd_um} l={0.15} ad={wnd_um*0.29} as={wnd_um*0.29} pd={2*(wnd_um+0.29)} ps={2*(wnd_um+0.29)}
xmda5_p a5 a4 vdd vdd sky130_fd_pr__pfet_01v8 w={wpd_um} l={0.15} ad={wpd_um*0.29} as={wpd_um*0.29} pd={2*(wpd_um+0.29)} ps={2*(wpd_um+0.29)}
cw_a5 a5 vss {cw_node_ff*1f}
xmda6_n a6 a5 vss vss sky130_fd_pr__nfet_01v8 w={wnd_um} l={0.15} ad={wnd_um*0.29} as={wnd_um*0.29} pd={2*(wnd_um+0.29)} ps={2*(wnd_um+0.29)}
xmda6_p a6 a5 vdd vdd sky130_fd_pr__pfet_01v8 w={wpd_um} l={0.15} ad={wpd_um*0.29} as={wpd_um*0.29} pd={2*(wpd_um+0.29)} ps={2*(wpd_um+0.29)}
cw_a6 a6 vss {cw_node_ff*1f}
xmda7_n a7 a6 vss vss sky130_fd_pr__nfet_01v8 w={wnd_um} l={0.15} ad={wnd_um*0.29} as={wnd_um*0.29} pd={2*(wnd_um+0.29)} ps={2*(wnd_um+0.29)}
xmda7_p a7 a6 vdd vdd sky130_fd_pr__pfet_01v8 w={wpd_um} l={0.15} ad={wpd_um*0.29} as={wpd_um*0.29} pd={2*(wpd_um+0.29)} ps={2*(wpd_um+0.29)}
cw_a7 a7 vss {cw_node_ff*1f}
xmda8_n a8 a7 vss vss sky130_fd_pr__nfet_01v8 w={wnd_um} l={0.15} ad={wnd_um*0.29} as={wnd_um*0.29} pd={2*(wnd_um+0.29)} ps={2*(wnd_um+0.29)}
xmda8_p a8 a7 vdd vdd sky130_fd_pr__pfet_01v8 w={wpd_um} l={0.15} ad={wpd_um*0.29} as={wpd_um*0.29} pd={2*(wpd_um+0.29)} ps={2*(wpd_um+0.29)}
cw_a8 a8 vss {cw_node_ff*1f}
xmsw1_a1 a1 ct1 u1_a1 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu1_a1 vss u1_a1 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu1_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw1_a2 a2 ct1 u1_a2 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu1_a2 vss u1_a2 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu1_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw2_a3 a3 ct2 u2_a3 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu2_a3 vss u2_a3 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu1_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw2_a4 a4 ct2 u2_a4 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu2_a4 vss u2_a4 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu1_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw3_a5 a5 ct3 u3_a5 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu3_a5 vss u3_a5 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu1_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw3_a6 a6 ct3 u3_a6 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu3_a6 vss u3_a6 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu1_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw4_a7 a7 ct4 u4_a7 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu4_a7 vss u4_a7 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu1_um*f7} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw4_a8 a8 ct4 u4_a8 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu4_a8 vss u4_a8 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu1_um*f8} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw5_a1 a1 ct5 u5_a1 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu5_a1 vss u5_a1 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu2_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw5_a2 a2 ct5 u5_a2 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu5_a2 vss u5_a2 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu2_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw6_a3 a3 ct6 u6_a3 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu6_a3 vss u6_a3 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu2_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw6_a4 a4 ct6 u6_a4 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu6_a4 vss u6_a4 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu2_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw7_a5 a5 ct7 u7_a5 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu7_a5 vss u7_a5 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu2_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw7_a6 a6 ct7 u7_a6 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu7_a6 vss u7_a6 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu2_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw8_a7 a7 ct8 u8_a7 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu8_a7 vss u8_a7 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu2_um*f7} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw8_a8 a8 ct8 u8_a8 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu8_a8 vss u8_a8 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu2_um*f8} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw9_a1 a1 ct9 u9_a1 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu9_a1 vss u9_a1 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu3_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw9_a2 a2 ct9 u9_a2 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu9_a2 vss u9_a2 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu3_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw10_a3 a3 ct10 u10_a3 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu10_a3 vss u10_a3 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu3_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw10_a4 a4 ct10 u10_a4 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu10_a4 vss u10_a4 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu3_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw11_a5 a5 ct11 u11_a5 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu11_a5 vss u11_a5 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu3_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw11_a6 a6 ct11 u11_a6 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu11_a6 vss u11_a6 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu3_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw12_a7 a7 ct12 u12_a7 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu12_a7 vss u12_a7 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu3_um*f7} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw12_a8 a8 ct12 u12_a8 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu12_a8 vss u12_a8 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu3_um*f8} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw13_a1 a1 ct13 u13_a1 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu13_a1 vss u13_a1 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu4_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw13_a2 a2 ct13 u13_a2 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu13_a2 vss u13_a2 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu4_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw14_a3 a3 ct14 u14_a3 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu14_a3 vss u14_a3 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu4_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw14_a4 a4 ct14 u14_a4 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu14_a4 vss u14_a4 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu4_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw15_a5 a5 ct15 u15_a5 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu15_a5 vss u15_a5 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu4_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw15_a6 a6 ct15 u15_a6 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu15_a6 vss u15_a6 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu4_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw16_a7 a7 ct16 u16_a7 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu16_a7 vss u16_a7 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu4_um*f7} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw16_a8 a8 ct16 u16_a8 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu16_a8 vss u16_a8 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu4_um*f8} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw17_a1 a1 ct17 u17_a1 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu17_a1 vss u17_a1 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu5_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw17_a2 a2 ct17 u17_a2 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu17_a2 vss u17_a2 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu5_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw18_a3 a3 ct18 u18_a3 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu18_a3 vss u18_a3 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu5_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw18_a4 a4 ct18 u18_a4 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu18_a4 vss u18_a4 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu5_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw19_a5 a5 ct19 u19_a5 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu19_a5 vss u19_a5 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu5_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw19_a6 a6 ct19 u19_a6 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu19_a6 vss u19_a6 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu5_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw20_a7 a7 ct20 u20_a7 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu20_a7 vss u20_a7 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu5_um*f7} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw20_a8 a8 ct20 u20_a8 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu20_a8 vss u20_a8 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu5_um*f8} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw21_a1 a1 ct21 u21_a1 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu21_a1 vss u21_a1 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu6_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw21_a2 a2 ct21 u21_a2 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu21_a2 vss u21_a2 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu6_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw22_a3 a3 ct22 u22_a3 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu22_a3 vss u22_a3 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu6_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw22_a4 a4 ct22 u22_a4 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu22_a4 vss u22_a4 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu6_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw23_a5 a5 ct23 u23_a5 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu23_a5 vss u23_a5 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu6_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw23_a6 a6 ct23 u23_a6 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu23_a6 vss u23_a6 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu6_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw24_a7 a7 ct24 u24_a7 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu24_a7 vss u24_a7 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu6_um*f7} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw24_a8 a8 ct24 u24_a8 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu24_a8 vss u24_a8 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu6_um*f8} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw25_a1 a1 ct25 u25_a1 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu25_a1 vss u25_a1 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu7_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw25_a2 a2 ct25 u25_a2 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu25_a2 vss u25_a2 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu7_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw26_a3 a3 ct26 u26_a3 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu26_a3 vss u26_a3 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu7_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw26_a4 a4 ct26 u26_a4 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu26_a4 vss u26_a4 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu7_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw27_a5 a5 ct27 u27_a5 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu27_a5 vss u27_a5 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu7_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw27_a6 a6 ct27 u27_a6 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu27_a6 vss u27_a6 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu7_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw28_a7 a7 ct28 u28_a7 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu28_a7 vss u28_a7 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu7_um*f7} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw28_a8 a8 ct28 u28_a8 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu28_a8 vss u28_a8 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu7_um*f8} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw29_a1 a1 ct29 u29_a1 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu29_a1 vss u29_a1 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu8_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw29_a2 a2 ct29 u29_a2 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu29_a2 vss u29_a2 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu8_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw30_a3 a3 ct30 u30_a3 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu30_a3 vss u30_a3 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu8_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw30_a4 a4 ct30 u30_a4 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu30_a4 vss u30_a4 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu8_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw31_a5 a5 ct31 u31_a5 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu31_a5 vss u31_a5 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu8_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw31_a6 a6 ct31 u31_a6 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu31_a6 vss u31_a6 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu8_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmdb1_n b1 in_b vss vss sky130_fd_pr__nfet_01v8 w={wnd_um} l={0.15} ad={wnd_um*0.29} as={wnd_um*0.29} pd={2*(wnd_um+0.29)} ps={2*(wnd_um+0.29)}
xmdb1_p b1 in_b vdd vdd sky130_fd_pr__pfet_01v8 w={wpd_um} l={0.15} ad={wpd_um*0.29} as={wpd_um*0.29} pd={2*(wpd_um+0.29)} ps={2*(wpd_um+0.29)}
cw_b1 b1 vss {cw_node_ff*1f}
xmdb2_n b2 b1 vss vss sky130_fd_pr__nfet_01v8 w={wnd_um} l={0.15} ad={wnd_um*0.29} as={wnd_um*0.29} pd={2*(wnd_um+0.29)} ps={2*(wnd_um+0.29)}
xmdb2_p b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w={wpd_um} l={0.15} ad={wpd_um*0.29} as={wpd_um*0.29} pd={2*(wpd_um+0.29)} ps={2*(wpd_um+0.29)}
cw_b2 b2 vss {cw_node_ff*1f}
xmdb3_n b3 b2 vss vss sky130_fd_pr__nfet_01v8 w={wnd_um} l={0.15} ad={wnd_um*0.29} as={wnd_um*0.29} pd={2*(wnd_um+0.29)} ps={2*(wnd_um+0.29)}
xmdb3_p b3 b2 vdd vdd sky130_fd_pr__pfet_01v8 w={wpd_um} l={0.15} ad={wpd_um*0.29} as={wpd_um*0.29} pd={2*(wpd_um+0.29)} ps={2*(wpd_um+0.29)}
cw_b3 b3 vss {cw_node_ff*1f}
xmdb4_n b4 b3 vss vss sky130_fd_pr__nfet_01v8 w={wnd_um} l={0.15} ad={wnd_um*0.29} as={wnd_um*0.29} pd={2*(wnd_um+0.29)} ps={2*(wnd_um+0.29)}
xmdb4_p b4 b3 vdd vdd sky130_fd_pr__pfet_01v8 w={wpd_um} l={0.15} ad={wpd_um*0.29} as={wpd_um*0.29} pd={2*(wpd_um+0.29)} ps={2*(wpd_um+0.29)}
cw_b4 b4 vss {cw_node_ff*1f}
xmdb5_n b5 b4 vss vss sky130_fd_pr__nfet_01v8 w={wnd_um} l={0.15} ad={wnd_um*0.29} as={wnd_um*0.29} pd={2*(wnd_um+0.29)} ps={2*(wnd_um+0.29)}
xmdb5_p b5 b4 vdd vdd sky130_fd_pr__pfet_01v8 w={wpd_um} l={0.15} ad={wpd_um*0.29} as={wpd_um*0.29} pd={2*(wpd_um+0.29)} ps={2*(wpd_um+0.29)}
cw_b5 b5 vss {cw_node_ff*1f}
xmdb6_n b6 b5 vss vss sky130_fd_pr__nfet_01v8 w={wnd_um} l={0.15} ad={wnd_um*0.29} as={wnd_um*0.29} pd={2*(wnd_um+0.29)} ps={2*(wnd_um+0.29)}
xmdb6_p b6 b5 vdd vdd sky130_fd_pr__pfet_01v8 w={wpd_um} l={0.15} ad={wpd_um*0.29} as={wpd_um*0.29} pd={2*(wpd_um+0.29)} ps={2*(wpd_um+0.29)}
cw_b6 b6 vss {cw_node_ff*1f}
xmdb7_n b7 b6 vss vss sky130_fd_pr__nfet_01v8 w={wnd_um} l={0.15} ad={wnd_um*0.29} as={wnd_um*0.29} pd={2*(wnd_um+0.29)} ps={2*(wnd_um+0.29)}
xmdb7_p b7 b6 vdd vdd sky130_fd_pr__pfet_01v8 w={wpd_um} l={0.15} ad={wpd_um*0.29} as={wpd_um*0.29} pd={2*(wpd_um+0.29)} ps={2*(wpd_um+0.29)}
cw_b7 b7 vss {cw_node_ff*1f}
xmdb8_n b8 b7 vss vss sky130_fd_pr__nfet_01v8 w={wnd_um} l={0.15} ad={wnd_um*0.29} as={wnd_um*0.29} pd={2*(wnd_um+0.29)} ps={2*(wnd_um+0.29)}
xmdb8_p b8 b7 vdd vdd sky130_fd_pr__pfet_01v8 w={wpd_um} l={0.15} ad={wpd_um*0.29} as={wpd_um*0.29} pd={2*(wpd_um+0.29)} ps={2*(wpd_um+0.29)}
cw_b8 b8 vss {cw_node_ff*1f}
xmsw1_b1 b1 ct1 u1_b1 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu1_b1 vss u1_b1 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu1_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw1_b2 b2 ct1 u1_b2 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu1_b2 vss u1_b2 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu1_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw2_b3 b3 ct2 u2_b3 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu2_b3 vss u2_b3 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu1_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw2_b4 b4 ct2 u2_b4 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu2_b4 vss u2_b4 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu1_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw3_b5 b5 ct3 u3_b5 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu3_b5 vss u3_b5 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu1_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw3_b6 b6 ct3 u3_b6 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu3_b6 vss u3_b6 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu1_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw4_b7 b7 ct4 u4_b7 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu4_b7 vss u4_b7 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu1_um*f7} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw4_b8 b8 ct4 u4_b8 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu4_b8 vss u4_b8 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu1_um*f8} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw5_b1 b1 ct5 u5_b1 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu5_b1 vss u5_b1 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu2_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw5_b2 b2 ct5 u5_b2 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu5_b2 vss u5_b2 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu2_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw6_b3 b3 ct6 u6_b3 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu6_b3 vss u6_b3 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu2_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw6_b4 b4 ct6 u6_b4 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu6_b4 vss u6_b4 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu2_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw7_b5 b5 ct7 u7_b5 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu7_b5 vss u7_b5 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu2_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw7_b6 b6 ct7 u7_b6 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu7_b6 vss u7_b6 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu2_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw8_b7 b7 ct8 u8_b7 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu8_b7 vss u8_b7 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu2_um*f7} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw8_b8 b8 ct8 u8_b8 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu8_b8 vss u8_b8 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu2_um*f8} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw9_b1 b1 ct9 u9_b1 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu9_b1 vss u9_b1 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu3_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw9_b2 b2 ct9 u9_b2 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu9_b2 vss u9_b2 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu3_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw10_b3 b3 ct10 u10_b3 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu10_b3 vss u10_b3 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu3_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw10_b4 b4 ct10 u10_b4 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu10_b4 vss u10_b4 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu3_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw11_b5 b5 ct11 u11_b5 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu11_b5 vss u11_b5 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu3_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw11_b6 b6 ct11 u11_b6 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu11_b6 vss u11_b6 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu3_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw12_b7 b7 ct12 u12_b7 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu12_b7 vss u12_b7 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu3_um*f7} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw12_b8 b8 ct12 u12_b8 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu12_b8 vss u12_b8 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu3_um*f8} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw13_b1 b1 ct13 u13_b1 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu13_b1 vss u13_b1 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu4_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw13_b2 b2 ct13 u13_b2 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu13_b2 vss u13_b2 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu4_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw14_b3 b3 ct14 u14_b3 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu14_b3 vss u14_b3 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu4_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw14_b4 b4 ct14 u14_b4 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu14_b4 vss u14_b4 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu4_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw15_b5 b5 ct15 u15_b5 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu15_b5 vss u15_b5 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu4_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw15_b6 b6 ct15 u15_b6 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu15_b6 vss u15_b6 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu4_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw16_b7 b7 ct16 u16_b7 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu16_b7 vss u16_b7 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu4_um*f7} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw16_b8 b8 ct16 u16_b8 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu16_b8 vss u16_b8 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu4_um*f8} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw17_b1 b1 ct17 u17_b1 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu17_b1 vss u17_b1 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu5_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw17_b2 b2 ct17 u17_b2 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu17_b2 vss u17_b2 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu5_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw18_b3 b3 ct18 u18_b3 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu18_b3 vss u18_b3 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu5_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw18_b4 b4 ct18 u18_b4 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu18_b4 vss u18_b4 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu5_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw19_b5 b5 ct19 u19_b5 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu19_b5 vss u19_b5 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu5_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw19_b6 b6 ct19 u19_b6 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu19_b6 vss u19_b6 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu5_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw20_b7 b7 ct20 u20_b7 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu20_b7 vss u20_b7 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu5_um*f7} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw20_b8 b8 ct20 u20_b8 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu20_b8 vss u20_b8 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu5_um*f8} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw21_b1 b1 ct21 u21_b1 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu21_b1 vss u21_b1 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu6_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw21_b2 b2 ct21 u21_b2 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu21_b2 vss u21_b2 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu6_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw22_b3 b3 ct22 u22_b3 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu22_b3 vss u22_b3 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu6_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw22_b4 b4 ct22 u22_b4 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu22_b4 vss u22_b4 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu6_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw23_b5 b5 ct23 u23_b5 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu23_b5 vss u23_b5 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu6_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw23_b6 b6 ct23 u23_b6 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu23_b6 vss u23_b6 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu6_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw24_b7 b7 ct24 u24_b7 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu24_b7 vss u24_b7 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu6_um*f7} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw24_b8 b8 ct24 u24_b8 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu24_b8 vss u24_b8 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu6_um*f8} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw25_b1 b1 ct25 u25_b1 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu25_b1 vss u25_b1 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu7_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw25_b2 b2 ct25 u25_b2 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu25_b2 vss u25_b2 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu7_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw26_b3 b3 ct26 u26_b3 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu26_b3 vss u26_b3 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu7_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw26_b4 b4 ct26 u26_b4 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu26_b4 vss u26_b4 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu7_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw27_b5 b5 ct27 u27_b5 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu27_b5 vss u27_b5 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu7_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw27_b6 b6 ct27 u27_b6 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu27_b6 vss u27_b6 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu7_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw28_b7 b7 ct28 u28_b7 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu28_b7 vss u28_b7 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu7_um*f7} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw28_b8 b8 ct28 u28_b8 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu28_b8 vss u28_b8 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu7_um*f8} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw29_b1 b1 ct29 u29_b1 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu29_b1 vss u29_b1 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu8_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw29_b2 b2 ct29 u29_b2 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu29_b2 vss u29_b2 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu8_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw30_b3 b3 ct30 u30_b3 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu30_b3 vss u30_b3 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu8_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw30_b4 b4 ct30 u30_b4 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu30_b4 vss u30_b4 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu8_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw31_b5 b5 ct31 u31_b5 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu31_b5 vss u31_b5 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu8_um*fo} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw31_b6 b6 ct31 u31_b6 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l={0.15} ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)}
xmcu31_b6 vss u31_b6 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu8_um*fe} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
* ---- buffer: a8 -> m_b, b8 -> m (pre-drivers), cross pair m <-> m_b, m_b -> out, m -> out_b
xmpa_n m_b a8 vss vss sky130_fd_pr__nfet_01v8 w={wn1_um} l={0.15} ad={wn1_um*0.29} as={wn1_um*0.29} pd={2*(wn1_um+0.29)} ps={2*(wn1_um+0.29)}
xmpa_p m_b a8 vdd vdd sky130_fd_pr__pfet_01v8 w={wp1_um} l={0.15} ad={wp1_um*0.29} as={wp1_um*0.29} pd={2*(wp1_um+0.29)} ps={2*(wp1_um+0.29)}
xmpb_n m b8 vss vss sky130_fd_pr__nfet_01v8 w={wn1_um} l={0.15} ad={wn1_um*0.29} as={wn1_um*0.29} pd={2*(wn1_um+0.29)} ps={2*(wn1_um+0.29)}
xmpb_p m b8 vdd vdd sky130_fd_pr__pfet_01v8 w={wp1_um} l={0.15} ad={wp1_um*0.29} as={wp1_um*0.29} pd={2*(wp1_um+0.29)} ps={2*(wp1_um+0.29)}
xmxa_n m_b m vss vss sky130_fd_pr__nfet_01v8 w={wnx_um} l={0.15} ad={wnx_um*0.29} as={wnx_um*0.29} pd={2*(wnx_um+0.29)} ps={2*(wnx_um+0.29)}
xmxa_p m_b m vdd vdd sky130_fd_pr__pfet_01v8 w={wpx_um} l={0.15} ad={wpx_um*0.29} as={wpx_um*0.29} pd={2*(wpx_um+0.29)} ps={2*(wpx_um+0.29)}
xmxb_n m m_b vss vss sky130_fd_pr__nfet_01v8 w={wnx_um} l={0.15} ad={wnx_um*0.29} as={wnx_um*0.29} pd={2*(wnx_um+0.29)} ps={2*(wnx_um+0.29)}
xmxb_p m m_b vdd vdd sky130_fd_pr__pfet_01v8 w={wpx_um} l={0.15} ad={wpx_um*0.29} as={wpx_um*0.29} pd={2*(wpx_um+0.29)} ps={2*(wpx_um+0.29)}
xmoa_n out m_b vss vss sky130_fd_pr__nfet_01v8 w={wn2_um} l={0.15} ad={wn2_um*0.29} as={wn2_um*0.29} pd={2*(wn2_um+0.29)} ps={2*(wn2_um+0.29)}
xmoa_p out m_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp2_um} l={0.15} ad={wp2_um*0.29} as={wp2_um*0.29} pd={2*(wp2_um+0.29)} ps={2*(wp2_um+0.29)}
xmob_n out_b m vss vss sky130_fd_pr__nfet_01v8 w={wn2_um} l={0.15} ad={wn2_um*0.29} as={wn2_um*0.29} pd={2*(wn2_um+0.29)} ps={2*(wn2_um+0.29)}
xmob_p out_b m vdd vdd sky130_fd_pr__pfet_01v8 w={wp2_um} l={0.15} ad={wp2_um*0.29} as={wp2_um*0.29} pd={2*(wp2_um+0.29)} ps={2*(wp2_um+0.29)}
* wire estimates: 2 fF on m and m_b, 5 fF on out and out_b inside the block (the spine is outside)
cw_m m vss 2f
cw_m_b m_b vss 2f
cw_out out vss 5f
cw_out_b out_b vss 5f
* the spine's estimated load on each of out and out_b: 60 fF of wire (16 lanes at a pitch of about 20 um,
* the clock lane in the middle) and the other 15 bits' clkbuf inputs, 15 x 2.0 fF (one inverter 0.42/0.84 um
* each); the lane's own bit's clkbuf is outside, in spice/clk_rx.spice
cw_spine out vss 90f
cw_spine_b out_b vss 90f
.ends clkdly
