* clkbuf -- clock buffers from clkrx to the two slicers, one deserialiser each and div4
*
* Topology: two inverters per phase (in -> m_b -> ck, in_b -> m -> ck_b) with a cross-coupled
*   inverter pair between the middle nodes m/m_b, so that ck and ck_b cross together whichever
*   way each path's pull-up/pull-down mix runs. ck drives the even slicer (decides on ck
*   rising), ck_b the odd slicer.
* Ports: in, in_b: CMOS from clkrx out/out_b; ck, ck_b: CMOS 0..vdd, complementary 1 GHz; vdd, vss.
* Loads on each of ck and ck_b (stated): one slicer clk pin 15 fF (the slicer's estimate), one
*   deser1to4 clock pin 2.2 fF and one div4 clock pin about 3 fF (both measured at 1 GHz), and the
*   20 fF wire estimate inside this block: about 40 fF plus the output stage's own 14 fF drain.
* Sizing (typical unless stated):
*   Output stage Wn/Wp = 6/12 um: about 0.4 kOhm pull-down against 54 fF gives a 35 ps ck edge
*     (20..80 %, measured), well inside the slicer's clock-edge needs and a fanout of about 2
*     from its own 27 fF gate.
*   First stage Wn/Wp = 2.5/5 um: drives the 27 fF output gate, the cross pair and 2 fF of wire
*     (fanout about 3 from its own 11 fF gate, which is clkrx's load).
*   Cross pair Wn/Wp = 1/2 um (40 % of the first stage): at 0.42/0.84 um the crossing skew was
*     10.4 ps at 150 mV input swing; at 1/2 um it is 4.7 ps, for about 10 ps more delay.
* Measured (benches/clkpath_tb.sp, fed by clkrx, with the loads above): delay from clkrx's
*   output to ck 101 ps; ck/ck_b crossing skew 1.8 ps at 250 mV, 4.7 ps at 150 mV, 1.6 ps at
*   350 mV; clkbuf energy 0.64 pJ/ns (counts in the lane's energy).
* Corners seen: slow delay 128 ps, skew 4.1..5.7 ps, 0.59 pJ/ns; fast delay 79 ps, skew
*   4.5..9.3 ps (9.3 at 150 mV, the closest to the 10 ps allowed), 0.70 pJ/ns.
* Known limits: at the fast corner and 150 mV the skew margin is under 1 ps. For a 16-bit slice
*   each lane has its own clkbuf; clkrx then drives a clock spine to all of them, which this
*   first lane does not model (clkrx carries 10 fF of wire and one clkbuf).
.subckt clkbuf in in_b dly0 dly1 dly2 dly3 ck ck_b vdd vss
.param wn1_um=2.5 wp1_um=5 wn2_um=6 wp2_um=12 wnx_um=1 wpx_um=2
* first stage: in -> m_b, in_b -> m
xmn1 m_b in vss vss sky130_fd_pr__nfet_01v8 w={wn1_um} l=0.15 ad={wn1_um*0.29} as={wn1_um*0.29} pd={2*(wn1_um+0.29)} ps={2*(wn1_um+0.29)}
xmp1 m_b in vdd vdd sky130_fd_pr__pfet_01v8 w={wp1_um} l=0.15 ad={wp1_um*0.29} as={wp1_um*0.29} pd={2*(wp1_um+0.29)} ps={2*(wp1_um+0.29)}
xmn1b m in_b vss vss sky130_fd_pr__nfet_01v8 w={wn1_um} l=0.15 ad={wn1_um*0.29} as={wn1_um*0.29} pd={2*(wn1_um+0.29)} ps={2*(wn1_um+0.29)}
xmp1b m in_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp1_um} l=0.15 ad={wp1_um*0.29} as={wp1_um*0.29} pd={2*(wp1_um+0.29)} ps={2*(wp1_um+0.29)}
* cross-coupled pair between m and m_b: pulls the two paths' crossings together
xmnx m m_b vss vss sky130_fd_pr__nfet_01v8 w={wnx_um} l=0.15 ad={wnx_um*0.29} as={wnx_um*0.29} pd={2*(wnx_um+0.29)} ps={2*(wnx_um+0.29)}
xmpx m m_b vdd vdd sky130_fd_pr__pfet_01v8 w={wpx_um} l=0.15 ad={wpx_um*0.29} as={wpx_um*0.29} pd={2*(wpx_um+0.29)} ps={2*(wpx_um+0.29)}
xmnxb m_b m vss vss sky130_fd_pr__nfet_01v8 w={wnx_um} l=0.15 ad={wnx_um*0.29} as={wnx_um*0.29} pd={2*(wnx_um+0.29)} ps={2*(wnx_um+0.29)}
xmpxb m_b m vdd vdd sky130_fd_pr__pfet_01v8 w={wpx_um} l=0.15 ad={wpx_um*0.29} as={wpx_um*0.29} pd={2*(wpx_um+0.29)} ps={2*(wpx_um+0.29)}
* output stage: ck follows in, ck_b follows in_b
xmn2 ck m_b vss vss sky130_fd_pr__nfet_01v8 w={wn2_um} l=0.15 ad={wn2_um*0.29} as={wn2_um*0.29} pd={2*(wn2_um+0.29)} ps={2*(wn2_um+0.29)}
xmp2 ck m_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp2_um} l=0.15 ad={wp2_um*0.29} as={wp2_um*0.29} pd={2*(wp2_um+0.29)} ps={2*(wp2_um+0.29)}
xmn2b ck_b m vss vss sky130_fd_pr__nfet_01v8 w={wn2_um} l=0.15 ad={wn2_um*0.29} as={wn2_um*0.29} pd={2*(wn2_um+0.29)} ps={2*(wn2_um+0.29)}
xmp2b ck_b m vdd vdd sky130_fd_pr__pfet_01v8 w={wp2_um} l=0.15 ad={wp2_um*0.29} as={wp2_um*0.29} pd={2*(wp2_um+0.29)} ps={2*(wp2_um+0.29)}
* estimated wire loads: 2 fF on each middle node; 20 fF on each output (the run to the
* slicer, the deserialiser and div4)
cw_m m vss 2f
cw_m_b m_b vss 2f
cw_ck ck vss 20f
cw_ck_b ck_b vss 20f
.ends clkbuf
