clkspine bench: clkrx's out to the far bit's spine input, crossing skew, far-end edge, energy, supply sensitivity. Run: python -m gapcap.runbench benches/clkspine_tb.sp --corner typical
* What is measured
*   A 1 GHz forwarded clock of swing (250 mV) per side at a 1.1 V common mode (pulse, 80 ps ramps, behind
*   100 ohm, 150 fF of pad on each line) into clkrx, whose out/out_b drive clkspine. The spine carries
*   its own load estimate (its header); outside it, div4 at spc/spc_b (the real block, rst low) and the
*   lane's own bit's clkbuf input at the far end out/out_b, an inverter 0.6/1.5 um a phase into 2 fF.
*   Supplies: vdd_rx (clkrx), vdd_sp (clkspine), vdd (div4, the far inverters).
*   Times at vdd/2, read from 10 ns on over 6 periods (mean of the rising and the falling edges):
*     d_spine       clkrx's out to the far end's out, and out_b's likewise, averaged (the target: at
*                   most 100 ps at typical)
*     d_spc         clkrx's out to spc, the driver's node (where div4 takes the spine)
*     d_line        the line's crossing (in_p - in_n = 0) to the far end's out, for the path's total
*     skew_far      the largest |out rising - out_b falling| and |out falling - out_b rising|
*     edge_far      20..80 % of out and out_b at the far end, rising and falling, the largest
*     duty_far      out's high time over its period
*     e_spine       clkspine's supply energy, pJ/ns
*   Supply sensitivity: the same transient with vdd_sp 20 mV above and below its value, and again with
*   vdd_rx and vdd_sp moved together: sens_spine_ps_per_mv = (d(-20 mV) - d(+20 mV)) / 40 mV of d_spine
*   (clkspine's supply alone) and sens_path_ps_per_mv of d_line (clkrx's and clkspine's supplies).
* Good: d_spine <= 100 ps at typical, edge_far about 60..80 ps, skew_far a few ps.
* Last runs (python -m gapcap.runbench benches/clkspine_tb.sp --corner C [--temp T], schematic; the table
*   with its reading is in spice/clkspine.spice's header; the four-stage driver): d_spine 197.0 ps at
*   typical (150.4 fast, 249.5 slow, 240.2 slow_cold), edge_far 65.0 ps, skew_far 0.5 ps (4.2 at slow,
*   1.1 fast, 0.5 slow_cold; 4.5 at ff 105 C), e_spine 3.38 pJ/ns, sens_spine 0.128 ps/mV (0.171
*   slow), sens_path 0.236 ps/mV (0.356 slow, 0.511 slow_cold).

.include spice/clkrx.spice
.include spice/clkspine.spice
.include spice/div4.spice

.param swing=0.25 cm=1.1 tr_in=80p dv_sp=0 dv_rx=0

vdd vdd 0 {vdd}
vdd_rx vdd_rx 0 {vdd+dv_rx}
vdd_sp vdd_sp 0 {vdd+dv_sp}
vsp src_p 0 pulse({cm-swing/2} {cm+swing/2} 0.5n {tr_in} {tr_in} {0.5n-tr_in} 1n)
vsn src_n 0 pulse({cm+swing/2} {cm-swing/2} 0.5n {tr_in} {tr_in} {0.5n-tr_in} 1n)
rsp src_p in_p 100
rsn src_n in_n 100
cpad_p in_p 0 150f
cpad_n in_n 0 150f
xrx in_p in_n rxo rxo_b vdd_rx 0 clkrx
xdut rxo rxo_b spc spc_b out out_b vdd_sp 0 clkspine
xdiv spc spc_b 0 ck250 ck250_b vdd 0 div4
* the lane's own bit's clkbuf input at the far end: a small inverter a phase
xmcb_n cb out 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmcb_p cb out vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmcb_nb cb_b out_b 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmcb_pb cb_b out_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
ccb cb 0 2f
ccb_b cb_b 0 2f

.control
set num_threads=1
set dnom = 0
set dlnom = 0
$ runs: 1 nominal, 2 / 3 vdd_sp +20 / -20 mV, 4 / 5 vdd_sp and vdd_rx +20 / -20 mV
foreach run 1 2 3 4 5
  if $run = 2
    alterparam dv_sp = 0.02
    alterparam dv_rx = 0
  end
  if $run = 3
    alterparam dv_sp = -0.02
    alterparam dv_rx = 0
  end
  if $run = 4
    alterparam dv_sp = 0.02
    alterparam dv_rx = 0.02
  end
  if $run = 5
    alterparam dv_sp = -0.02
    alterparam dv_rx = -0.02
  end
  if $run > 1
    reset
  end
  save v(rxo) v(rxo_b) v(spc) v(out) v(out_b) v(in_p) v(in_n) i(vdd_sp) v(vdd_sp) v(vdd_rx)
  tran 2p 17n
  let vhr = v(vdd_rx)[0]/2
  let vhp = v(vdd_sp)[0]/2
  let v20 = v(vdd_sp)[0]*0.2
  let v80 = v(vdd_sp)[0]*0.8
  let vd = v(in_p) - v(in_n)
  let sd = 0
  let sc = 0
  let sl = 0
  let skmax = 0
  let edmax = 0
  let k = 0
  while k < 6
    let t0 = 10n + k*1n
    meas tran t_rr when v(rxo)=$&vhr rise=1 td=$&t0
    meas tran t_rf when v(rxo)=$&vhr fall=1 td=$&t_rr
    meas tran t_rbr when v(rxo_b)=$&vhr rise=1 td=$&t0
    meas tran t_rbf when v(rxo_b)=$&vhr fall=1 td=$&t_rbr
    meas tran t_or when v(out)=$&vhp rise=1 td=$&t_rr
    meas tran t_of when v(out)=$&vhp fall=1 td=$&t_rf
    meas tran t_obr when v(out_b)=$&vhp rise=1 td=$&t_rbr
    meas tran t_obf when v(out_b)=$&vhp fall=1 td=$&t_rbf
    meas tran t_cr when v(spc)=$&vhp rise=1 td=$&t_rr
    meas tran t_cf when v(spc)=$&vhp fall=1 td=$&t_rf
    meas tran t_lr when vd=0 rise=1 td=$&t0
    meas tran t_lf when vd=0 fall=1 td=$&t_lr
    meas tran t_olr when v(out)=$&vhp rise=1 td=$&t_lr
    meas tran t_olf when v(out)=$&vhp fall=1 td=$&t_lf
    let sd = sd + (t_or - t_rr + t_of - t_rf + t_obr - t_rbr + t_obf - t_rbf)/4
    let sc = sc + (t_cr - t_rr + t_cf - t_rf)/2
    let sl = sl + (t_olr - t_lr + t_olf - t_lf)/2
    $ crossing skew at the far end: out rising against out_b falling, out falling against out_b rising
    let tq = t_or - 250p
    meas tran t_sb1 when v(out_b)=$&vhp fall=1 td=$&tq
    let tq = t_of - 250p
    meas tran t_sb2 when v(out_b)=$&vhp rise=1 td=$&tq
    let sk = abs(t_or - t_sb1)
    if sk > skmax
      let skmax = sk
    end
    let sk = abs(t_of - t_sb2)
    if sk > skmax
      let skmax = sk
    end
    $ 20..80 % at the far end
    meas tran t_a when v(out)=$&v20 rise=1 td=$&t_rr
    meas tran t_b when v(out)=$&v80 rise=1 td=$&t_rr
    let e = t_b - t_a
    if e > edmax
      let edmax = e
    end
    meas tran t_a when v(out)=$&v80 fall=1 td=$&t_rf
    meas tran t_b when v(out)=$&v20 fall=1 td=$&t_rf
    let e = t_b - t_a
    if e > edmax
      let edmax = e
    end
    meas tran t_a when v(out_b)=$&v20 rise=1 td=$&t_rbr
    meas tran t_b when v(out_b)=$&v80 rise=1 td=$&t_rbr
    let e = t_b - t_a
    if e > edmax
      let edmax = e
    end
    meas tran t_a when v(out_b)=$&v80 fall=1 td=$&t_rbf
    meas tran t_b when v(out_b)=$&v20 fall=1 td=$&t_rbf
    let e = t_b - t_a
    if e > edmax
      let edmax = e
    end
    let k = k + 1
  end
  let dsp = sd/6*1e12
  let dspc = sc/6*1e12
  let dln = sl/6*1e12
  if $run = 1
    echo "d_spine_ps = $&dsp"
    echo "d_spc_ps = $&dspc"
    echo "d_line_ps = $&dln"
    let x = skmax*1e12
    echo "skew_far_ps = $&x"
    let x = edmax*1e12
    echo "edge_far_ps = $&x"
    meas tran t_h1 when v(out)=$&vhp rise=1 td=10n
    meas tran t_h2 when v(out)=$&vhp fall=1 td=$&t_h1
    meas tran t_h3 when v(out)=$&vhp rise=1 td=$&t_h2
    let x = (t_h2 - t_h1)/(t_h3 - t_h1)*100
    echo "duty_far_pct = $&x"
    meas tran i_sp avg i(vdd_sp) from=10n to=16n
    let x = -i_sp*v(vdd_sp)[0]*1e3
    echo "e_spine_pj_per_ns = $&x"
    set dnom = "$&dsp"
    set dlnom = "$&dln"
  end
  if $run = 2
    set d_sp_hi = "$&dsp"
  end
  if $run = 3
    set d_sp_lo = "$&dsp"
  end
  if $run = 4
    set d_all_hi = "$&dln"
  end
  if $run = 5
    set d_all_lo = "$&dln"
  end
  destroy all
end
let x = ($d_sp_lo - $d_sp_hi)/40
echo "sens_spine_ps_per_mv = $&x"
let x = ($d_all_lo - $d_all_hi)/40
echo "sens_path_ps_per_mv = $&x"
.endc
.end
