clkpath_droop bench: the forwarded clock's sampling instant after a 50 mV droop of each supply of the path, the transmit-side interpolator and the receive path. Run: python -m gapcap.runbench benches/clkpath_droop_tb.sp --corner typical
* What is measured
*   The sampling instant is ck's rising crossing of vdd/2 at the even slicer's pin (ck_b's at the odd
*   one's). Two parts of the clock path carry it, simulated side by side in this deck:
*   - Transmit: clkpi (the phase interpolator) at code 21, from the transmit die's quadrature clocks
*     through the clock distribution's last buffer (as benches/clkpi_tb.sp drives it), loaded by the
*     clock lane's predrv and capdrv (long-route codes) into rxterm. Its output's rising crossing is
*     the launch instant. predrv and capdrv are the data bits' own cells; on the transmit die they
*     share one transmit supply with the data's, so supply noise there moves the clock's and the
*     data's edges alike and leaves the sampling instant; the bench does not count them (the
*     supply-sensitivity line below says so).
*   - Receive: the clock line at the rx pads as clkpath_tb.sp gives it (complementary 250 mV
*     per side, 80 ps ramps, common mode 1.1 V, 100 ohm and 150 fF a pin) -> clkrx -> clkspine
*     (the spine's wire and the other 15 bits' inputs inside it; the lane's bit at its far end) ->
*     clkbuf at fine code 10 -> ck/ck_b, loaded by the drawn slicer pair (its C-only extraction,
*     which gapcap.runbench gives in place of spice/slicer.spice) and the deserialisers' clock pins;
*     div4 on the spine's driver node.
*   The two parts' instant errors add edge by edge (the launch's error crosses the line as a time
*   shift): err_k = (t_ck,k - t_ck,k quiet) + (t_pi,k - t_pi,k quiet).
* Supplies, each {vdd} with a droop step: vdd_pi (clkpi), vdd_tl (the transmit die's code register: clkpi's
*   code lines' high level), vdd_ck (clkrx), vdd_cd (clkspine and div4), vdd_cb (clkbuf), vdd_lg (the logic's
*   flip-flops: clkbuf's dt lines' high level); the circuit is benches/clkpath_noise_tb.sp's.
* Runs: each supply alone, then all together, stepped down by 50 mV (a 1 ns ramp at 20 ns), 40 ns: the mean
*   instant (ck rising, plus clkpi's out rising) over 10 edges from 28 ns less the mean over 10 edges from
*   8 ns: droop_<supply>_ps and droop_all_ps, and the sensitivity droop / 50 mV: sens_<supply>_ps_per_mv.
* Pass rule: none in this deck (the specification's figures are judged from what it prints).
.include spice/clkpi.spice
.include spice/predrv.spice
.include spice/capdrv.spice
.include spice/rxterm.spice
.include spice/clkrx.spice
.include spice/clkspine.spice
.include spice/clkbuf.spice
.include spice/div4.spice
.include spice/slicer.spice

.param t_dr=20n drp=0.05
.param d_pi=0 d_tl=0 d_ck=0 d_cd=0 d_cb=0 d_lg=0 d_all=0
.param swing=0.25 cm=1.1 tr_in=80p tr_ck=40p
.param pi_code=21 dly_code=10
.csparam vdd_c={vdd} pi_code={pi_code}

* ---- the supplies: {vdd} with a droop step each
vs_pi s_pi 0 pwl(0 {vdd} {t_dr} {vdd} {t_dr+1n} {vdd-(d_pi+d_all)*drp})
vs_tl s_tl 0 pwl(0 {vdd} {t_dr} {vdd} {t_dr+1n} {vdd-(d_tl+d_all)*drp})
vs_ck s_ck 0 pwl(0 {vdd} {t_dr} {vdd} {t_dr+1n} {vdd-(d_ck+d_all)*drp})
vs_cd s_cd 0 pwl(0 {vdd} {t_dr} {vdd} {t_dr+1n} {vdd-(d_cd+d_all)*drp})
vs_cb s_cb 0 pwl(0 {vdd} {t_dr} {vdd} {t_dr+1n} {vdd-(d_cb+d_all)*drp})
vs_lg s_lg 0 pwl(0 {vdd} {t_dr} {vdd} {t_dr+1n} {vdd-(d_lg+d_all)*drp})
v_pi vdd_pi s_pi 0
v_tl vdd_tl s_tl 0
v_ck vdd_ck s_ck 0
v_cd vdd_cd s_cd 0
v_cb vdd_cb s_cb 0
v_lg vdd_lg s_lg 0
* quiet supplies of what the bench does not count: the clock distribution's last buffer, the
* predriver and driver (one transmit supply with the data's), the slicers and the line's load
vq_tx vdd_tx 0 {vdd}
vq_rx vdd_rx 0 {vdd}

* ---- transmit: the quadrature clocks (benches/clkpi_tb.sp's drive), clkpi at pi_code
vgi gi 0 pulse({vdd} 0 {480p} {tr_ck} {tr_ck} {500p-tr_ck} 1n)
vgq gq 0 pulse({vdd} 0 {730p} {tr_ck} {tr_ck} {500p-tr_ck} 1n)
vgib gib 0 pulse({vdd} 0 {980p} {tr_ck} {tr_ck} {500p-tr_ck} 1n)
vgqb gqb 0 pulse({vdd} 0 {1230p} {tr_ck} {tr_ck} {500p-tr_ck} 1n)
xmbi_n i gi 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbi_p i gi vdd_tx vdd_tx sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmbq_n q gq 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbq_p q gq vdd_tx vdd_tx sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmbib_n i_b gib 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbib_p i_b gib vdd_tx vdd_tx sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmbqb_n q_b gqb 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbqb_p q_b gqb vdd_tx vdd_tx sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
cw_i i 0 10f
cw_q q 0 10f
cw_ib i_b 0 10f
cw_qb q_b 0 10f
* clkpi's code lines at code 21 (unit j takes phase floor((21 + j) / 16) mod 4: units 0..10 phase 1 (q),
* units 11..15 phase 2 (i_b)), each a register output on vdd_tl behind 1 kOhm
ru0p0 0 u0p0 1k
ru0p1 vdd_tl u0p1 1k
ru0p2 0 u0p2 1k
ru0p3 0 u0p3 1k
ru1p0 0 u1p0 1k
ru1p1 vdd_tl u1p1 1k
ru1p2 0 u1p2 1k
ru1p3 0 u1p3 1k
ru2p0 0 u2p0 1k
ru2p1 vdd_tl u2p1 1k
ru2p2 0 u2p2 1k
ru2p3 0 u2p3 1k
ru3p0 0 u3p0 1k
ru3p1 vdd_tl u3p1 1k
ru3p2 0 u3p2 1k
ru3p3 0 u3p3 1k
ru4p0 0 u4p0 1k
ru4p1 vdd_tl u4p1 1k
ru4p2 0 u4p2 1k
ru4p3 0 u4p3 1k
ru5p0 0 u5p0 1k
ru5p1 vdd_tl u5p1 1k
ru5p2 0 u5p2 1k
ru5p3 0 u5p3 1k
ru6p0 0 u6p0 1k
ru6p1 vdd_tl u6p1 1k
ru6p2 0 u6p2 1k
ru6p3 0 u6p3 1k
ru7p0 0 u7p0 1k
ru7p1 vdd_tl u7p1 1k
ru7p2 0 u7p2 1k
ru7p3 0 u7p3 1k
ru8p0 0 u8p0 1k
ru8p1 vdd_tl u8p1 1k
ru8p2 0 u8p2 1k
ru8p3 0 u8p3 1k
ru9p0 0 u9p0 1k
ru9p1 vdd_tl u9p1 1k
ru9p2 0 u9p2 1k
ru9p3 0 u9p3 1k
ru10p0 0 u10p0 1k
ru10p1 vdd_tl u10p1 1k
ru10p2 0 u10p2 1k
ru10p3 0 u10p3 1k
ru11p0 0 u11p0 1k
ru11p1 0 u11p1 1k
ru11p2 vdd_tl u11p2 1k
ru11p3 0 u11p3 1k
ru12p0 0 u12p0 1k
ru12p1 0 u12p1 1k
ru12p2 vdd_tl u12p2 1k
ru12p3 0 u12p3 1k
ru13p0 0 u13p0 1k
ru13p1 0 u13p1 1k
ru13p2 vdd_tl u13p2 1k
ru13p3 0 u13p3 1k
ru14p0 0 u14p0 1k
ru14p1 0 u14p1 1k
ru14p2 vdd_tl u14p2 1k
ru14p3 0 u14p3 1k
ru15p0 0 u15p0 1k
ru15p1 0 u15p1 1k
ru15p2 vdd_tl u15p2 1k
ru15p3 0 u15p3 1k
xpi i i_b q q_b
+ u0p0 u0p1 u0p2 u0p3 u1p0 u1p1 u1p2 u1p3 u2p0 u2p1 u2p2 u2p3 u3p0 u3p1 u3p2 u3p3
+ u4p0 u4p1 u4p2 u4p3 u5p0 u5p1 u5p2 u5p3 u6p0 u6p1 u6p2 u6p3 u7p0 u7p1 u7p2 u7p3
+ u8p0 u8p1 u8p2 u8p3 u9p0 u9p1 u9p2 u9p3 u10p0 u10p1 u10p2 u10p3 u11p0 u11p1 u11p2 u11p3
+ u12p0 u12p1 u12p2 u12p3 u13p0 u13p1 u13p2 u13p3 u14p0 u14p1 u14p2 u14p3 u15p0 u15p1 u15p2 u15p3
+ pi_out pi_out_b vdd_pi 0 clkpi
* the clock lane's predriver and driver at the long route's codes (cs 12, gm 6), into rxterm (rl 4)
xpdrv pi_out pi_out_b pd_p pd_n vdd_tx 0 predrv
xcdrv pd_p pd_n 0 0 vdd_tx vdd_tx 0 vdd_tx vdd_tx 0 tx_p tx_n vdd_tx 0 capdrv
ctx_p tx_p 0 1p
ctx_n tx_n 0 1p
xrt tx_p tx_n 0 0 vdd_rx vdd_rx 0 rxterm

* ---- receive: the clock line at the rx pads
vsp src_p 0 pulse({cm-swing/2} {cm+swing/2} 0.5n {tr_in} {tr_in} {0.5n-tr_in} 1n)
vsn src_n 0 pulse({cm+swing/2} {cm-swing/2} 0.5n {tr_in} {tr_in} {0.5n-tr_in} 1n)
rsp src_p in_p 100
rsn src_n in_n 100
cpad_p in_p 0 150f
cpad_n in_n 0 150f
xcrx in_p in_n cko cko_b vdd_ck 0 clkrx
xsp cko cko_b spc spc_b spine spine_b vdd_cd 0 clkspine
* clkbuf's fine code 10: dt1..dt10 high on the logic's supply, behind 1 kOhm (its flip-flops)
rdt1 vdd_lg dt1 1k
rdt2 vdd_lg dt2 1k
rdt3 vdd_lg dt3 1k
rdt4 vdd_lg dt4 1k
rdt5 vdd_lg dt5 1k
rdt6 vdd_lg dt6 1k
rdt7 vdd_lg dt7 1k
rdt8 vdd_lg dt8 1k
rdt9 vdd_lg dt9 1k
rdt10 vdd_lg dt10 1k
rdt11 0 dt11 1k
rdt12 0 dt12 1k
rdt13 0 dt13 1k
rdt14 0 dt14 1k
rdt15 0 dt15 1k
rdt16 0 dt16 1k
rdt17 0 dt17 1k
rdt18 0 dt18 1k
rdt19 0 dt19 1k
rdt20 0 dt20 1k
xbuf spine spine_b dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dt16 dt17 dt18 dt19 dt20
+ ck ck_b vdd_cb 0 clkbuf
* the slicer pair (the drawn slicer's extraction), inputs 100 mV apart, outputs into 2 fF each
vslc_p slc_p 0 1.15
vslc_n slc_n 0 1.05
xslicer_e slc_p slc_n ck 0 0 0 0 0 0 qs_e qs_e_b vdd_rx 0 slicer
xslicer_o slc_n slc_p ck_b 0 0 0 0 0 0 qs_o qs_o_b vdd_rx 0 slicer
cw_qs_e qs_e 0 2f
cw_qs_e_b qs_e_b 0 2f
cw_qs_o qs_o 0 2f
cw_qs_o_b qs_o_b 0 2f
cdes_e ck 0 2.2f
cdes_o ck_b 0 2.2f
vrst rst 0 pwl(0 0 4.2n 0 4.23n {vdd} 8.2n {vdd} 8.23n 0)
xdiv spc spc_b rst ck250 ck250_b vdd_cd 0 div4
.options reltol=5e-3 abstol=1e-12 vntol=1e-6 method=trap

.control
set num_threads=1                                  $ one thread a run
save v(ck) v(ck_b) v(pi_out) v(vdd_ck)
let vh = vdd_c/2
set vhs = "$&vh"
let n_e = 190                                      $ edges 10 .. 200 ns: rising crossings after 9.5 ns
$ ---- droop runs: each supply alone, then all; the instant's mean after the step less before it
foreach s pi tl ck cd cb lg all
  alterparam d_pi = 0
  alterparam d_tl = 0
  alterparam d_ck = 0
  alterparam d_cd = 0
  alterparam d_cb = 0
  alterparam d_lg = 0
  alterparam d_all = 0
  alterparam d_$s = 1
  reset
  tran 2p 40n 0 20p
  let sd = 0
  let k = 0
  while k lt 10
    let kk = k + 1
    meas tran ta when v(ck)=$vhs rise=$&kk td=8n
    meas tran tp when v(pi_out)=$vhs rise=$&kk td=8n
    meas tran tc when v(ck)=$vhs rise=$&kk td=28n
    meas tran tq when v(pi_out)=$vhs rise=$&kk td=28n
    $ each part's shift: the k-th edge after the step less the k-th before, less the whole periods
    let d_a = tc - ta
    let d_p = tq - tp
    let sd = sd + d_a - floor(d_a/1n + 0.5)*1n + d_p - floor(d_p/1n + 0.5)*1n
    let k = k + 1
  end
  let dr = sd/10*1e12
  let dsn = dr/50
  echo "droop_$s{}_ps = $&dr"
  echo "sens_$s{}_ps_per_mv = $&dsn"
  destroy all
end
echo "clkpath_droop_done = 1"
.endc
.end
