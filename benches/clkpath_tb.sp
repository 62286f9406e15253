clkpath bench: forwarded-clock receive path clkrx -> clkspine (the spine, its far end) -> clkbuf (fine code 0), div4 on the spine, D_rx, duty, skew, tdiv, energy, input capacitance. Run: python -m gapcap.runbench benches/clkpath_tb.sp --corner typical
* What is measured
*   The forwarded 1 GHz clock arrives as a low-swing differential pair: two complementary pulse
*   sources (80 ps ramps, common mode 1.1 V) behind 100 ohm each, with 150 fF on each pin for the
*   microbump pad and ESD. clkrx -> clkspine (the spine's wire and the other 15 bits' inputs inside it; this bit at its far end) ->
*   clkbuf (fine code 0) carry their lane loads, and div4 takes the spine at its driver (clkspine's spc/spc_b),
*   with the port's word-clock load inside it: on each of ck and ck_b
*   the drawn slicer itself (its C-only extraction, build/extracted/slicer.spice, which
*   gapcap.runbench puts in place of spice/slicer.spice; see the load's comment below) and a
*   deser1to4 clock pin (2.2 fF, measured at 1 GHz on deser1to4); clkbuf holds its own wire estimate on
*   each output.
*   c_slicer_clk_ff is the charge the even slicer's clock pin takes on ck's rising edge (100 ps
*   before its 50 % crossing to 400 ps after) over vdd, as benches/slicer_tb.sp reads cclk_ff.
*   Run it with the default --netlist extracted (with --netlist schematic the slicers are the
*   unwired schematic).
*   Three runs: 250 mV peak-to-peak per side (the figures without a suffix), 150 mV (_150mv)
*   and 350 mV (_350mv), at common mode 1.1 V; then 250 mV at common mode 0.95 V (_cm095)
*   and 1.25 V (_cm125), the ends of rxterm's range. D_rx is from the input crossing (in_p - in_n = 0) to ck at vdd/2,
*   rising and falling edges averaged; duty is ck's high time over its period at vdd/2;
*   ck_skew is the larger gap between ck and ck_b crossing vdd/2 at either edge; tdiv is from
*   the spine's rising edge at the driver (spc) to ck250 rising at vdd/2 (tdiv_ps;
*   ck250_pair_skew_ps: ck250_b's falling edge against it).
*   An AC run at 1 GHz about the operating point gives clkrx's input capacitance per side.
*   Energies per ns come from each block's own supply, averaged over 10 ns of clocking.
* Good: duty 47..53 %, ck_skew < 10 ps, cin_p_ff <= 15 fF, D_rx stated, tdiv stated.
* Temperature: the specification's block list asks clkrx for at most 0.1 UI of delay change between
*   -40 and 105 C at each process corner. Locked corners give ss at both ends (slow, slow_cold) and
*   ff at -40 (fast); the other points are design-time points of gapcap.runbench
*   (--corner typical --temp -40, --temp 105; --corner fast --temp 105).

.include spice/clkrx.spice
.include spice/clkspine.spice
.include spice/clkbuf.spice
.include spice/div4.spice
.include spice/slicer.spice

.param swing=0.25 cm=1.1 tr_in=80p

vdd_rx vdd_rx 0 {vdd}
vdd_buf vdd_buf 0 {vdd}
vdd_cd vdd_cd 0 {vdd}
vdd_div vdd_div 0 {vdd}

* low-swing forwarded clock: in_p rises at 0.5 ns + k ns
vsp src_p 0 pulse({cm-swing/2} {cm+swing/2} 0.5n {tr_in} {tr_in} {0.5n-tr_in} 1n) ac 1
vsn src_n 0 pulse({cm+swing/2} {cm-swing/2} 0.5n {tr_in} {tr_in} {0.5n-tr_in} 1n)
rsp src_p pad_p 100
rsn src_n pad_n 100
cpad_p pad_p 0 150f
cpad_n pad_n 0 150f
* zero-volt sources read the current into clkrx's input pins
vin_p pad_p in_p 0
vin_n pad_n in_n 0

xdut in_p in_n rx_out rx_out_b vdd_rx 0 clkrx
* the spine (its driver in the clock lane, its wire and the other 15 bits' inputs inside clkspine), then
* this bit's clkbuf at fine code 0 (its 20 thermometer lines low) at the spine's far end
xsp rx_out rx_out_b spc spc_b sp sp_b vdd_cd 0 clkspine
xbuf sp sp_b 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ck ck_b vdd_buf 0 clkbuf
* the two slicers' clock pins: the drawn slicer itself (the deck includes spice/slicer.spice, for
*   which gapcap.runbench gives the C-only extraction build/extracted/slicer.spice, as signoff
*   does), as spice/lane_rx.spice places it: the even one on ck, the odd one on ck_b, on a supply
*   of their own (vdd_slc), trim code 000000. Their inputs sit at the data line's common mode,
*   1.1 V, with 100 mV across them (the even slicer decides a 1 every cycle, the odd one a 0);
*   q and q_b each drive the deserialiser's input inverter (0.42/0.84 um) and 2 fF of wire.
vdd_slc vdd_slc 0 {vdd}
* a zero-volt source reads the current into the even slicer's clock pin
vslc_ck ck ck_slc_e 0
vslc_p slc_p 0 1.15
vslc_n slc_n 0 1.05
xslicer_e slc_p slc_n ck_slc_e 0 0 0 0 0 0 qs_e qs_e_b vdd_slc 0 slicer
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
vrst rst 0 pwl(0 0 4.2n 0 4.23n {vdd} 8.2n {vdd} 8.23n 0)
xdiv spc spc_b rst ck250 ck250_b vdd_div 0 div4

.control
set num_threads=1
$ input capacitance per side at 1 GHz about the operating point (in_p driven, in_n held by its source)
op
ac lin 1 1e9 1e9
let cin = abs(imag(i(vin_p)/v(in_p)))/(2*3.14159265*1e9)*1e15
echo "cin_p_ff = $&cin"
foreach sw 0.25 0.15 0.35
  alterparam swing=$sw
  reset
  tran 2p 24n
  let vhh = v(vdd_rx)[0]/2
  set vhs = "$&vhh"
  let vd = v(in_p) - v(in_n)
  meas tran t_ir when vd=0 rise=1 td=14n
  meas tran t_if when vd=0 fall=1 td=14n
  meas tran t_cr when v(ck)=$vhs rise=1 td=$&t_ir
  meas tran t_cf when v(ck)=$vhs fall=1 td=$&t_if
  meas tran t_cf1 when v(ck)=$vhs fall=1 td=$&t_cr
  meas tran t_cr2 when v(ck)=$vhs rise=2 td=$&t_ir
  meas tran t_bf when v(ck_b)=$vhs fall=1 td=$&t_ir
  meas tran t_br when v(ck_b)=$vhs rise=1 td=$&t_if
  meas tran t_br1 when v(ck_b)=$vhs rise=1 td=$&t_bf
  meas tran t_bf2 when v(ck_b)=$vhs fall=2 td=$&t_ir
  let d_r = (t_cr - t_ir)*1e12
  let d_f = (t_cf - t_if)*1e12
  let d_rx = (d_r + d_f)/2
  let duty = (t_cf1 - t_cr)/(t_cr2 - t_cr)*100
  let duty_b = (t_bf2 - t_br1)/(t_bf2 - t_bf)*100
  let sk1 = abs(t_cr - t_bf)*1e12
  let sk2 = abs(t_cf - t_br)*1e12
  let skew = sk1
  if sk2 > sk1
    let skew = sk2
  end
  $ tdiv: both ck250 edges against the spine's rising edge at the driver just before each
  meas tran t_4f when v(ck250)=$vhs fall=1 td=14n
  meas tran t_4r when v(ck250)=$vhs rise=1 td=14n
  let t0 = t_4f - 0.9n
  meas tran t_k4f when v(spc)=$vhs rise=1 td=$&t0
  let t0 = t_4r - 0.9n
  meas tran t_k4r when v(spc)=$vhs rise=1 td=$&t0
  meas tran t_4p when v(ck250)=$vhs rise=2 td=14n
  let t0 = t_4r - 0.5n
  meas tran t_4bf when v(ck250_b)=$vhs fall=1 td=$&t0
  let tdiv_f = (t_4f - t_k4f)*1e12
  let tdiv_r = (t_4r - t_k4r)*1e12
  let per250 = (t_4p - t_4r)*1e9
  let sk250 = abs(t_4bf - t_4r)*1e12
  meas tran i_rx avg i(vdd_rx) from=14n to=24n
  meas tran i_buf avg i(vdd_buf) from=14n to=24n
  meas tran i_cd avg i(vdd_cd) from=14n to=24n
  meas tran i_div avg i(vdd_div) from=14n to=24n
  let e_rx = -i_rx*vhh*2*1e3
  let e_buf = -i_buf*vhh*2*1e3
  let e_cd = -i_cd*vhh*2*1e3
  let e_div = -i_div*vhh*2*1e3
  let swv = $sw
  if swv > 0.3
    set sfx = "_350mv"
  else
    if swv < 0.2
      set sfx = "_150mv"
    else
      set sfx = ""
    end
  end
  echo "D_rx_ps$sfx = $&d_rx"
  echo "D_rx_rise_ps$sfx = $&d_r"
  echo "D_rx_fall_ps$sfx = $&d_f"
  echo "duty_pct$sfx = $&duty"
  echo "duty_b_pct$sfx = $&duty_b"
  echo "ck_skew_ps$sfx = $&skew"
  echo "tdiv_ps$sfx = $&tdiv_r"
  echo "tdiv_fall_ps$sfx = $&tdiv_f"
  echo "tdiv_rise_ps$sfx = $&tdiv_r"
  echo "ck250_period_ns$sfx = $&per250"
  echo "ck250_pair_skew_ps$sfx = $&sk250"
  echo "e_clkrx_pj_per_ns$sfx = $&e_rx"
  echo "e_clkbuf_pj_per_ns$sfx = $&e_buf"
  echo "e_clkspine_pj_per_ns$sfx = $&e_cd"
  echo "e_div4_pj_per_ns$sfx = $&e_div"
  $ ck edge, 20..80 % of vdd
  let v20 = vhh*0.4
  let v80 = vhh*1.6
  meas tran t_a when v(ck)=$&v20 rise=1 td=$&t_ir
  meas tran t_b when v(ck)=$&v80 rise=1 td=$&t_ir
  let ckr = (t_b - t_a)*1e12
  echo "ck_rise_2080_ps$sfx = $&ckr"
  $ clkspine's and clkbuf's own delays at code 0: clkrx output to the spine's far end, the spine to ck, at vdd/2
  meas tran t_or when v(rx_out)=$vhs rise=1 td=$&t_ir
  meas tran t_sr when v(sp)=$vhs rise=1 td=$&t_or
  let tcd = (t_sr - t_or)*1e12
  let tb = (t_cr - t_sr)*1e12
  echo "clkspine_delay_ps$sfx = $&tcd"
  echo "clkbuf_delay_ps$sfx = $&tb"
  $ the even slicer's clock pin: the charge it takes on ck's rising edge over vdd, as benches/slicer_tb.sp reads it
  let t1 = t_cr - 0.1n
  let t2 = t_cr + 0.4n
  meas tran q_slc integ i(vslc_ck) from=$&t1 to=$&t2
  let cslc = abs(q_slc)/(2*vhh)*1e15
  echo "c_slicer_clk_ff$sfx = $&cslc"
end
$ line common mode at the ends of rxterm's range, 250 mV per side
foreach cmv 0.95 1.25
  alterparam swing=0.25
  alterparam cm=$cmv
  reset
  tran 2p 24n
  let vhh = v(vdd_rx)[0]/2
  set vhs = "$&vhh"
  let vd = v(in_p) - v(in_n)
  meas tran t_ir when vd=0 rise=1 td=14n
  meas tran t_if when vd=0 fall=1 td=14n
  meas tran t_cr when v(ck)=$vhs rise=1 td=$&t_ir
  meas tran t_cf when v(ck)=$vhs fall=1 td=$&t_if
  meas tran t_cf1 when v(ck)=$vhs fall=1 td=$&t_cr
  meas tran t_cr2 when v(ck)=$vhs rise=2 td=$&t_ir
  let d_rx = ((t_cr - t_ir) + (t_cf - t_if))/2*1e12
  let duty = (t_cf1 - t_cr)/(t_cr2 - t_cr)*100
  let cmx = $cmv
  if cmx < 1
    set sfx = "_cm095"
  else
    set sfx = "_cm125"
  end
  echo "D_rx_ps$sfx = $&d_rx"
  echo "duty_pct$sfx = $&duty"
end
.endc
.end
