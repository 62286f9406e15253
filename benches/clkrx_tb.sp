clkrx bench: self-bias point, input coupling and high-pass corner, stage-1 gain, swing down to the limit. Run: python -m gapcap.runbench benches/clkrx_tb.sp --corner typical
* What is measured
*   clkrx alone, loaded by clkspine (its next stage: the spine's driver with the spine's wire and
*   the 15 other bits' inputs inside it), whose far end drives one clkbuf at fine code 0 into the
*   slicer pin and a deserialiser pin (20 fF each); ck is clkbuf's output. The
*   low-swing pair comes from two complementary pulse sources (80 ps ramps, common mode 1.1 V)
*   behind 100 ohm, with 150 fF per pin for the pad and ESD.
*   Operating point with the inputs at their common mode: the self-biased gate node (v_bias_v),
*   stage-1 output, supply current with no clock (idle_ua).
*   AC about that point: the gate node's share of the line swing at 1 GHz (coupling_1g), the
*   frequency where that share falls to 0.707 of its 1 GHz value (highpass_3db_mhz: the
*   self-bias pole), stage-1 gain at 1 GHz (gain1_1g).
*   Transients at 100, 75 and 50 mV peak-to-peak per side (below the 150 mV the lane needs):
*   D_rx (input crossing to ck at vdd/2) and ck duty, to show where the receiver gives out.
* Good: v_bias_v near vdd/2, highpass_3db_mhz well below 1000, duty within 47..53 % at 150 mV
*   and above (benches/clkpath_tb.sp); the low-swing runs are for information.

.include spice/clkrx.spice
.include spice/clkspine.spice
.include spice/clkbuf.spice

.param swing=0.1 cm=1.1 tr_in=80p

vdd vdd 0 {vdd}
vdd_rx vdd_rx 0 {vdd}
vsp src_p 0 pulse({cm-swing/2} {cm+swing/2} 0.5n {tr_in} {tr_in} {0.5n-tr_in} 1n) ac 1
vsn src_n 0 pulse({cm+swing/2} {cm-swing/2} 0.5n {tr_in} {tr_in} {0.5n-tr_in} 1n)
rsp src_p in_p 100
rsn src_n in_n 100
cpad_p in_p 0 150f
cpad_n in_n 0 150f
xdut in_p in_n rx_out rx_out_b vdd_rx 0 clkrx
xsp rx_out rx_out_b spc spc_b sp sp_b vdd 0 clkspine
xbuf sp sp_b 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ck ck_b vdd 0 clkbuf
cl_e ck 0 20f
cl_o ck_b 0 20f

.control
set num_threads=1
op
let x = v(xdut.g_p)
echo "v_bias_v = $&x"
let x = v(xdut.a_p)
echo "v_stage1_out_v = $&x"
let x = -i(vdd_rx)*1e6
echo "idle_ua = $&x"
ac dec 40 1e6 1e10
let cpl = abs(v(xdut.g_p)/v(in_p))
let g1 = abs(v(xdut.a_p)/v(xdut.g_p))
meas ac c1g find cpl at=1e9
meas ac a1g find g1 at=1e9
let c3 = c1g*0.7071
meas ac f3 when cpl=$&c3 rise=1
let x = f3/1e6
echo "coupling_1g = $&c1g"
echo "gain1_1g = $&a1g"
echo "highpass_3db_mhz = $&x"
foreach sw 0.1 0.075 0.05
  alterparam swing=$sw
  reset
  tran 2.5p 24n
  let vhh = v(vdd_rx)[0]/2
  set vhs = "$&vhh"
  let vd = v(in_p) - v(in_n)
  meas tran t_ir when vd=0 rise=1 td=14n
  meas tran t_if when vd=0 fall=1 td=14n
  meas tran t_cr when v(ck)=$vhs rise=1 td=$&t_ir
  meas tran t_cf when v(ck)=$vhs fall=1 td=$&t_if
  meas tran t_cf1 when v(ck)=$vhs fall=1 td=$&t_cr
  meas tran t_cr2 when v(ck)=$vhs rise=2 td=$&t_ir
  meas tran v_min min v(ck) from=14n to=24n
  meas tran v_max max v(ck) from=14n to=24n
  let d_rx = ((t_cr - t_ir) + (t_cf - t_if))/2*1e12
  let duty = (t_cf1 - t_cr)/(t_cr2 - t_cr)*100
  let swing_ck = v_max - v_min
  let swv = $sw*1000
  echo "D_rx_ps_$&swv{}mv = $&d_rx"
  echo "duty_pct_$&swv{}mv = $&duty"
  echo "ck_swing_v_$&swv{}mv = $&swing_ck"
end
.endc
.end
