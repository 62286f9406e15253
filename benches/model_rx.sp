* model_rx -- the receive side's loads for the link model: RL per rl code, rxterm's DC level and capacitance, the pad's capacitance and series resistance, clkrx's input capacitance
* Run: `python -m gapcap.blocks --corner typical --out build/blocks_tx/typical` (gapcap.blocks.rx puts signoff's
*   header and netlist, or the design-time ones, and the pad model ahead of this body; rl_code is the long
*   route's, set from gapcap.codes).
* rxterm (xrt): both inputs held by bench sources (the line's place), in_n at v_hold.
*   rl_kohm_R     (R = 0..7) RL per side: in_p stepped from v_hold - 50 mV to v_hold + 50 mV (a two-point DC
*                 sweep), dV / dI; code 0 has no DC path (its off switches' leakage only)
*   v_th_mv       rxterm's Thevenin level at the route's rl code: where its current crosses zero (from the same
*                 two points)
*   c_rx_ff       in_p's capacitance to AC ground at 1 GHz, -Im(I)/(2 pi f), at the route's rl code, in_p at
*                 v_hold: rxterm, its switches and its 5 fF wire estimate, without the slicers
* pad (xpad_c, xpad_r): the microbump pad and ESD at the line's DC level (the method of the pad's own bench):
*   c_pad_ff      pin held at v_hold with ac 1, core open: -Im(I)/(2 pi f) at 1 GHz
*   r_pad_ohm     core driven with ac 1 at v_hold, pin held at v_hold by a source: Re(V/I) at 1 GHz
* clkrx (xcrx): in_p at v_hold with ac 1, in_n held at v_hold, its outputs loaded by clkspine (xsp, the
*   spine's driver with the spine's wire and the other 15 bits' inputs it carries), the spine's far end by
*   clkbuf (xcb, code 0) and clkbuf's outputs by the lane's clock loads (two slicer clk pins as 17.3 fF each,
*   from the slicer cell's header, and a deserialiser clock pin 2.2 fF; div4 takes the spine, not ck):
*   c_clkrx_in_ff  -Im(I)/(2 pi f) at 1 GHz about clkrx's self-biased operating point
* Pass rule: none here (the link model's parameters; gapcap.blocks checks them for sanity).
.param rl_code=4
.param v_hold={0.611*vdd}
.csparam rl_code={rl_code}
vsup vdd_b 0 {vdd}
vsup_ck vdd_ck 0 {vdd}
vsup_pad vdd_pad 0 {vdd}
* --- rxterm: codes (altered by the loop), inputs held
vrl0 rl0 0 dc {vdd*(floor(rl_code/1)-2*floor(rl_code/2))}
vrl1 rl1 0 dc {vdd*(floor(rl_code/2)-2*floor(rl_code/4))}
vrl2 rl2 0 dc {vdd*(floor(rl_code/4)-2*floor(rl_code/8))}
vrp rx_p 0 dc {v_hold} ac 1
vrn rx_n 0 dc {v_hold}
xrt rx_p rx_n rl0 rl1 rl2 vdd_b 0 rxterm
* --- pad: capacitance at the pin (core open); series resistance from the core (pin held)
vpc pin_c 0 dc {v_hold} ac 1
xpad_c pin_c core_c vdd_pad 0 pad
vpr pin_r 0 dc {v_hold}
vcr core_r 0 dc {v_hold} ac 1
xpad_r pin_r core_r vdd_pad 0 pad
* --- clkrx, loaded by clkspine, clkbuf and the clock loads
vcp crx_p 0 dc {v_hold} ac 1
vcn crx_n 0 dc {v_hold}
xcrx crx_p crx_n cko cko_b vdd_ck 0 clkrx
xsp cko cko_b spc spc_b sp sp_b vdd_ck 0 clkspine
xcb sp sp_b 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ck ck_b vdd_ck 0 clkbuf
cl_ck ck 0 {2*17.3f + 2.2f}
cl_ck_b ck_b 0 {2*17.3f + 2.2f}
.options reltol=1e-4 abstol=1e-15 vntol=1e-7

.control
set num_threads=1                                  $ one thread a run
op
let vdd_op = v(vdd_b)
set vddv = "$&vdd_op"
let vh = v(rx_n)
set vhold = "$&vh"
set rlc = "$&rl_code"
$ ---- RL per code: a two-point DC sweep of in_p about v_hold (i(v) is the current from the node into the source)
foreach r 0 1 2 3 4 5 6 7
  let b0 = ($r - 2*floor($r/2))*$vddv
  let b1 = (floor($r/2) - 2*floor($r/4))*$vddv
  let b2 = (floor($r/4) - 2*floor($r/8))*$vddv
  alter vrl0 dc = $&b0
  alter vrl1 dc = $&b1
  alter vrl2 dc = $&b2
  let v0 = $vhold - 0.05
  let v1 = $vhold + 0.05
  dc vrp $&v0 $&v1 0.1
  let iin = -i(vrp)
  let rl_kohm = (v(rx_p)[1] - v(rx_p)[0])/(iin[1] - iin[0])/1e3
  echo "rl_kohm_$r = $&rl_kohm"
  if $r = $rlc
    let v_th_mv = (v(rx_p)[0] - iin[0]*(v(rx_p)[1] - v(rx_p)[0])/(iin[1] - iin[0]))*1e3
    echo "v_th_mv = $&v_th_mv"
  end
end
$ ---- capacitances and the pad's resistance at 1 GHz, the route's rl code
let b0 = ($rlc - 2*floor($rlc/2))*$vddv
let b1 = (floor($rlc/2) - 2*floor($rlc/4))*$vddv
let b2 = (floor($rlc/4) - 2*floor($rlc/8))*$vddv
alter vrl0 dc = $&b0
alter vrl1 dc = $&b1
alter vrl2 dc = $&b2
ac lin 1 1e9 1e9
let c_rx_ff = -imag(i(vrp))/(2*pi*1e9)*1e15
let c_pad_ff = -imag(i(vpc))/(2*pi*1e9)*1e15
let r_pad_ohm = real(-1/i(vcr))
let c_clkrx_in_ff = -imag(i(vcp))/(2*pi*1e9)*1e15
echo "c_rx_ff = $&c_rx_ff"
echo "c_pad_ff = $&c_pad_ff"
echo "r_pad_ohm = $&r_pad_ohm"
echo "c_clkrx_in_ff = $&c_clkrx_in_ff"
echo "model_rx_done = 1"
.endc
.end
