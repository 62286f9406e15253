clkbuf step bench: every single step of the delay code 0..15..0 on the running clock, landing at varying clock phases: shortest high and low phases, edge counts, largest period change. Run: python -m gapcap.runbench benches/clkbuf_step_tb.sp --corner typical
* What is measured
*   The loads and the clock of benches/clkbuf_dly_tb.sp (the present clkrx at 250 mV per side, the
*   spine from clkdly at shared code 0, the drawn slicer's extraction, a deser1to4 pin and
*   div4 on ck and ck_b). The code steps by one every 3.3 ns: up 0 -> 15 from 10 ns, then down
*   15 -> 0 (7 -> 8 at 33.1 ns, 8 -> 7 at 82.6 ns); the changes fall at clock phases 0.3 ns apart,
*   so each of ten phases of the 1 ns clock is hit by three changes. The design rule is one step at
*   least 32 ns apart; 3.3 ns is more than the block needs to settle (one clock cycle).
*   From 9 ns (code 0, settled) to 111 ns (code 0 again), for ck and for ck_b at vdd/2:
*     min_high_ps_ck, min_low_ps_ck (and _ckb)   the shortest high and low phase
*     max_period_change_ps_ck (and _ckb)         the largest |period - 1 ns|, rising to rising edge
*     edges_ck, edges_ckb, edges_in               rising edges counted from the edge that follows
*                                                 in's first rising edge after 9 ns to the one that
*                                                 follows in's last rising edge before 109 ns (ck_b's
*                                                 from in_b's edges half a period after those)
*     edge_error                                  |edges_ck - edges_in| + |edges_ckb - edges_in|
* Good: min high and low phases at least 458 ps (the drawn slicer's slowest clk->q, 358 ps at slow,
*   plus 100 ps); edge_error = 0; max_period_change about one step of the code (at most 25 ps).

.include spice/clkrx.spice
.include spice/clkdly.spice
.include spice/clkbuf.spice
.include spice/div4.spice
.include spice/slicer.spice

.param swing=0.25 cm=1.1 tr_in=80p

vdd_rx vdd_rx 0 {vdd}
vdd_sp vdd_sp 0 {vdd}
vdd_buf vdd_buf 0 {vdd}
vdd_div vdd_div 0 {vdd}

