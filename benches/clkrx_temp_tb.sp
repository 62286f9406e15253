clkrx over temperature: line crossing to out at 250 and 150 mV, duty, skew, energy, idle current, input capacitance. Run: python -m gapcap.runbench benches/clkrx_temp_tb.sp --corner slow_cold (the six points: make clkrx-temp)
* What is measured
*   clkrx alone on its own supply (vdd_rx), at one corner or design-time point a run. The
*   forwarded 1 GHz clock comes as in benches/clkpath_tb.sp: two complementary pulse sources (80 ps
*   ramps, common mode 1.1 V) behind 100 ohm each, 150 fF on each pin for the microbump pad and
*   ESD, zero-volt sources reading the current into clkrx's input pins.
*   Load on each of out and out_b: clkspine's input stage, one inverter 2/4.8 um (W n/p, L 0.15, on
*   a supply of its own, vdd_ld, so its current is not counted as clkrx's), whose output carries
*   4 fF (about the gate of a like inverter and its wire); the 10 fF wire estimate from clkrx to
*   the next block is inside clkrx (cw_out, cw_out_b).
*   Operating point with the inputs at their common mode: supply current with no clock
*   (idle_ua), the self-biased gate node (v_bias_v). An AC run at 1 GHz about it gives the input
*   capacitance of in_p (cin_p_ff; in_n held by its source).
*   Transients at 250 mV (suffix _250mv) and 150 mV (_150mv) peak-to-peak per side: nset (20)
*   cycles of settling, then nmeas (4) cycles measured. Cycle k starts at k ns (in_p rises at
*   k + 0.5 ns). The line starts at its common mode (vst_p, vst_n below); what is left to settle is
*   the self-bias's large-signal shift, which settles on one side later than on the other: with 8
*   cycles the two sides' duty differed by up to 0.85 % (8 ps of skew) at slow_cold, with 16 by
*   0.2 %; with 20 and 40 cycles the figures agreed within 0.3 ps at typical and fast at 105 C
*   (design-time runs of this bench while sizing clkrx; at 350 mV, slow_cold, the skew still fell
*   from 7.4 to 6.2 ps between 20 and 40 cycles).
*     d_rx_ps: line crossing (in_p - in_n = 0) to out at vdd/2, the rising and the falling edge
*       each averaged over the nmeas cycles, then the two averaged (d_rx_rise_ps, d_rx_fall_ps
*       are printed too);
*     duty_pct / duty_b_pct: out's / out_b's high time over the period at vdd/2, first measured
*       cycle;
*     skew_ps: the larger gap between out and out_b crossing vdd/2 at either edge, first measured
*       cycle;
*     e_pj_per_ns: clkrx's own supply energy per ns over the nmeas cycles.
* Good (clkrx's block targets): between -40 and 105 C at each process (tt 1.8 V, ss 1.71 V, ff 1.89 V)
*   d_rx moves by at most 50 ps at each swing (aim 25 ps); d_rx as small as it can be at typical;
*   duty 47..53 %, skew < 5 ps, cin_p_ff <= 15 at every point.
* Points: --corner typical --temp -40 / --temp 105, --corner slow_cold (ss -40), --corner slow (ss
*   105), --corner fast (ff -40), --corner fast --temp 105; `make clkrx-temp` runs all six and
*   prints the change per process (gapcap.clkrx_temp).

.include spice/clkrx.spice

.param swing=0.25 cm=1.1 tr_in=80p

vdd_rx vdd_rx 0 {vdd}
vdd_ld vdd_ld 0 {vdd}

* low-swing forwarded clock: in_p rises at 0.5 ns + k ns
* (vst_p / vst_n: the line starts at its common mode, the operating point the AC coupling holds,
*   and makes a half step on the first edge: no start-up step for the self-bias loop to settle)
vsp src_p0 0 pulse({cm-swing/2} {cm+swing/2} 0.5n {tr_in} {tr_in} {0.5n-tr_in} 1n) ac 1
vsn src_n0 0 pulse({cm+swing/2} {cm-swing/2} 0.5n {tr_in} {tr_in} {0.5n-tr_in} 1n)
vst_p src_p src_p0 pwl(0 {swing/2} 0.5n {swing/2} {0.5n+tr_in} 0)
vst_n src_n src_n0 pwl(0 {-swing/2} 0.5n {-swing/2} {0.5n+tr_in} 0)
rsp src_p pad_p 100
rsn src_n pad_n 100
cpad_p pad_p 0 150f
cpad_n pad_n 0 150f
vin_p pad_p in_p 0
vin_n pad_n in_n 0

xdut in_p in_n out out_b vdd_rx 0 clkrx
* the next block's input (clkspine's first stage): one inverter 2/4.8 um on each output, its output 4 fF
xmld_n ld_o out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmld_p ld_o out vdd_ld vdd_ld sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmldb_n ld_ob out_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmldb_p ld_ob out_b vdd_ld vdd_ld sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
cld_o ld_o 0 4f
cld_ob ld_ob 0 4f

