clkbuf delay-trim bench: the 21 thermometer codes stepped on the running clock (delay, steps, skew, duty, edges, energy), then the supply and the code lines' level stepped at codes 20, 10 and 0. Run: python -m gapcap.runbench benches/clkbuf_dly_tb.sp --corner typical
* What is measured
*   clkbuf as it sits at the far end of the clock spine: in and in_b are complementary 0..vdd
*   ramps (50 ps) behind 200 ohm each, through a wire ladder of four sections (40 ohm, 30 fF
*   each) with the other 15 bits' clkbuf inputs hung on it (copies of clkbuf's input inverter,
*   0.6 / 1.5 um, 8 at the ladder's middle and 7 at its far end); the far-end edge is 60..70 ps
*   (20..80 %) at every corner, the edge the spine's driver gives there. This stands in for the
*   clock lane's spine driver and wire (its own block); no clkrx in this bench. A 0 V source in
*   series with each of clkbuf's inputs reads the charge it draws.
*   ck and ck_b are loaded as in the lane: the drawn slicer itself on each (its C-only
*   extraction, build/extracted/slicer.spice, which gapcap.runbench puts in place of
*   spice/slicer.spice; even slicer on ck, odd on ck_b, own supply), its outputs with 4 fF of
*   wire each, and one deser1to4 clock pin (2.2 fF) on each. Run it with the default
*   --netlist extracted.
*   The code lines dt1..dt20 come from the logic's flip-flops on the logic's supply: each is an
*   inverter 0.42 / 0.84 um on vdd_lg (the logic's supply) with 5 fF of wire, driven by a
*   0..vdd source with 50 ps ramps.
* Method: one transient of 35 windows, 3 ns each; window w opens at 2 ns + 3 ns x w.
*   Windows 0..20: code w (line w rises as window w opens, on the running clock: dt1..dtw high).
*   Windows 21..24: code 20 with vdd_buf at vdd + 20 mV, vdd - 20 mV, then vdd_lg (the code
*   lines' high level) at vdd + 20 mV, vdd - 20 mV alone. Window 25: code 10 (dt11..dt20 fall as
*   it opens), 26..29 its four supply points. Window 30: code 0 (dt1..dt10 fall), 31..34 its four.
*   Each window is read from 1.2 ns after it opens: the next rising and falling edges of in and
*   in_b and the ck / ck_b edges that follow them; energy over the 2 ns from 0.9 ns after it
*   opens (two whole periods). Thresholds at the nominal vdd / 2 (a fixed source, vref): a
*   supply step moves the instant at which the slicer, on its own supply, sees ck cross.
*   For each code C (windows 0..20), from clkbuf's input to its output, both at vdd/2:
*     dly_ck_rise_ps_cC   in rising to ck rising (the even slicer's edge)
*     dly_ck_fall_ps_cC   in falling to ck falling
*     dly_ckb_rise_ps_cC  in_b rising to ck_b rising (the odd slicer's edge)
*     dly_ckb_fall_ps_cC  in_b falling to ck_b falling
*     dly_ps_cC           the mean of the four (the model's 21-entry table)
*     skew_ps_cC          the larger gap between ck and ck_b crossing vdd/2, at either edge
*     in_skew_ps_cC       the same gap between in and in_b (the bench's own part)
*     duty_pct_cC         ck's high time over its period at vdd/2
*     ck_rise_ps_cC, ck_fall_ps_cC  ck's 20..80 % edges; in_rise_ps_cC in's rising 20..80 % edge
*     e_clkbuf_pj_per_ns_cC  clkbuf's own supply (vdd_buf) over the 2 ns, with its loads
*   Summary: step_min_ps / step_max_ps over the 20 steps of the mean delay; edge_step_min_ps /
*   edge_step_max_ps over the 20 steps of each of the four edges; range_ps (code 20 - code 0,
*   mean), range_ui (UI = 500 ps); dnl_max_lsb (largest |step / mean step - 1|); monotonic (1
*   when every step of every edge is positive, else 0); skew_max_ps, duty_min_pct /
*   duty_max_pct, ck_edge_max_ps (the slower of ck's two 20..80 % edges, worst code);
*   cin_ff_c0, cin_ff_c20: the charge into in over its rising edge (from 250 ps before its
*   vdd/2 crossing to 350 ps after) over vdd, at codes 0 and 20.
*   Supply, at C = 0, 10, 20 (magnitudes; delay falls as the supply rises):
*     vdd_sens_ps_per_mv_cC     |mean delay at vdd + 20 mV - at vdd - 20 mV| / 40 mV (clkbuf's vdd)
*     vdd_sens_ck_rise_ps_per_mv_cC  the same for ck's rising edge alone
*     lg_sens_ps_per_mv_cC      the same with vdd_lg (the code lines' high level) stepped alone
*     dly_read_ps_cC            the mean delay read again at C in its own nominal window (25 or 30;
*                               window 20 for C = 20), reached from above
* Good: monotonic = 1; edge_step_max_ps <= 10 and range_ps >= 100 at every corner; skew_max_ps
*   < 5; duty 49..51 %; dly_ps_c0 <= 160 at typical; ck edge about 60 ps or less at slow; the
*   lg sensitivity near 0 (the fine trim's targets; the limits are the locked file's).

.include spice/clkbuf.spice
.include spice/slicer.spice

vref vref 0 {vdd}
vdd_sp vdd_sp 0 {vdd}
vdd_buf vdd_buf 0 pwl(0 {vdd} 65.00n {vdd} 65.10n {vdd+0.02} 67.90n {vdd+0.02} 68.00n {vdd} 68.10n {vdd-0.02} 70.90n {vdd-0.02} 71.00n {vdd} 80.00n {vdd} 80.10n {vdd+0.02} 82.90n {vdd+0.02} 83.00n {vdd} 83.10n {vdd-0.02} 85.90n {vdd-0.02} 86.00n {vdd} 95.00n {vdd} 95.10n {vdd+0.02} 97.90n {vdd+0.02} 98.00n {vdd} 98.10n {vdd-0.02} 100.90n {vdd-0.02} 101.00n {vdd})
vdd_lg vdd_lg 0 pwl(0 {vdd} 71.00n {vdd} 71.10n {vdd+0.02} 73.90n {vdd+0.02} 74.00n {vdd} 74.10n {vdd-0.02} 76.90n {vdd-0.02} 77.00n {vdd} 86.00n {vdd} 86.10n {vdd+0.02} 88.90n {vdd+0.02} 89.00n {vdd} 89.10n {vdd-0.02} 91.90n {vdd-0.02} 92.00n {vdd} 101.00n {vdd} 101.10n {vdd+0.02} 103.90n {vdd+0.02} 104.00n {vdd} 104.10n {vdd-0.02} 106.90n {vdd-0.02} 107.00n {vdd})

* the spine's far end (stand-in): complementary ramps behind 200 ohm, a four-section wire ladder,
* the other 15 bits' clkbuf input inverters (0.6 / 1.5 um) on it
vsrc src 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
vsrcb srcb 0 pulse({vdd} 0 0.5n 50p 50p 450p 1n)
r0 src sp0 200
r1 sp0 sp1 40
c1 sp1 0 30f
r2 sp1 sp2 40
c2 sp2 0 30f
r3 sp2 sp3 40
c3 sp3 0 30f
r4 sp3 in 40
c4 in 0 30f
r0b srcb sp0b 200
r1b sp0b sp1b 40
c1b sp1b 0 30f
r2b sp1b sp2b 40
c2b sp2b 0 30f
r3b sp2b sp3b 40
c3b sp3b 0 30f
r4b sp3b in_b 40
c4b in_b 0 30f
xo1n on1 sp2 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=8
xo1p on1 sp2 vdd_sp vdd_sp sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8
con1 on1 0 8f
xo2n on2 in 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=7
xo2p on2 in vdd_sp vdd_sp sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=7
con2 on2 0 7f
xo1nb on1b sp2b 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=8
xo1pb on1b sp2b vdd_sp vdd_sp sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8
con1b on1b 0 8f
xo2nb on2b in_b 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=7
xo2pb on2b in_b vdd_sp vdd_sp sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=7
con2b on2b 0 7f
vmeas_in in in_dut 0
vmeas_inb in_b in_b_dut 0

* the code lines: the logic's output inverters on vdd_lg (ctl low = line high)
vctl1 ctl1 0 pwl(0 {vdd} 5.00n {vdd} 5.05n 0 92.00n 0 92.05n {vdd})
vctl2 ctl2 0 pwl(0 {vdd} 8.00n {vdd} 8.05n 0 92.00n 0 92.05n {vdd})
vctl3 ctl3 0 pwl(0 {vdd} 11.00n {vdd} 11.05n 0 92.00n 0 92.05n {vdd})
vctl4 ctl4 0 pwl(0 {vdd} 14.00n {vdd} 14.05n 0 92.00n 0 92.05n {vdd})
vctl5 ctl5 0 pwl(0 {vdd} 17.00n {vdd} 17.05n 0 92.00n 0 92.05n {vdd})
vctl6 ctl6 0 pwl(0 {vdd} 20.00n {vdd} 20.05n 0 92.00n 0 92.05n {vdd})
vctl7 ctl7 0 pwl(0 {vdd} 23.00n {vdd} 23.05n 0 92.00n 0 92.05n {vdd})
vctl8 ctl8 0 pwl(0 {vdd} 26.00n {vdd} 26.05n 0 92.00n 0 92.05n {vdd})
vctl9 ctl9 0 pwl(0 {vdd} 29.00n {vdd} 29.05n 0 92.00n 0 92.05n {vdd})
vctl10 ctl10 0 pwl(0 {vdd} 32.00n {vdd} 32.05n 0 92.00n 0 92.05n {vdd})
vctl11 ctl11 0 pwl(0 {vdd} 35.00n {vdd} 35.05n 0 77.00n 0 77.05n {vdd})
vctl12 ctl12 0 pwl(0 {vdd} 38.00n {vdd} 38.05n 0 77.00n 0 77.05n {vdd})
vctl13 ctl13 0 pwl(0 {vdd} 41.00n {vdd} 41.05n 0 77.00n 0 77.05n {vdd})
vctl14 ctl14 0 pwl(0 {vdd} 44.00n {vdd} 44.05n 0 77.00n 0 77.05n {vdd})
vctl15 ctl15 0 pwl(0 {vdd} 47.00n {vdd} 47.05n 0 77.00n 0 77.05n {vdd})
vctl16 ctl16 0 pwl(0 {vdd} 50.00n {vdd} 50.05n 0 77.00n 0 77.05n {vdd})
vctl17 ctl17 0 pwl(0 {vdd} 53.00n {vdd} 53.05n 0 77.00n 0 77.05n {vdd})
vctl18 ctl18 0 pwl(0 {vdd} 56.00n {vdd} 56.05n 0 77.00n 0 77.05n {vdd})
vctl19 ctl19 0 pwl(0 {vdd} 59.00n {vdd} 59.05n 0 77.00n 0 77.05n {vdd})
vctl20 ctl20 0 pwl(0 {vdd} 62.00n {vdd} 62.05n 0 77.00n 0 77.05n {vdd})
xlg1n dt1 ctl1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg1p dt1 ctl1 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt1 dt1 0 5f
xlg2n dt2 ctl2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg2p dt2 ctl2 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt2 dt2 0 5f
xlg3n dt3 ctl3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg3p dt3 ctl3 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt3 dt3 0 5f
xlg4n dt4 ctl4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg4p dt4 ctl4 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt4 dt4 0 5f
xlg5n dt5 ctl5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg5p dt5 ctl5 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt5 dt5 0 5f
xlg6n dt6 ctl6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg6p dt6 ctl6 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt6 dt6 0 5f
xlg7n dt7 ctl7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg7p dt7 ctl7 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt7 dt7 0 5f
xlg8n dt8 ctl8 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg8p dt8 ctl8 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt8 dt8 0 5f
xlg9n dt9 ctl9 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg9p dt9 ctl9 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt9 dt9 0 5f
xlg10n dt10 ctl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg10p dt10 ctl10 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt10 dt10 0 5f
xlg11n dt11 ctl11 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg11p dt11 ctl11 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt11 dt11 0 5f
xlg12n dt12 ctl12 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg12p dt12 ctl12 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt12 dt12 0 5f
xlg13n dt13 ctl13 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg13p dt13 ctl13 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt13 dt13 0 5f
xlg14n dt14 ctl14 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg14p dt14 ctl14 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt14 dt14 0 5f
xlg15n dt15 ctl15 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg15p dt15 ctl15 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt15 dt15 0 5f
xlg16n dt16 ctl16 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg16p dt16 ctl16 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt16 dt16 0 5f
xlg17n dt17 ctl17 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg17p dt17 ctl17 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt17 dt17 0 5f
xlg18n dt18 ctl18 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg18p dt18 ctl18 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt18 dt18 0 5f
xlg19n dt19 ctl19 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg19p dt19 ctl19 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt19 dt19 0 5f
xlg20n dt20 ctl20 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg20p dt20 ctl20 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt20 dt20 0 5f

xdut in_dut in_b_dut dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dt16 dt17 dt18 dt19 dt20 ck ck_b vdd_buf 0 clkbuf
* the two slicers' clock pins: the drawn slicer itself, as spice/lane_rx.spice places it (even on
*   ck, odd on ck_b, own supply, trim code 000000); inputs at 1.1 V common mode with 100 mV across
vdd_slc vdd_slc 0 {vdd}
vslc_p slc_p 0 1.15
vslc_n slc_n 0 1.05
xslicer_e slc_p slc_n ck 0 0 0 0 0 0 qs_e qs_e_b vdd_slc 0 slicer
xslicer_o slc_n slc_p ck_b 0 0 0 0 0 0 qs_o qs_o_b vdd_slc 0 slicer
cw_qs_e qs_e 0 4f
cw_qs_e_b qs_e_b 0 4f
cw_qs_o qs_o 0 4f
cw_qs_o_b qs_o_b 0 4f
* one deser1to4 clock pin on each
cdes_e ck 0 2.2f
cdes_o ck_b 0 2.2f

.control
set num_threads=1
save in in_b ck ck_b vref vdd_buf#branch vmeas_in#branch
tran 3p 107n
let vnom = v(vref)[0]
let vh = vnom/2
let v20 = vnom*0.2
let v80 = vnom*0.8
$ per window: the four delays, their mean, skew, duty, ck's edges, energy
let nw = 35
let dcrv = vector(nw)*0
let dcfv = vector(nw)*0
let dbrv = vector(nw)*0
let dbfv = vector(nw)*0
let ddv = vector(nw)*0
let skv = vector(nw)*0
let dutyv = vector(nw)*0
let ckrv = vector(nw)*0
let ckfv = vector(nw)*0
let ev = vector(nw)*0
let w = 0
while w < nw
  let tw = 2n + 3n*w + 1.2n
  meas tran t_ir when v(in)=$&vh rise=1 td=$&tw
  meas tran t_if when v(in)=$&vh fall=1 td=$&t_ir
  meas tran t_ibf when v(in_b)=$&vh fall=1 td=$&tw
  meas tran t_ibr when v(in_b)=$&vh rise=1 td=$&t_ibf
  meas tran t_cr when v(ck)=$&vh rise=1 td=$&t_ir
  meas tran t_cf when v(ck)=$&vh fall=1 td=$&t_if
  meas tran t_bf when v(ck_b)=$&vh fall=1 td=$&t_ibf
  meas tran t_br when v(ck_b)=$&vh rise=1 td=$&t_ibr
  meas tran t_cr2 when v(ck)=$&vh rise=2 td=$&t_ir
  let dcrv[w] = (t_cr - t_ir)*1e12
  let dcfv[w] = (t_cf - t_if)*1e12
  let dbrv[w] = (t_br - t_ibr)*1e12
  let dbfv[w] = (t_bf - t_ibf)*1e12
  let ddv[w] = (dcrv[w] + dcfv[w] + dbrv[w] + dbfv[w])/4
  let sk1 = abs(t_cr - t_bf)*1e12
  let sk2 = abs(t_cf - t_br)*1e12
  let skv[w] = sk1
  if sk2 > sk1
    let skv[w] = sk2
  end
  let dutyv[w] = (t_cf - t_cr)/(t_cr2 - t_cr)*100
  let t0 = t_cr - 0.2n
  meas tran a1 when v(ck)=$&v20 rise=1 td=$&t0
  meas tran a2 when v(ck)=$&v80 rise=1 td=$&t0
  let ckrv[w] = (a2 - a1)*1e12
  let t0 = t_cf - 0.2n
  meas tran a1 when v(ck)=$&v80 fall=1 td=$&t0
  meas tran a2 when v(ck)=$&v20 fall=1 td=$&t0
  let ckfv[w] = (a2 - a1)*1e12
  let te = 2n + 3n*w + 0.9n
  let te2 = te + 2n
  meas tran i_buf avg vdd_buf#branch from=$&te to=$&te2
  let ev[w] = -i_buf*vnom*1e3
  if w = 0
    let isk1 = abs(t_ir - t_ibf)*1e12
    let isk2 = abs(t_if - t_ibr)*1e12
    let isk = isk1
    if isk2 > isk1
      let isk = isk2
    end
    let t0 = t_ir - 0.3n
    meas tran a1 when v(in)=$&v20 rise=1 td=$&t0
    meas tran a2 when v(in)=$&v80 rise=1 td=$&t0
    let inr = (a2 - a1)*1e12
    let q0 = t_ir - 0.25n
    let q1 = t_ir + 0.35n
    meas tran qin integ vmeas_in#branch from=$&q0 to=$&q1
    let cin0 = qin/vnom*1e15
  end
  if w = 20
    let q0 = t_ir - 0.25n
    let q1 = t_ir + 0.35n
    meas tran qin integ vmeas_in#branch from=$&q0 to=$&q1
    let cin20 = qin/vnom*1e15
  end
  let w = w + 1
end
$ the code table and the per-code figures, windows 0..20
let c = 0
while c < 21
  set cs = "$&c"
  let x = dcrv[c]
  echo "dly_ck_rise_ps_c$cs = $&x"
  let x = dcfv[c]
  echo "dly_ck_fall_ps_c$cs = $&x"
  let x = dbrv[c]
  echo "dly_ckb_rise_ps_c$cs = $&x"
  let x = dbfv[c]
  echo "dly_ckb_fall_ps_c$cs = $&x"
  let x = ddv[c]
  echo "dly_ps_c$cs = $&x"
  let x = skv[c]
  echo "skew_ps_c$cs = $&x"
  let x = dutyv[c]
  echo "duty_pct_c$cs = $&x"
  let x = ckrv[c]
  echo "ck_rise_ps_c$cs = $&x"
  let x = ckfv[c]
  echo "ck_fall_ps_c$cs = $&x"
  let x = ev[c]
  echo "e_clkbuf_pj_per_ns_c$cs = $&x"
  let c = c + 1
end
echo "in_skew_ps = $&isk"
echo "in_rise_ps = $&inr"
echo "cin_ff_c0 = $&cin0"
echo "cin_ff_c20 = $&cin20"
$ steps over the 20 codes: the mean and each of the four edges
let smin = 1e9
let smax = -1e9
let emin = 1e9
let emax = -1e9
let c = 1
while c < 21
  let st = ddv[c] - ddv[c-1]
  if st < smin
    let smin = st
  end
  if st > smax
    let smax = st
  end
  let es = vector(4)
  let es[0] = dcrv[c] - dcrv[c-1]
  let es[1] = dcfv[c] - dcfv[c-1]
  let es[2] = dbrv[c] - dbrv[c-1]
  let es[3] = dbfv[c] - dbfv[c-1]
  let j = 0
  while j < 4
    if es[j] < emin
      let emin = es[j]
    end
    if es[j] > emax
      let emax = es[j]
    end
    let j = j + 1
  end
  let c = c + 1
end
let rng = ddv[20] - ddv[0]
let rui = rng/500
let avgst = rng/20
let dn1 = abs(smax/avgst - 1)
let dn2 = abs(smin/avgst - 1)
let dnl = dn1
if dn2 > dn1
  let dnl = dn2
end
let mono = 0
if emin > 0
  let mono = 1
end
let skmax = 0
let dmin = 100
let dmax = 0
let edmax = 0
let c = 0
while c < 21
  if skv[c] > skmax
    let skmax = skv[c]
  end
  if dutyv[c] < dmin
    let dmin = dutyv[c]
  end
  if dutyv[c] > dmax
    let dmax = dutyv[c]
  end
  if ckrv[c] > edmax
    let edmax = ckrv[c]
  end
  if ckfv[c] > edmax
    let edmax = ckfv[c]
  end
  let c = c + 1
end
echo "step_min_ps = $&smin"
echo "step_max_ps = $&smax"
echo "edge_step_min_ps = $&emin"
echo "edge_step_max_ps = $&emax"
echo "range_ps = $&rng"
echo "range_ui = $&rui"
echo "dnl_max_lsb = $&dnl"
echo "monotonic = $&mono"
echo "skew_max_ps = $&skmax"
echo "duty_min_pct = $&dmin"
echo "duty_max_pct = $&dmax"
echo "ck_edge_max_ps = $&edmax"
$ supply: windows (nominal, vdd+, vdd-, lg+, lg-) for codes 20, 10, 0
let base = vector(3)
let base[0] = 20
let base[1] = 25
let base[2] = 30
let codes = vector(3)
let codes[0] = 20
let codes[1] = 10
let codes[2] = 0
let i = 0
while i < 3
  let b = base[i]
  let cc = codes[i]
  set cs = "$&cc"
  let x = abs(ddv[b+1] - ddv[b+2])/40
  echo "vdd_sens_ps_per_mv_c$cs = $&x"
  let x = abs(dcrv[b+1] - dcrv[b+2])/40
  echo "vdd_sens_ck_rise_ps_per_mv_c$cs = $&x"
  let x = abs(ddv[b+3] - ddv[b+4])/40
  echo "lg_sens_ps_per_mv_c$cs = $&x"
  let x = ddv[b]
  echo "dly_read_ps_c$cs = $&x"
  let i = i + 1
end
.endc
.end