* low-swing forwarded clock: in_p rises at 0.5 ns + k ns; the step in series holds both sides at
* the common mode until the first edge (clkrx's self-bias loop is slow: 17 ns open loop)
vsp src_p0 0 pulse({cm-swing/2} {cm+swing/2} 0.5n {tr_in} {tr_in} {0.5n-tr_in} 1n)
vsn src_n0 0 pulse({cm+swing/2} {cm-swing/2} 0.5n {tr_in} {tr_in} {0.5n-tr_in} 1n)
vstp src_p src_p0 pwl(0 {swing/2} 0.5n {swing/2} {0.5n+tr_in} 0)
vstn src_n src_n0 pwl(0 {-swing/2} 0.5n {-swing/2} {0.5n+tr_in} 0)
rsp src_p in_p 100
rsn src_n in_n 100
cpad_p in_p 0 150f
cpad_n in_n 0 150f
xrx in_p in_n rx_out rx_out_b vdd_rx 0 clkrx

* the spine: clkdly at shared code 0 (its 31 unit lines low) drives in / in_b, with the spine's estimated
* load inside it (60 fF of wire, the other 15 bits' clkbuf inputs); in follows in_p
xcdly rx_out rx_out_b 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 in in_b vdd_sp 0 clkdly

* the delay code: 0 -> 1 -> ... -> 15 -> 14 -> ... -> 0, one step every 3.3 ns from 10 ns (50 ps ramps,
* behind 1 kohm); against the 1 ns clock the 30 changes land at 10 phases 0.3 ns apart
vdly0 dly0_src 0 pwl(0 0 10.00n {0*vdd} 10.05n {1*vdd} 13.30n {1*vdd} 13.35n {0*vdd} 16.60n {0*vdd} 16.65n {1*vdd} 19.90n {1*vdd} 19.95n {0*vdd} 23.20n {0*vdd} 23.25n {1*vdd} 26.50n {1*vdd} 26.55n {0*vdd} 29.80n {0*vdd} 29.85n {1*vdd} 33.10n {1*vdd} 33.15n {0*vdd} 36.40n {0*vdd} 36.45n {1*vdd} 39.70n {1*vdd} 39.75n {0*vdd} 43.00n {0*vdd} 43.05n {1*vdd} 46.30n {1*vdd} 46.35n {0*vdd} 49.60n {0*vdd} 49.65n {1*vdd} 52.90n {1*vdd} 52.95n {0*vdd} 56.20n {0*vdd} 56.25n {1*vdd} 59.50n {1*vdd} 59.55n {0*vdd} 62.80n {0*vdd} 62.85n {1*vdd} 66.10n {1*vdd} 66.15n {0*vdd} 69.40n {0*vdd} 69.45n {1*vdd} 72.70n {1*vdd} 72.75n {0*vdd} 76.00n {0*vdd} 76.05n {1*vdd} 79.30n {1*vdd} 79.35n {0*vdd} 82.60n {0*vdd} 82.65n {1*vdd} 85.90n {1*vdd} 85.95n {0*vdd} 89.20n {0*vdd} 89.25n {1*vdd} 92.50n {1*vdd} 92.55n {0*vdd} 95.80n {0*vdd} 95.85n {1*vdd} 99.10n {1*vdd} 99.15n {0*vdd} 102.40n {0*vdd} 102.45n {1*vdd} 105.70n {1*vdd} 105.75n {0*vdd})
vdly1 dly1_src 0 pwl(0 0 13.30n {0*vdd} 13.35n {1*vdd} 19.90n {1*vdd} 19.95n {0*vdd} 26.50n {0*vdd} 26.55n {1*vdd} 33.10n {1*vdd} 33.15n {0*vdd} 39.70n {0*vdd} 39.75n {1*vdd} 46.30n {1*vdd} 46.35n {0*vdd} 52.90n {0*vdd} 52.95n {1*vdd} 62.80n {1*vdd} 62.85n {0*vdd} 69.40n {0*vdd} 69.45n {1*vdd} 76.00n {1*vdd} 76.05n {0*vdd} 82.60n {0*vdd} 82.65n {1*vdd} 89.20n {1*vdd} 89.25n {0*vdd} 95.80n {0*vdd} 95.85n {1*vdd} 102.40n {1*vdd} 102.45n {0*vdd})
vdly2 dly2_src 0 pwl(0 0 19.90n {0*vdd} 19.95n {1*vdd} 33.10n {1*vdd} 33.15n {0*vdd} 46.30n {0*vdd} 46.35n {1*vdd} 69.40n {1*vdd} 69.45n {0*vdd} 82.60n {0*vdd} 82.65n {1*vdd} 95.80n {1*vdd} 95.85n {0*vdd})
vdly3 dly3_src 0 pwl(0 0 33.10n {0*vdd} 33.15n {1*vdd} 82.60n {1*vdd} 82.65n {0*vdd})
rdly0 dly0_src dly0 1k
rdly1 dly1_src dly1 1k
rdly2 dly2_src dly2 1k
rdly3 dly3_src dly3 1k

xdut in in_b dly0 dly1 dly2 dly3 ck ck_b vdd_buf 0 clkbuf
* the two slicers' clock pins: the drawn slicer itself, as spice/lane_rx.spice places it (even on
*   ck, odd on ck_b, own supply, trim code 000000); inputs at 1.1 V common mode with 100 mV
*   across; q and q_b each drive the deserialiser's input inverter (0.42/0.84 um) and 2 fF of wire
vdd_slc vdd_slc 0 {vdd}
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
vrst rst 0 pwl(0 {vdd} 4.2n {vdd} 4.23n 0)
xdiv ck ck_b rst ck250 ck250_b vdd_div 0 div4
cl250 ck250 0 10f
cl250b ck250_b 0 10f

.control
set num_threads=1
save in in_b ck ck_b vdd_buf
tran 4p 111n
let vhh = v(vdd_buf)[0]/2
set vhs = "$&vhh"
$ in's rising edges from the first after 9 ns to the last before 109 ns
meas tran t_in1 when v(in)=$vhs rise=1 td=9n
let t = t_in1
let nin = 1
let tlast = t_in1
while t < 108n
  meas tran tn when v(in)=$vhs rise=1 td=$&t
  if tn < 109n
    let nin = nin + 1
    let tlast = tn
  end
  let t = tn + 0.1n
end
echo "edges_in = $&nin"
let err = 0
let nsig = 0
foreach sig ck ck_b
  if nsig = 0
    set sfx = "ck"
    set inp = "in"
  else
    set sfx = "ckb"
    set inp = "in_b"
  end
  $ the edge of this output that follows its input's first and last counted rising edges (for ck_b,
  $ in_b's rising edges half a period after in's first and last counted ones)
  if nsig = 0
    meas tran ti1 when v($inp)=$vhs rise=1 td=9n
    let t0 = tlast - 0.6n
  else
    meas tran ti1 when v($inp)=$vhs rise=1 td=$&t_in1
    let t0 = tlast
  end
  meas tran tc1 when v($sig)=$vhs rise=1 td=$&ti1
  meas tran til when v($inp)=$vhs rise=1 td=$&t0
  meas tran tcl when v($sig)=$vhs rise=1 td=$&til
  let tr = tc1
  let n = 1
  let hmin = 1
  let lmin = 1
  let pmax = 0
  while tr < tcl - 0.05n
    meas tran tf when v($sig)=$vhs fall=1 td=$&tr
    meas tran tr2 when v($sig)=$vhs rise=1 td=$&tf
    let hi = tf - tr
    let lo = tr2 - tf
    let pd = abs(tr2 - tr - 1n)
    if hi < hmin
      let hmin = hi
    end
    if lo < lmin
      let lmin = lo
    end
    if pd > pmax
      let pmax = pd
    end
    let n = n + 1
    let tr = tr2
  end
  let hps = hmin*1e12
  let lps = lmin*1e12
  let pps = pmax*1e12
  echo "min_high_ps_$sfx = $&hps"
  echo "min_low_ps_$sfx = $&lps"
  echo "max_period_change_ps_$sfx = $&pps"
  echo "edges_$sfx = $&n"
  let err = err + abs(n - nin)
  let nsig = nsig + 1
end
echo "edge_error = $&err"
.endc
.end
