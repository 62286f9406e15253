clkbuf delay-trim bench: the 16 codes stepped on the running clock, delay, steps, skew, duty, edges, energy per code. Run: python -m gapcap.runbench benches/clkbuf_dly_tb.sp --corner typical
* What is measured
*   clkbuf fed as on the clock spine: the forwarded 1 GHz clock as a 250 mV peak-to-peak per side
*   pair (two complementary pulse sources, 80 ps ramps, common mode 1.1 V, behind 100 ohm each,
*   150 fF per pin for the pad and ESD) into the present clkrx; clkrx's outputs drive clkdly at
*   shared code 0 (on its own supply), whose outputs are the spine with its estimated load (60 fF of
*   wire and 15 other clkbuf inputs inside clkdly), and clkbuf's inputs hang on those nets. ck and ck_b are loaded as
*   in the lane: the drawn slicer itself on each (its C-only extraction, build/extracted/slicer.spice,
*   which gapcap.runbench puts in place of spice/slicer.spice), a deser1to4 clock pin (2.2 fF) on
*   each and div4 on both (reset for the first 4.2 ns; 10 fF on each ck250 output). Run it with the
*   default --netlist extracted.
* Method: one transient. The code starts at 0 and steps by one every 5 ns on the running clock
*   (each bit from a source with 50 ps ramps behind 1 kohm, changes at 14.27 ns + 5 ns x (C - 1)),
*   0 -> 1 -> ... -> 15. Code C is read in its own window, from 1.2 ns after the window opens
*   (9 ns + 5 ns x C; the edges read lie within the next 1.6 ns) and its energy over the 4 ns from
*   1 ns after the window opens (4 ns: a whole period of div4, whose clock pins draw a charge that
*   depends on its state). The step in series with each line source holds both sides at the common
*   mode until the first edge, so that clkrx's self-bias starts close to its running state.
*   For each code C, from clkbuf's input to its output, both at vdd/2:
*     dly_ck_rise_ps_cC   in rising to ck rising (the even slicer's edge)
*     dly_ck_fall_ps_cC   in falling to ck falling
*     dly_ckb_rise_ps_cC  in_b rising to ck_b rising (the odd slicer's edge)
*     dly_ckb_fall_ps_cC  in_b falling to ck_b falling
*     dly_ps_cC           the mean of the four
*     skew_ps_cC          the larger gap between ck and ck_b crossing vdd/2, at either edge
*     in_skew_ps_cC       the same gap between in and in_b (clkdly's own part)
*     duty_pct_cC         ck's high time over its period at vdd/2; in_duty_pct_cC the same of in
*     ck_rise_ps_cC, ck_fall_ps_cC  ck's 20..80 % edges; in_rise_ps_cC in's rising 20..80 % edge
*     e_clkbuf_pj_per_ns_cC  clkbuf's own supply over the 4 ns
*   Summary: step_min_ps / step_max_ps over the 15 steps of the mean delay; edge_step_min_ps /
*   edge_step_max_ps over the 15 steps of each of the four edges; range_ps (code 15 - code 0,
*   mean) and range_ui (UI = 500 ps); dnl_max_lsb (largest |step / mean step - 1|); monotonic
*   (1 when every step of every edge is positive, else 0); skew_max_ps, duty_min_pct /
*   duty_max_pct, ck_edge_max_ps (the slower of ck's two 20..80 % edges, worst code),
*   e_max_pj_per_ns over the codes.
* Good: monotonic = 1; edge_step_max_ps <= 25 at every corner; range_ps >= 100 at fast;
*   skew_max_ps < 5; duty 47..53 %; e_max_pj_per_ns <= 0.6 at typical; ck edges about 60 ps or
*   less at typical (the per-bit fine trim's targets).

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

* the delay code: 0 -> 15, one step every 5 ns on the running clock, 50 ps ramps, behind 1 kohm
vdly0 dly0_src 0 pwl(0 0 14.27n {0*vdd} 14.32n {1*vdd} 19.27n {1*vdd} 19.32n {0*vdd} 24.27n {0*vdd} 24.32n {1*vdd} 29.27n {1*vdd} 29.32n {0*vdd} 34.27n {0*vdd} 34.32n {1*vdd} 39.27n {1*vdd} 39.32n {0*vdd} 44.27n {0*vdd} 44.32n {1*vdd} 49.27n {1*vdd} 49.32n {0*vdd} 54.27n {0*vdd} 54.32n {1*vdd} 59.27n {1*vdd} 59.32n {0*vdd} 64.27n {0*vdd} 64.32n {1*vdd} 69.27n {1*vdd} 69.32n {0*vdd} 74.27n {0*vdd} 74.32n {1*vdd} 79.27n {1*vdd} 79.32n {0*vdd} 84.27n {0*vdd} 84.32n {1*vdd})
vdly1 dly1_src 0 pwl(0 0 19.27n {0*vdd} 19.32n {1*vdd} 29.27n {1*vdd} 29.32n {0*vdd} 39.27n {0*vdd} 39.32n {1*vdd} 49.27n {1*vdd} 49.32n {0*vdd} 59.27n {0*vdd} 59.32n {1*vdd} 69.27n {1*vdd} 69.32n {0*vdd} 79.27n {0*vdd} 79.32n {1*vdd})
vdly2 dly2_src 0 pwl(0 0 29.27n {0*vdd} 29.32n {1*vdd} 49.27n {1*vdd} 49.32n {0*vdd} 69.27n {0*vdd} 69.32n {1*vdd})
vdly3 dly3_src 0 pwl(0 0 49.27n {0*vdd} 49.32n {1*vdd})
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
save in in_b ck ck_b vdd_buf vdd_buf#branch
tran 2p 89.3n
let vhh = v(vdd_buf)[0]/2
set vhs = "$&vhh"
let v20 = vhh*0.4
let v80 = vhh*1.6
set dprev = "0"
set smin = "1e9"
set smax = "-1e9"
set emin = "1e9"
set emax = "-1e9"
set skmax = "0"
set dmin = "100"
set dmax = "0"
set edmax = "0"
set enmax = "0"
set d0 = "0"
set pr = "0"
set pf = "0"
set pbr = "0"
set pbf = "0"
let code = 0
while code < 16
  let tw = 9n + 5n*code + 1.2n
  meas tran t_ir when v(in)=$vhs rise=1 td=$&tw
  meas tran t_if when v(in)=$vhs fall=1 td=$&t_ir
  meas tran t_ibr when v(in_b)=$vhs rise=1 td=$&t_ir
  let t0 = t_ir - 0.3n
  meas tran t_ibf when v(in_b)=$vhs fall=1 td=$&t0
  meas tran t_cr when v(ck)=$vhs rise=1 td=$&t_ir
  meas tran t_cf when v(ck)=$vhs fall=1 td=$&t_if
  meas tran t_br when v(ck_b)=$vhs rise=1 td=$&t_ibr
  meas tran t_bf when v(ck_b)=$vhs fall=1 td=$&t_ibf
  $ ck_b's edges that cross ck's: ck_b falls with ck rising, rises with ck falling
  let t0 = t_cr - 0.3n
  meas tran t_bfx when v(ck_b)=$vhs fall=1 td=$&t0
  let t0 = t_cf - 0.3n
  meas tran t_brx when v(ck_b)=$vhs rise=1 td=$&t0
  meas tran t_cr2 when v(ck)=$vhs rise=2 td=$&t_ir
  meas tran t_ir2 when v(in)=$vhs rise=2 td=$&tw
  let dcr = (t_cr - t_ir)*1e12
  let dcf = (t_cf - t_if)*1e12
  let dbr = (t_br - t_ibr)*1e12
  let dbf = (t_bf - t_ibf)*1e12
  let dd = (dcr + dcf + dbr + dbf)/4
  let duty = (t_cf - t_cr)/(t_cr2 - t_cr)*100
  let induty = (t_if - t_ir)/(t_ir2 - t_ir)*100
  let sk1 = abs(t_cr - t_bfx)*1e12
  let sk2 = abs(t_cf - t_brx)*1e12
  let sk = sk1
  if sk2 > sk1
    let sk = sk2
  end
  let isk1 = abs(t_ir - t_ibf)*1e12
  let isk2 = abs(t_if - t_ibr)*1e12
  let isk = isk1
  if isk2 > isk1
    let isk = isk2
  end
  $ 20..80 % edges of ck (rising, falling) and of in (rising)
  let t0 = t_cr - 0.2n
  meas tran a1 when v(ck)=$&v20 rise=1 td=$&t0
  meas tran a2 when v(ck)=$&v80 rise=1 td=$&t0
  let ckr = (a2 - a1)*1e12
  let t0 = t_cf - 0.2n
  meas tran a1 when v(ck)=$&v80 fall=1 td=$&t0
  meas tran a2 when v(ck)=$&v20 fall=1 td=$&t0
  let ckf = (a2 - a1)*1e12
  let t0 = t_ir - 0.3n
  meas tran a1 when v(in)=$&v20 rise=1 td=$&t0
  meas tran a2 when v(in)=$&v80 rise=1 td=$&t0
  let inr = (a2 - a1)*1e12
  let te = 9n + 5n*code + 1n
  let te2 = te + 4n
  meas tran i_buf avg i(vdd_buf) from=$&te to=$&te2
  let e_buf = -i_buf*vhh*2*1e3
  set c = "$&code"
  echo "dly_ps_c$c = $&dd"
  echo "dly_ck_rise_ps_c$c = $&dcr"
  echo "dly_ck_fall_ps_c$c = $&dcf"
  echo "dly_ckb_rise_ps_c$c = $&dbr"
  echo "dly_ckb_fall_ps_c$c = $&dbf"
  echo "skew_ps_c$c = $&sk"
  echo "in_skew_ps_c$c = $&isk"
  echo "duty_pct_c$c = $&duty"
  echo "in_duty_pct_c$c = $&induty"
  echo "ck_rise_ps_c$c = $&ckr"
  echo "ck_fall_ps_c$c = $&ckf"
  echo "in_rise_ps_c$c = $&inr"
  echo "e_clkbuf_pj_per_ns_c$c = $&e_buf"
  if code > 0
    let st = dd - $dprev
    let a = $smin
    if st < a
      set smin = "$&st"
    end
    let a = $smax
    if st > a
      set smax = "$&st"
    end
    let es = dcr - $pr
    let a = $emin
    if es < a
      set emin = "$&es"
    end
    let a = $emax
    if es > a
      set emax = "$&es"
    end
    let es = dcf - $pf
    let a = $emin
    if es < a
      set emin = "$&es"
    end
    let a = $emax
    if es > a
      set emax = "$&es"
    end
    let es = dbr - $pbr
    let a = $emin
    if es < a
      set emin = "$&es"
    end
    let a = $emax
    if es > a
      set emax = "$&es"
    end
    let es = dbf - $pbf
    let a = $emin
    if es < a
      set emin = "$&es"
    end
    let a = $emax
    if es > a
      set emax = "$&es"
    end
  else
    set d0 = "$&dd"
  end
  let a = $skmax
  if sk > a
    set skmax = "$&sk"
  end
  let a = $dmin
  if duty < a
    set dmin = "$&duty"
  end
  let a = $dmax
  if duty > a
    set dmax = "$&duty"
  end
  let ed = ckr
  if ckf > ckr
    let ed = ckf
  end
  let a = $edmax
  if ed > a
    set edmax = "$&ed"
  end
  let a = $enmax
  if e_buf > a
    set enmax = "$&e_buf"
  end
  set dprev = "$&dd"
  set pr = "$&dcr"
  set pf = "$&dcf"
  set pbr = "$&dbr"
  set pbf = "$&dbf"
  let code = code + 1
end
let rng = $dprev - $d0
let rui = rng/500
let smn = $smin
let smx = $smax
let avgst = rng/15
let dn1 = abs(smx/avgst - 1)
let dn2 = abs(smn/avgst - 1)
let dnl = dn1
if dn2 > dn1
  let dnl = dn2
end
let emn = $emin
let mono = 0
if emn > 0
  let mono = 1
end
echo "step_min_ps = $smin"
echo "step_max_ps = $smax"
echo "edge_step_min_ps = $emin"
echo "edge_step_max_ps = $emax"
echo "range_ps = $&rng"
echo "range_ui = $&rui"
echo "dnl_max_lsb = $&dnl"
echo "monotonic = $&mono"
echo "skew_max_ps = $skmax"
echo "duty_min_pct = $dmin"
echo "duty_max_pct = $dmax"
echo "ck_edge_max_ps = $edmax"
echo "e_max_pj_per_ns = $enmax"
.endc
.end
