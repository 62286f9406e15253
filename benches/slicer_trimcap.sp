slicer trim DAC capacitance per unit on x_p, small signal at three x levels -- python -m gapcap.runbench benches/slicer_trimcap.sp --corner typical
*
* Device under test: xdut, the trim DAC alone (spice/trimdac.spice). x_p and x_n are held by
* plain sources at a DC level vx (1.8 V = precharged, 1.2 V = while the latch integrates,
* 0.6 V = near the end of integration) with a 1 V AC drive on x_p only; the capacitance of
* x_p is imag(i)/(2 pi f) at 100 MHz. Codes: 0 (nothing selected), 1, 31 (magnitude 31 on
* x_p) and 63 (magnitude 31 on x_n: x_p must read as code 0).
* Figures: cxp_c<code>_<vx>_ff, unit_<vx>_ff = (C(31) - C(0)) / 31, unit1_<vx>_ff = C(1) - C(0)
* (vx in mV in the names). Good looks like: unit ~0.3-0.6 fF at 1.2 V, C(63) = C(0) on x_p.
*
.include spice/trimdac.spice

vsup vdd 0 {vdd}
vxp x_p 0 dc 1.2 ac 1
vxn x_n 0 dc 1.2
vtr0 tr0 0 0
vtr1 tr1 0 0
vtr2 tr2 0 0
vtr3 tr3 0 0
vtr4 tr4 0 0
vtr5 tr5 0 0
xdut x_p x_n tr0 tr1 tr2 tr3 tr4 tr5 vdd 0 trimdac

.control
set num_threads=1
op
let vddv = v(vdd)
set vddv = "$&vddv"
destroy all
foreach vxmv 1800 1200 600
  let vx = $vxmv/1000
  alter vxp dc = vx
  alter vxn dc = vx
  foreach code 0 1 31 63
    let cc = $code
    let b0 = (cc - 2*floor(cc/2))*$vddv
    let b1 = (floor(cc/2) - 2*floor(cc/4))*$vddv
    let b2 = (floor(cc/4) - 2*floor(cc/8))*$vddv
    let b3 = (floor(cc/8) - 2*floor(cc/16))*$vddv
    let b4 = (floor(cc/16) - 2*floor(cc/32))*$vddv
    let b5 = floor(cc/32)*$vddv
    alter vtr0 dc = b0
    alter vtr1 dc = b1
    alter vtr2 dc = b2
    alter vtr3 dc = b3
    alter vtr4 dc = b4
    alter vtr5 dc = b5
    ac lin 1 100meg 100meg
    $ current into x_p is -i(vxp)
    let cx = -imag(i(vxp))/(2*pi*1e8)*1e15
    set c_$code = "$&cx"
    echo "cxp_c{$code}_{$vxmv}_ff = $&cx"
    destroy all
  end
  let u = ($c_31 - $c_0)/31
  let u1 = $c_1 - $c_0
  echo "unit_{$vxmv}_ff = $&u"
  echo "unit1_{$vxmv}_ff = $&u1"
end
.endc
.end