.control
set num_threads=1
op
let x = -i(vdd_rx)*1e6
echo "idle_ua = $&x"
let x = v(xdut.g_p)
echo "v_bias_v = $&x"
ac lin 1 1e9 1e9
let cin = abs(imag(i(vin_p)/v(in_p)))/(2*3.14159265*1e9)*1e15
echo "cin_p_ff = $&cin"
$ cycles of settling, then cycles measured
set nset = 20
set nmeas = 4
$ only the vectors the transients read
save v(in_p) v(in_n) v(out) v(out_b) v(vdd_rx) i(vdd_rx)
foreach sw 0.25 0.15
  alterparam swing=$sw
  reset
  let t_end = ($nset + $nmeas + 1)*1e-9
  tran 2p $&t_end 0 2p
  let nmeas = $nmeas
  let t_m0 = $nset*1e-9
  let t_m1 = ($nset + $nmeas)*1e-9
  let vhh = v(vdd_rx)[0]/2
  set vhs = "$&vhh"
  let vd = v(in_p) - v(in_n)
  let sr = 0
  let sf = 0
  let k = 0
  while k < nmeas
    let t0 = t_m0 + k*1e-9
    meas tran t_ir when vd=0 rise=1 td=$&t0
    meas tran t_if when vd=0 fall=1 td=$&t0
    meas tran t_or when v(out)=$vhs rise=1 td=$&t_ir
    meas tran t_of when v(out)=$vhs fall=1 td=$&t_if
    let sr = sr + (t_or - t_ir)
    let sf = sf + (t_of - t_if)
    let k = k + 1
  end
  let d_r = sr/nmeas*1e12
  let d_f = sf/nmeas*1e12
  let d_rx = (d_r + d_f)/2
  $ first measured cycle: duty of out and out_b, out/out_b crossing skew
  meas tran t_ir when vd=0 rise=1 td=$&t_m0
  meas tran t_if when vd=0 fall=1 td=$&t_m0
  meas tran t_or when v(out)=$vhs rise=1 td=$&t_ir
  meas tran t_of when v(out)=$vhs fall=1 td=$&t_or
  meas tran t_or2 when v(out)=$vhs rise=1 td=$&t_of
  meas tran t_bf when v(out_b)=$vhs fall=1 td=$&t_ir
  meas tran t_br when v(out_b)=$vhs rise=1 td=$&t_bf
  meas tran t_bf2 when v(out_b)=$vhs fall=1 td=$&t_br
  let duty = (t_of - t_or)/(t_or2 - t_or)*100
  let duty_b = (t_bf2 - t_br)/(t_bf2 - t_bf)*100
  let sk1 = abs(t_or - t_bf)*1e12
  let sk2 = abs(t_of - t_br)*1e12
  let skew = sk1
  if sk2 > sk1
    let skew = sk2
  end
  meas tran i_rx avg i(vdd_rx) from=$&t_m0 to=$&t_m1
  let e_rx = -i_rx*vhh*2*1e3
  let swv = $sw*1000
  echo "d_rx_ps_$&swv{}mv = $&d_rx"
  echo "d_rx_rise_ps_$&swv{}mv = $&d_r"
  echo "d_rx_fall_ps_$&swv{}mv = $&d_f"
  echo "duty_pct_$&swv{}mv = $&duty"
  echo "duty_b_pct_$&swv{}mv = $&duty_b"
  echo "skew_ps_$&swv{}mv = $&skew"
  echo "e_pj_per_ns_$&swv{}mv = $&e_rx"
end
.endc
.end
