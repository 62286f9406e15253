clkpath_stage_noise bench: the clock path's own random jitter from its switching stages after clkrx's first stage (receive) and from clkpi (transmit). Run: python -m gapcap.runbench benches/clkpath_stage_noise.sp --corner typical --netlist schematic
* What is measured
*   The random jitter that the devices' own noise gives the sampling instant in the clock path's switching
*   stages that benches/model_clk.sp does not count (it takes clkrx's first stage alone, vn_a_uv over
*   sr_a_v_per_ns: gapcap.blocks.clock t_rj_s). Supplies quiet (their noise is benches/clkpath_noise_tb.sp's).
*   - Receive: clkrx's second stage, clkspine's four stages (the spine's wire and the other 15 bits'
*     inputs with the fourth), clkbuf's four stages at fine code 10 (dt1..dt10 high: the trim units on n1
*     and n2, the cross pairs on n3 and ck), up to ck / ck_b at the two slicers' clock pins (the slicer
*     as netlisted: spice/slicer.spice with --netlist schematic, its extraction by default) and the
*     deserialisers' pins; div4 on the spine's driver node. The line at the rx pads is benches/clkpath_tb.sp's
*     (250 mV a side, 80 ps ramps, 100 ohm and 150 fF a pin).
*   - Transmit: clkpi at code 0 (every unit on phase i), from the quadrature clocks through the clock
*     distribution's last buffer and loaded by predrv, capdrv and the lumped lines as benches/clkpi_tb.sp
*     has them: its input inverters, phase drivers, the mixer (switches, unit resistors, the mixing
*     node's MIM), and the four-stage output chains with their cross pairs. The data shares none of it.
* The stages (level L; side a is the path to ck rising and to clkpi's out rising, side b to ck_b rising
*   and out_b rising; the edge each node takes on that path):
*   | L  | stage                          | input held (a / b)   | output read (a / b)  | edge |
*   | 1  | clkrx stage 2                  | a_p / a_n            | out / out_b          | rise |
*   | 2  | clkspine stage 0               | in / in_b            | n0 / n0_b            | fall |
*   | 3  | clkspine stage 1               | n0 / n0_b            | n1 / n1_b            | rise |
*   | 4  | clkspine stage 2               | n1 / n1_b            | n2 / n2_b            | fall |
*   | 5  | clkspine driver and the wire   | n2 / n2_b            | the far end sp/sp_b  | rise |
*   | 6  | clkbuf stage 1 (trim on n1)    | sp / sp_b            | n1 / n1_b            | fall |
*   | 7  | clkbuf stage 2 (trim on n2)    | n1 / n1_b            | n2 / n2_b            | rise |
*   | 8  | clkbuf stage 3, cross pair     | n2 / n2_b            | n3 / n3_b            | fall |
*   | 9  | clkbuf stage 4, cross pair     | n3 / n3_b            | ck / ck_b            | rise |
*   | 11 | clkpi input inverter           | i / i_b              | s0 / s2              | fall |
*   | 12 | clkpi phase driver             | s0 / s2              | z0 / z2              | rise |
*   | 13 | clkpi mixer (16 units)         | z0 / z2              | mix / mixb           | rise |
*   | 14 | clkpi chain stage a            | mix / mixb           | a / ab               | fall |
*   | 15 | clkpi chain stage c, cross pair| a / ab               | c / cb               | rise |
*   | 16 | clkpi chain stage e, cross pair| c / cb               | e / eb               | fall |
*   | 17 | clkpi output stage             | e / eb               | out / out_b          | rise |
*   clkspine's four inversions put spc and the far end on in's edge (spice/clkspine.spice): ck rises
*   with clkrx's out rising, so side a is clkrx's out, clkspine's in and out.
* Method (the usual estimate for a switching stage: its output noise voltage at its switching point
*   over its output's slope there, each stage on its own, the stages summed in quadrature):
*   1. The stage's input nodes are held by an ideal source through 1 mOhm (rha<L> / rhb<L>; 1 TOhm when
*      off, in the transient). The source is noiseless, so the stage before is not counted again here.
*      Its level v_sw is the stage's switching point: where its output equals its input, found by a DC
*      sweep of the source (0.7..1.05 V, 2.5 mV steps, interpolated by meas; clkbuf's first stage
*      failed to converge with its input held past 1.12 V at slow). The mixer has no level of its
*      own (mix equals z0 at DC): its phase drivers are held at stage a's level. For receive levels 2..9
*      clkrx's first-stage outputs are held at 0.3 V as well, so the path before the held input sits at
*      its rails (clkrx self-biases at its trip point, which leaves every stage after it near its own).
*   2. The stage's load is the next stage as netlisted, at its own switching point: the next stage's
*      outputs are pinned at that stage's level (rpa / rpb: for level 12 the a stage's outputs, past the
*      mixer; for level 17 predrv's first stage, v_sw_18; for level 9 none, the slicers' pins), and the
*      stage after that has its outputs pinned at 0 V. Pinning them stops the chain of high-gain stages
*      after the load from sitting at their trip points, where the operating point was found to be
*      ill-conditioned (ngspice's gmin and source stepping failed), and it gives the load its gate
*      capacitance with one Cgd, where in a real edge the next stage's output swings the other way (about two) and a
*      load left at its trip point gives (1 + its gain) Cgd: the pinned load is the lighter, so the
*      noise read is the larger. (Design-time runs of this deck at typical, schematic, on clkspine's
*      former three-stage driver: its stage 0's output read 2.38 mV rms with its load pinned and
*      2.18 mV with everything after it free.)
*   3. Cross-coupled stages (levels 8, 9, 15, 16) are read one side at a time, the other side's output
*      tied to the same source as the inputs (rxa / rxb), so the pair's gates sit at the level the two
*      sides cross at together. With both outputs free the pair's symmetric point is a latch's metastable
*      point: ngspice's operating point did not converge there (gmin and source stepping failed at
*      typical; the transient fallback took minutes an operating point). So a pair's devices add their
*      noise and their load, and its regeneration is not counted in the noise; the slope, read in the
*      running path, has the pair's help in it.
*   4. .noise at each output about that operating point (dec 20 from 10 kHz to 100 GHz), integrated
*      over the band in log frequency (trapezoids of S(f) f against ln f).
*   5. The slope: the same path running, every hold off (one transient, 12 ns, steps of at most 2 ps),
*      dv/dt of the node at its crossings of v_sw, the mean of three rising and three falling edges from
*      8 ns (clkrx's self-bias and clkpi have settled by then).
*   6. jitter = vn / slope for the edge the node takes on the sampling path; the stages' figures are
*      summed in quadrature (each is its own devices' noise: independent).
*   7. For the DC analyses div4 is held in reset (vrst_dc) and every node has 1 GOhm to ground
*      (rshunt): a divider clocked mid-rail and clkbuf's switched trim capacitors otherwise left the
*      operating point unsolved (the failure note "clkpath_stage_noise: operating points at the stages'
*      switching points did not converge"). The band's integral was checked on an RC (1 kOhm, 1 pF)
*      against kT/C: 64.05 against 64.3 uV rms (a design-time run).
* The band: 10 kHz to 10 GHz, benches/model_clk.sp's (noise_f_lo, noise_f_hi), so that these figures
*   add to its first-stage figure on one footing. The lower end is not raised to 1 MHz: nothing in the
*   link tracks the clock's phase after training (no clock recovery; the codes are trained and held),
*   so a slow wander of the clock path moves the sampling instant against the data as a fast one does;
*   what lies between 10 kHz and 1 MHz (flicker noise) is printed as the _1m figures (1 MHz to 10 GHz).
*   The upper end: the stages' output poles at their switching points are at a few GHz, so 10 GHz holds
*   most of their noise; what lies above it is printed as the _100g figures (10 kHz to 100 GHz).
* What is not counted here: clkrx's first stage (benches/model_clk.sp), the supplies' noise
*   (benches/clkpath_noise_tb.sp), the clock lane's predrv and capdrv (the clock's own devices too, not
*   the data's; not asked of this deck), the transmit die's clock distribution, the line and rxterm.
* The kit's poly resistors (xhigh_po, clkpi's unit resistors) model their body as a resistance that
*   depends on the voltage across it, which ngspice evaluates as a behavioural element with no thermal
*   noise: only the resistors' heads are noisy here, so the mixer's figure (level 13) leaves out most of
*   its resistors' noise (see the design-time check in the clock document's section on this deck).
* Limits: the estimate is a stationary one (the noise of a stage parked at its switching point); a real
*   edge passes through that point in tens of ps, so the low-frequency part of a stage's noise, which the
*   held input lets rise with the stage's DC gain, is likely overstated. One corner a run; the netlist
*   is the schematic of every block but the slicer (its extraction unless --netlist schematic).
* Printed (L a level, s = a or b the side, P the pass: 1, or 2 for side b of a cross-coupled stage)
*   v_sw_pPL                 level L's switching level (V); v_sw_18: predrv's first stage (level 17's pin)
*   v_op_a_pPL, v_op_b_pPL   the outputs at that operating point (the side read equals v_sw)
*   vn_uv_sL                 noise at side s's output, 10 kHz .. 10 GHz (uV rms); vn_1m_uv_sL 1 MHz ..
*                            10 GHz; vn_100g_uv_sL 10 kHz .. 100 GHz
*   sr_rise_v_per_ns_sL, sr_fall_v_per_ns_sL  the output's slope at v_sw, rising and falling edges
*   jit_rise_ps_sL, jit_fall_ps_sL   vn_uv over each slope (ps rms); jit_ps_sL on the sampling path's edge
*   jit_rx_ck_rise_ps, jit_rx_ckb_rise_ps   levels 1..9 summed, sides a and b (the receive path's
*                            own noise on ck rising and on ck_b rising); _1m and _100g: the other bands;
*                            jit_rx_ck_fall_ps, jit_rx_ckb_fall_ps: every node on the other edge
*   jit_pi_out_rise_ps, jit_pi_outb_rise_ps (and _1m, _100g, _fall)  levels 11..17, clkpi's the same way
* Pass rule: none (figures for the link model's random jitter; gapcap.blocks.clock does not read them).
* Solver: Sparse, ngspice's default here (KLU breaks .noise). Cost (design-time runs, one thread, beside
*   other work): about 7 CPU-min at typical, slow and slow_cold, 21.5 at fast, where most points of the
*   DC sweeps needed gmin stepping.
.include spice/clkrx.spice
.include spice/clkspine.spice
.include spice/clkbuf.spice
.include spice/div4.spice
.include spice/slicer.spice
.include spice/clkpi.spice
.include spice/predrv.spice
.include spice/capdrv.spice
.include spice/rxterm.spice

.param swing=0.25 cm=1.1 tr_in=80p tr_ck=40p v_hold0=0.9
.csparam vdd_c={vdd}

* ---- supplies (quiet: this deck counts the devices' own noise, not the supplies')
vsup_rx vdd_rx 0 {vdd}
vsup_cd vdd_cd 0 {vdd}
vsup_buf vdd_buf 0 {vdd}
vsup_div vdd_div 0 {vdd}
vsup_slc vdd_slc 0 {vdd}
vsup_pi vdd_pi 0 {vdd}
vsup_ck vdd_ck 0 {vdd}
vsup_cl vdd_cl 0 {vdd}
vsup_rt vdd_rt 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* ======== receive: the clock line at the rx pads (benches/clkpath_tb.sp's), clkrx -> clkspine -> clkbuf
*          at fine code 10 -> ck / ck_b on the two slicers and the deserialisers' pins; div4 on the spine
vsp src_p 0 pulse({cm-swing/2} {cm+swing/2} 0.5n {tr_in} {tr_in} {0.5n-tr_in} 1n) ac 1
vsn src_n 0 pulse({cm+swing/2} {cm-swing/2} 0.5n {tr_in} {tr_in} {0.5n-tr_in} 1n)
rsp src_p in_p 100
rsn src_n in_n 100
cpad_p in_p 0 150f
cpad_n in_n 0 150f
xrx in_p in_n rx_out rx_out_b vdd_rx 0 clkrx
xsp rx_out rx_out_b spc spc_b sp sp_b vdd_cd 0 clkspine
xbuf sp sp_b hi hi hi hi hi hi hi hi hi hi 0 0 0 0 0 0 0 0 0 0 ck ck_b vdd_buf 0 clkbuf
vslc_p slc_p 0 1.15
vslc_n slc_n 0 1.05
xslicer_e slc_p slc_n ck 0 0 0 0 0 0 qs_e qs_e_b vdd_slc 0 slicer
xslicer_o slc_n slc_p ck_b 0 0 0 0 0 0 qs_o qs_o_b vdd_slc 0 slicer
xmsl_e_n qs_e_ld qs_e 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsl_e_p qs_e_ld qs_e vdd_slc vdd_slc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsl_eb_n qs_e_b_ld qs_e_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsl_eb_p qs_e_b_ld qs_e_b vdd_slc vdd_slc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsl_o_n qs_o_ld qs_o 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsl_o_p qs_o_ld qs_o vdd_slc vdd_slc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsl_ob_n qs_o_b_ld qs_o_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsl_ob_p qs_o_b_ld qs_o_b vdd_slc vdd_slc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_qs_e qs_e 0 2f
cw_qs_e_b qs_e_b 0 2f
cw_qs_o qs_o 0 2f
cw_qs_o_b qs_o_b 0 2f
cdes_e ck 0 2.2f
cdes_o ck_b 0 2.2f
* div4's reset: pulsed in the transient; held high (vrst_dc) for the operating points below, where the
* spine sits near its trip point and a running divider's loop of latches would too
vrst rst0 0 pwl(0 0 4.2n 0 4.23n {vdd} 8.2n {vdd} 8.23n 0)
vrst_dc rst rst0 dc 0
xdiv spc spc_b rst ck250 ck250_b vdd_div 0 div4

* ======== transmit: clkpi at code 0 (benches/clkpi_tb.sp's drive and load)
vgi gi 0 pulse({vdd} 0 {480p} {tr_ck} {tr_ck} {500p-tr_ck} 1n)
vgq gq 0 pulse({vdd} 0 {730p} {tr_ck} {tr_ck} {500p-tr_ck} 1n)
vgib gib 0 pulse({vdd} 0 {980p} {tr_ck} {tr_ck} {500p-tr_ck} 1n)
vgqb gqb 0 pulse({vdd} 0 {1230p} {tr_ck} {tr_ck} {500p-tr_ck} 1n)
xmbi_n i gi 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbi_p i gi vdd_ck vdd_ck sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmbq_n q gq 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbq_p q gq vdd_ck vdd_ck sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmbib_n i_b gib 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbib_p i_b gib vdd_ck vdd_ck sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmbqb_n q_b gqb 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbqb_p q_b gqb vdd_ck vdd_ck sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
cw_i i 0 10f
cw_q q 0 10f
cw_ib i_b 0 10f
cw_qb q_b 0 10f
* code 0: unit j on phase 0 (u<j>p0 high), the other lines low, each behind 1 kOhm (the code register)
ru0p0 hi u0p0 1k
ru0p1 lo u0p1 1k
ru0p2 lo u0p2 1k
ru0p3 lo u0p3 1k
ru1p0 hi u1p0 1k
ru1p1 lo u1p1 1k
ru1p2 lo u1p2 1k
ru1p3 lo u1p3 1k
ru2p0 hi u2p0 1k
ru2p1 lo u2p1 1k
ru2p2 lo u2p2 1k
ru2p3 lo u2p3 1k
ru3p0 hi u3p0 1k
ru3p1 lo u3p1 1k
ru3p2 lo u3p2 1k
ru3p3 lo u3p3 1k
ru4p0 hi u4p0 1k
ru4p1 lo u4p1 1k
ru4p2 lo u4p2 1k
ru4p3 lo u4p3 1k
ru5p0 hi u5p0 1k
ru5p1 lo u5p1 1k
ru5p2 lo u5p2 1k
ru5p3 lo u5p3 1k
ru6p0 hi u6p0 1k
ru6p1 lo u6p1 1k
ru6p2 lo u6p2 1k
ru6p3 lo u6p3 1k
ru7p0 hi u7p0 1k
ru7p1 lo u7p1 1k
ru7p2 lo u7p2 1k
ru7p3 lo u7p3 1k
ru8p0 hi u8p0 1k
ru8p1 lo u8p1 1k
ru8p2 lo u8p2 1k
ru8p3 lo u8p3 1k
ru9p0 hi u9p0 1k
ru9p1 lo u9p1 1k
ru9p2 lo u9p2 1k
ru9p3 lo u9p3 1k
ru10p0 hi u10p0 1k
ru10p1 lo u10p1 1k
ru10p2 lo u10p2 1k
ru10p3 lo u10p3 1k
ru11p0 hi u11p0 1k
ru11p1 lo u11p1 1k
ru11p2 lo u11p2 1k
ru11p3 lo u11p3 1k
ru12p0 hi u12p0 1k
ru12p1 lo u12p1 1k
ru12p2 lo u12p2 1k
ru12p3 lo u12p3 1k
ru13p0 hi u13p0 1k
ru13p1 lo u13p1 1k
ru13p2 lo u13p2 1k
ru13p3 lo u13p3 1k
ru14p0 hi u14p0 1k
ru14p1 lo u14p1 1k
ru14p2 lo u14p2 1k
ru14p3 lo u14p3 1k
ru15p0 hi u15p0 1k
ru15p1 lo u15p1 1k
ru15p2 lo u15p2 1k
ru15p3 lo u15p3 1k
xpi i i_b q q_b
+ u0p0 u0p1 u0p2 u0p3 u1p0 u1p1 u1p2 u1p3 u2p0 u2p1 u2p2 u2p3 u3p0 u3p1 u3p2 u3p3
+ u4p0 u4p1 u4p2 u4p3 u5p0 u5p1 u5p2 u5p3 u6p0 u6p1 u6p2 u6p3 u7p0 u7p1 u7p2 u7p3
+ u8p0 u8p1 u8p2 u8p3 u9p0 u9p1 u9p2 u9p3 u10p0 u10p1 u10p2 u10p3 u11p0 u11p1 u11p2 u11p3
+ u12p0 u12p1 u12p2 u12p3 u13p0 u13p1 u13p2 u13p3 u14p0 u14p1 u14p2 u14p3 u15p0 u15p1 u15p2 u15p3
+ pi_out pi_out_b vdd_pi 0 clkpi
xpd pi_out pi_out_b pd_p pd_n vdd_cl 0 predrv
xcd pd_p pd_n lo lo hi hi lo hi hi lo tx_p tx_n vdd_cl 0 capdrv
cl_p tx_p 0 1.85p
cl_n tx_n 0 1.85p
xrt tx_p tx_n lo lo hi vdd_rt 0 rxterm

* ======== the stages. Level L's input nodes (side a, side b) are held at vh<L> through rha<L> / rhb<L>,
*          and its output nodes pinned at vp<L> through rpa<L> / rpb<L> (each 1 TOhm when off, 1 mOhm when
*          on); rxa<L> / rxb<L> tie one side's output to vh<L> (a cross-coupled stage measured one side at a
*          time); ia<L> copies side a's input, oa<L> / ob<L> the two outputs (level 18: predrv's first
*          stage, a pin only)
vh1 h1 0 {v_hold0}
rha1 h1 xrx.a_p 1e12
rhb1 h1 xrx.a_n 1e12
vp1 p1 0 {v_hold0}
rpa1 p1 rx_out 1e12
rpb1 p1 rx_out_b 1e12
rxa1 h1 rx_out 1e12
rxb1 h1 rx_out_b 1e12
eia1 ia1 0 xrx.a_p 0 1
eoa1 oa1 0 rx_out 0 1
eob1 ob1 0 rx_out_b 0 1
vh2 h2 0 {v_hold0}
rha2 h2 rx_out 1e12
rhb2 h2 rx_out_b 1e12
vp2 p2 0 {v_hold0}
rpa2 p2 xsp.n0 1e12
rpb2 p2 xsp.n0_b 1e12
rxa2 h2 xsp.n0 1e12
rxb2 h2 xsp.n0_b 1e12
eia2 ia2 0 rx_out 0 1
eoa2 oa2 0 xsp.n0 0 1
eob2 ob2 0 xsp.n0_b 0 1
vh3 h3 0 {v_hold0}
rha3 h3 xsp.n0 1e12
rhb3 h3 xsp.n0_b 1e12
vp3 p3 0 {v_hold0}
rpa3 p3 xsp.n1 1e12
rpb3 p3 xsp.n1_b 1e12
rxa3 h3 xsp.n1 1e12
rxb3 h3 xsp.n1_b 1e12
eia3 ia3 0 xsp.n0 0 1
eoa3 oa3 0 xsp.n1 0 1
eob3 ob3 0 xsp.n1_b 0 1
vh4 h4 0 {v_hold0}
rha4 h4 xsp.n1 1e12
rhb4 h4 xsp.n1_b 1e12
vp4 p4 0 {v_hold0}
rpa4 p4 xsp.n2 1e12
rpb4 p4 xsp.n2_b 1e12
rxa4 h4 xsp.n2 1e12
rxb4 h4 xsp.n2_b 1e12
eia4 ia4 0 xsp.n1 0 1
eoa4 oa4 0 xsp.n2 0 1
eob4 ob4 0 xsp.n2_b 0 1
vh5 h5 0 {v_hold0}
rha5 h5 xsp.n2 1e12
rhb5 h5 xsp.n2_b 1e12
vp5 p5 0 {v_hold0}
rpa5 p5 sp 1e12
rpb5 p5 sp_b 1e12
rxa5 h5 sp 1e12
rxb5 h5 sp_b 1e12
eia5 ia5 0 xsp.n2 0 1
eoa5 oa5 0 sp 0 1
eob5 ob5 0 sp_b 0 1
vh6 h6 0 {v_hold0}
rha6 h6 sp 1e12
rhb6 h6 sp_b 1e12
vp6 p6 0 {v_hold0}
rpa6 p6 xbuf.n1 1e12
rpb6 p6 xbuf.n1_b 1e12
rxa6 h6 xbuf.n1 1e12
rxb6 h6 xbuf.n1_b 1e12
eia6 ia6 0 sp 0 1
eoa6 oa6 0 xbuf.n1 0 1
eob6 ob6 0 xbuf.n1_b 0 1
vh7 h7 0 {v_hold0}
rha7 h7 xbuf.n1 1e12
rhb7 h7 xbuf.n1_b 1e12
vp7 p7 0 {v_hold0}
rpa7 p7 xbuf.n2 1e12
rpb7 p7 xbuf.n2_b 1e12
rxa7 h7 xbuf.n2 1e12
rxb7 h7 xbuf.n2_b 1e12
eia7 ia7 0 xbuf.n1 0 1
eoa7 oa7 0 xbuf.n2 0 1
eob7 ob7 0 xbuf.n2_b 0 1
vh8 h8 0 {v_hold0}
rha8 h8 xbuf.n2 1e12
rhb8 h8 xbuf.n2_b 1e12
vp8 p8 0 {v_hold0}
rpa8 p8 xbuf.n3 1e12
rpb8 p8 xbuf.n3_b 1e12
rxa8 h8 xbuf.n3 1e12
rxb8 h8 xbuf.n3_b 1e12
eia8 ia8 0 xbuf.n2 0 1
eoa8 oa8 0 xbuf.n3 0 1
eob8 ob8 0 xbuf.n3_b 0 1
vh9 h9 0 {v_hold0}
rha9 h9 xbuf.n3 1e12
rhb9 h9 xbuf.n3_b 1e12
vp9 p9 0 {v_hold0}
rpa9 p9 ck 1e12
rpb9 p9 ck_b 1e12
rxa9 h9 ck 1e12
rxb9 h9 ck_b 1e12
eia9 ia9 0 xbuf.n3 0 1
eoa9 oa9 0 ck 0 1
eob9 ob9 0 ck_b 0 1
vh11 h11 0 {v_hold0}
rha11 h11 i 1e12
rhb11 h11 i_b 1e12
vp11 p11 0 {v_hold0}
rpa11 p11 xpi.s0 1e12
rpb11 p11 xpi.s2 1e12
rxa11 h11 xpi.s0 1e12
rxb11 h11 xpi.s2 1e12
eia11 ia11 0 i 0 1
eoa11 oa11 0 xpi.s0 0 1
eob11 ob11 0 xpi.s2 0 1
vh12 h12 0 {v_hold0}
rha12 h12 xpi.s0 1e12
rhb12 h12 xpi.s2 1e12
vp12 p12 0 {v_hold0}
rpa12 p12 xpi.z0 1e12
rpb12 p12 xpi.z2 1e12
rxa12 h12 xpi.z0 1e12
rxb12 h12 xpi.z2 1e12
eia12 ia12 0 xpi.s0 0 1
eoa12 oa12 0 xpi.z0 0 1
eob12 ob12 0 xpi.z2 0 1
vh13 h13 0 {v_hold0}
rha13 h13 xpi.z0 1e12
rhb13 h13 xpi.z2 1e12
vp13 p13 0 {v_hold0}
rpa13 p13 xpi.mix 1e12
rpb13 p13 xpi.mixb 1e12
rxa13 h13 xpi.mix 1e12
rxb13 h13 xpi.mixb 1e12
eia13 ia13 0 xpi.z0 0 1
eoa13 oa13 0 xpi.mix 0 1
eob13 ob13 0 xpi.mixb 0 1
vh14 h14 0 {v_hold0}
rha14 h14 xpi.mix 1e12
rhb14 h14 xpi.mixb 1e12
vp14 p14 0 {v_hold0}
rpa14 p14 xpi.a 1e12
rpb14 p14 xpi.ab 1e12
rxa14 h14 xpi.a 1e12
rxb14 h14 xpi.ab 1e12
eia14 ia14 0 xpi.mix 0 1
eoa14 oa14 0 xpi.a 0 1
eob14 ob14 0 xpi.ab 0 1
vh15 h15 0 {v_hold0}
rha15 h15 xpi.a 1e12
rhb15 h15 xpi.ab 1e12
vp15 p15 0 {v_hold0}
rpa15 p15 xpi.c 1e12
rpb15 p15 xpi.cb 1e12
rxa15 h15 xpi.c 1e12
rxb15 h15 xpi.cb 1e12
eia15 ia15 0 xpi.a 0 1
eoa15 oa15 0 xpi.c 0 1
eob15 ob15 0 xpi.cb 0 1
vh16 h16 0 {v_hold0}
rha16 h16 xpi.c 1e12
rhb16 h16 xpi.cb 1e12
vp16 p16 0 {v_hold0}
rpa16 p16 xpi.e 1e12
rpb16 p16 xpi.eb 1e12
rxa16 h16 xpi.e 1e12
rxb16 h16 xpi.eb 1e12
eia16 ia16 0 xpi.c 0 1
eoa16 oa16 0 xpi.e 0 1
eob16 ob16 0 xpi.eb 0 1
vh17 h17 0 {v_hold0}
rha17 h17 xpi.e 1e12
rhb17 h17 xpi.eb 1e12
vp17 p17 0 {v_hold0}
rpa17 p17 pi_out 1e12
rpb17 p17 pi_out_b 1e12
rxa17 h17 pi_out 1e12
rxb17 h17 pi_out_b 1e12
eia17 ia17 0 xpi.e 0 1
eoa17 oa17 0 pi_out 0 1
eob17 ob17 0 pi_out_b 0 1
vp18 p18 0 {v_hold0}
rpa18 p18 xpd.mid_p 1e12
rpb18 p18 xpd.mid_n 1e12
eoa18 oa18 0 xpd.mid_p 0 1

* every node 1 GOhm to ground: clkbuf's trim capacitors behind switches that are off (or a pfet switch
* whose node sits below its threshold) are otherwise floating at DC, and the DC sweep of clkbuf's first
* stage failed to converge where n1 neared a rail (typical, sp held at 1.205 V)
.options rshunt=1e9
.control
set num_threads=1
* ---- the path running, every hold off: each node's slope at its crossing of its stage's switching level
save oa1 ob1 ia1 oa2 ob2 ia2 oa3 ob3 ia3 oa4 ob4 ia4 oa5 ob5 ia5 oa6 ob6 ia6 oa7 ob7 ia7 oa8 ob8 ia8 oa9 ob9 ia9
save oa11 ob11 ia11 oa12 ob12 ia12 oa13 ob13 ia13 oa14 ob14 ia14 oa15 ob15 ia15 oa16 ob16 ia16 oa17 ob17 ia17
tran 1p 12n 0 2p
set tplot = $curplot
$ the operating points, sweeps and noise runs below save every vector (a noise run saves nothing under a save list)
delete all
alter vrst_dc dc = $&vdd_c
set s_rx_a = 0
set s_rx_b = 0
set s_rx_ao = 0
set s_rx_bo = 0
set s_pi_a = 0
set s_pi_b = 0
set s_pi_ao = 0
set s_pi_bo = 0
set sm_rx_a = 0
set sm_rx_b = 0
set sm_pi_a = 0
set sm_pi_b = 0
set sx_rx_a = 0
set sx_rx_b = 0
set sx_pi_a = 0
set sx_pi_b = 0
set vm14 = 0
$ predrv's first stage's switching level (its outputs are level 17's pin): pi_out / pi_out_b held and swept
alter rpa17 = 1e-3
alter rpb17 = 1e-3
dc vp17 0.7 1.05 2.5m
meas dc vm18 when v(oa18)=v(oa17)
set vm18 = "$&vm18"
echo "v_sw_18 = $vm18"
alter rpa17 = 1e12
alter rpb17 = 1e12
set vmnext = 0
foreach lv 9 8 7 6 5 4 3 2 1 17 16 15 14 13 12 11
  $ the pin: the next stage's outputs at that stage's switching level (level 12: the a stage's, past the mixer)
  let pl = $lv + 1
  if $lv = 12
    let pl = 14
  end
  set plv = "$&pl"
  if $lv = 9
    set plv = 0
  end
  if $lv = 17
    set vmnext = $vm18
  end
  $ the stage after the pin has its outputs pinned at 0 V (none past ck, nor past predrv's first stage)
  let pl2 = $plv + 1
  set pl2v = "$&pl2"
  if $plv = 9
    set pl2v = 0
  end
  if $plv = 18
    set pl2v = 0
  end
  if $plv = 0
    set pl2v = 0
  end
  $ receive levels after the first: clkrx's first-stage outputs held at 0.3 V, so that the path before
  $ the held input sits at its rails (clkrx self-biases at its trip point and leaves every stage after
  $ it near its own)
  set upv = 0
  if $lv > 1
    if $lv < 10
      set upv = 1
    end
  end
  $ the edge on the sampling path (ck rising, ck_b rising; out rising, out_b rising): 1 rising, 0 falling
  let isr = 0
  if $lv = 1
    let isr = 1
  end
  if $lv = 3
    let isr = 1
  end
  if $lv = 5
    let isr = 1
  end
  if $lv = 7
    let isr = 1
  end
  if $lv = 9
    let isr = 1
  end
  if $lv = 12
    let isr = 1
  end
  if $lv = 13
    let isr = 1
  end
  if $lv = 15
    let isr = 1
  end
  if $lv = 17
    let isr = 1
  end
  set isrv = "$&isr"
  $ a stage with a cross-coupled pair on its outputs (levels 8, 9, 15, 16) is measured one side at a
  $ time, the other side's output tied to the hold: pass 1 side a, pass 2 side b; any other stage both at once
  let npr = 0
  if $lv = 8
    let npr = 1
  end
  if $lv = 9
    let npr = 1
  end
  if $lv = 15
    let npr = 1
  end
  if $lv = 16
    let npr = 1
  end
  set nprv = "$&npr"
  alter rha$lv = 1e-3
  alter rhb$lv = 1e-3
  if $plv > 0
    alter vp$plv dc = $vmnext
    alter rpa$plv = 1e-3
    alter rpb$plv = 1e-3
  end
  if $pl2v > 0
    alter vp$pl2v dc = 0
    alter rpa$pl2v = 1e-3
    alter rpb$pl2v = 1e-3
  end
  if $upv = 1
    alter vh1 dc = 0.3
    alter rha1 = 1e-3
    alter rhb1 = 1e-3
  end
  foreach ps 1 2
  let dops = 1
  if $nprv = 0
    if $ps = 2
      let dops = 0
    end
  end
  set dopsv = "$&dops"
  if $dopsv = 1
  if $nprv = 1
    if $ps = 1
      alter rxb$lv = 1e-3
    else
      alter rxb$lv = 1e12
      alter rxa$lv = 1e-3
    end
  end
  if $lv = 13
    set vmv = $vm14
  else
    dc vh$lv 0.7 1.05 2.5m
    if $ps = 1
      meas dc vm when v(oa$lv)=v(ia$lv)
    else
      meas dc vm when v(ob$lv)=v(ia$lv)
    end
    set vmv = "$&vm"
  end
  if $lv = 14
    set vm14 = $vmv
  end
  alter vh$lv dc = $vmv
  op
  let voa = v(oa$lv)
  let vob = v(ob$lv)
  echo "v_sw_p$ps$lv = $vmv"
  echo "v_op_a_p$ps$lv = $&voa"
  echo "v_op_b_p$ps$lv = $&vob"
  foreach si 1 2
    if $si = 1
      set sd = a
    else
      set sd = b
    end
    let dosd = 1
    if $nprv = 1
      if $si = 1
        if $ps = 2
          let dosd = 0
        end
      else
        if $ps = 1
          let dosd = 0
        end
      end
    end
    set dosdv = "$&dosd"
    if $dosdv = 1
    noise v(o$sd$lv) vsp dec 20 1e4 1e11
    setplot previous
    let fr = frequency
    let sf = onoise_spectrum*onoise_spectrum*frequency
    let n = length(fr)
    let lf = ln(fr)
    let dl = lf[1,n-1] - lf[0,n-2]
    let mid = (sf[1,n-1] + sf[0,n-2])/2
    let fu = fr[1,n-1]
    let m_hi = fu le 1.0001e10
    let m_lo = fu ge 0.9999e6
    let vn = sqrt(mean(dl*mid*m_hi)*(n-1))*1e6
    let vn_m = sqrt(mean(dl*mid*m_hi*m_lo)*(n-1))*1e6
    let vn_x = sqrt(mean(dl*mid)*(n-1))*1e6
    set vnv = "$&vn"
    set vnmv = "$&vn_m"
    set vnxv = "$&vn_x"
    echo "vn_uv_$sd$lv = $&vn"
    echo "vn_1m_uv_$sd$lv = $&vn_m"
    echo "vn_100g_uv_$sd$lv = $&vn_x"
    setplot $tplot
    let dv = deriv(v(o$sd$lv))
    meas tran tr1 when v(o$sd$lv)=$vmv rise=1 td=8n
    meas tran tr2 when v(o$sd$lv)=$vmv rise=2 td=8n
    meas tran tr3 when v(o$sd$lv)=$vmv rise=3 td=8n
    meas tran tf1 when v(o$sd$lv)=$vmv fall=1 td=8n
    meas tran tf2 when v(o$sd$lv)=$vmv fall=2 td=8n
    meas tran tf3 when v(o$sd$lv)=$vmv fall=3 td=8n
    meas tran sr1 find dv at=$&tr1
    meas tran sr2 find dv at=$&tr2
    meas tran sr3 find dv at=$&tr3
    meas tran sf1 find dv at=$&tf1
    meas tran sf2 find dv at=$&tf2
    meas tran sf3 find dv at=$&tf3
    let srr = (sr1 + sr2 + sr3)/3*1e-9
    let srf = -(sf1 + sf2 + sf3)/3*1e-9
    echo "sr_rise_v_per_ns_$sd$lv = $&srr"
    echo "sr_fall_v_per_ns_$sd$lv = $&srf"
    $ jitter in ps: noise in uV over slope in V/ns is fs; / 1000 is ps
    let jr = $vnv/srr/1000
    let jf = $vnv/srf/1000
    let jm = $vnmv/srr/1000
    let jx = $vnxv/srr/1000
    if $isrv = 0
      let jm = $vnmv/srf/1000
      let jx = $vnxv/srf/1000
    end
    echo "jit_rise_ps_$sd$lv = $&jr"
    echo "jit_fall_ps_$sd$lv = $&jf"
    let jon = jr*$isrv + jf*(1-$isrv)
    let jof = jf*$isrv + jr*(1-$isrv)
    echo "jit_ps_$sd$lv = $&jon"
    if $lv < 10
      if $si = 1
        let acc = $s_rx_a + jon^2
        set s_rx_a = "$&acc"
        let acc = $s_rx_ao + jof^2
        set s_rx_ao = "$&acc"
        let acc = $sm_rx_a + jm^2
        set sm_rx_a = "$&acc"
        let acc = $sx_rx_a + jx^2
        set sx_rx_a = "$&acc"
      else
        let acc = $s_rx_b + jon^2
        set s_rx_b = "$&acc"
        let acc = $s_rx_bo + jof^2
        set s_rx_bo = "$&acc"
        let acc = $sm_rx_b + jm^2
        set sm_rx_b = "$&acc"
        let acc = $sx_rx_b + jx^2
        set sx_rx_b = "$&acc"
      end
    else
      if $si = 1
        let acc = $s_pi_a + jon^2
        set s_pi_a = "$&acc"
        let acc = $s_pi_ao + jof^2
        set s_pi_ao = "$&acc"
        let acc = $sm_pi_a + jm^2
        set sm_pi_a = "$&acc"
        let acc = $sx_pi_a + jx^2
        set sx_pi_a = "$&acc"
      else
        let acc = $s_pi_b + jon^2
        set s_pi_b = "$&acc"
        let acc = $s_pi_bo + jof^2
        set s_pi_bo = "$&acc"
        let acc = $sm_pi_b + jm^2
        set sm_pi_b = "$&acc"
        let acc = $sx_pi_b + jx^2
        set sx_pi_b = "$&acc"
      end
    end
    end
  end
  end
  end
  alter rxa$lv = 1e12
  alter rxb$lv = 1e12
  alter rha$lv = 1e12
  alter rhb$lv = 1e12
  if $plv > 0
    alter rpa$plv = 1e12
    alter rpb$plv = 1e12
  end
  if $pl2v > 0
    alter rpa$pl2v = 1e12
    alter rpb$pl2v = 1e12
  end
  if $upv = 1
    alter rha1 = 1e12
    alter rhb1 = 1e12
  end
  set vmnext = $vmv
end
let t = sqrt($s_rx_a)
echo "jit_rx_ck_rise_ps = $&t"
let t = sqrt($s_rx_b)
echo "jit_rx_ckb_rise_ps = $&t"
let t = sqrt($s_rx_ao)
echo "jit_rx_ck_fall_ps = $&t"
let t = sqrt($s_rx_bo)
echo "jit_rx_ckb_fall_ps = $&t"
let t = sqrt($sm_rx_a)
echo "jit_rx_ck_rise_1m_ps = $&t"
let t = sqrt($sm_rx_b)
echo "jit_rx_ckb_rise_1m_ps = $&t"
let t = sqrt($sx_rx_a)
echo "jit_rx_ck_rise_100g_ps = $&t"
let t = sqrt($sx_rx_b)
echo "jit_rx_ckb_rise_100g_ps = $&t"
let t = sqrt($s_pi_a)
echo "jit_pi_out_rise_ps = $&t"
let t = sqrt($s_pi_b)
echo "jit_pi_outb_rise_ps = $&t"
let t = sqrt($s_pi_ao)
echo "jit_pi_out_fall_ps = $&t"
let t = sqrt($s_pi_bo)
echo "jit_pi_outb_fall_ps = $&t"
let t = sqrt($sm_pi_a)
echo "jit_pi_out_rise_1m_ps = $&t"
let t = sqrt($sm_pi_b)
echo "jit_pi_outb_rise_1m_ps = $&t"
let t = sqrt($sx_pi_a)
echo "jit_pi_out_rise_100g_ps = $&t"
let t = sqrt($sx_pi_b)
echo "jit_pi_outb_rise_100g_ps = $&t"
rusage all
.endc
.end
