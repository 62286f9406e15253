* mux4to1_tb: mux4to1 alone, PRBS7 nibbles, bit check, t_mux, DCD, skew, edges, energy, pin charge -- run: python -m gapcap.runbench benches/mux4to1_tb.sp --corner typical
*
* What: mux4to1 (xdut) alone. d0..d3 carry PRBS7 cut into nibbles (nibble m = bits 4m..4m+3 as
*   d0..d3), changing every 2 ns at the ck500 rising edges as ser8to4's outputs do, from PWL
*   sources with 30 ps ramps behind 200 ohm (sharper than ser8to4's ~200 ps edges, which
*   serialiser_tb gives it; mux4to1 samples its inputs 1 ns after they change either way).
*   Bench clock phases ck500/ck1g and complements, 50% duty, rising edges aligned (ck500 at 2k ns,
*   ck1g at k ns), 30 ps ramps behind 50 ohm.
* Load: out and out_b each drive the predriver's input equivalent, an inverter of Wp=4/Wn=2 um
*   (about 7.6 fF measured at typical) plus 2 fF, about 10 fF, on top of mux4to1's own 3 fF
*   wire estimate.
* How: nibbles 2..19 (72 bits) are checked. The nibble present from 2m ns is sampled at the ck500
*   falling edge 2m+1 ns and must leave as d0..d3 from 2m + 2.5 ns + t_mux, 500 ps a bit. Each bit
*   is read as the sign of v(out)-v(out_b) at its centre (boundary + t_mux + 250 ps); wrong_bits
*   counts the misses. t_mux = ck1g 50% crossing at the pin to the out/out_b crossing, over every
*   transition of the checked bits (tmux_r_ps: odd bits, launched by ck1g rising; tmux_f_ps: even
*   bits, ck1g falling); dcd_ps = |mean even width - mean odd width| = 2*|tmux_r - tmux_f| (the
*   bench clock is exactly 50%); skew_ps = largest |t(out at vdd/2) - t(out_b at vdd/2)|;
*   trise_ps/tfall_ps = 20-80% of out; tmux_spread_ps = largest - smallest t_mux (pattern jitter).
*   Energy: mux4to1's supply over nibbles 4..19 (64 bits, 8 ns to 40 ns): e_mux_fj_per_bit.
*   Pin charge: the charge each pin draws from its bench source over one of its rising edges,
*   as c = q/vdd: cin_d0_ff, cin_ck500_ff, cin_ck500_b_ff, cin_ck1g_ff, cin_ck1g_b_ff;
*   e_clk_fj_per_bit = the energy a CMOS clock driver would spend on the four clock pins,
*   (c_ck1g + c_ck1g_b)*vdd^2*1 GHz + (c_ck500 + c_ck500_b)*vdd^2*500 MHz, a bit at 2 Gb/s.
* Good: wrong_bits = 0; skew_ps under 15; dcd_ps a few ps; tmux_spread_ps a few ps.
*
* ---- supplies
vsup_mux vdd_mux vss {vdd}
vgnd vss 0 0
* ---- bench clock phases, 30 ps ramps behind 50 ohm
vck500 ck500_src vss pulse(0 {vdd} 0 30p 30p {1n-30p} 2n)
vck500_b ck500_b_src vss pulse({vdd} 0 0 30p 30p {1n-30p} 2n)
vck1g ck1g_src vss pulse(0 {vdd} 0 30p 30p {500p-30p} 1n)
vck1g_b ck1g_b_src vss pulse({vdd} 0 0 30p 30p {500p-30p} 1n)
rck500 ck500_src ck500 50
rck500_b ck500_b_src ck500_b 50
rck1g ck1g_src ck1g 50
rck1g_b ck1g_b_src ck1g_b 50
* ---- data: d0..d3, PRBS7 (x^7+x^6+1, seed 1111111) cut into nibbles, one nibble each 2 ns
vd0 d0_src vss pwl(0 {vdd*1} 2n {vdd*1} 2.03n {vdd*1} 4n {vdd*1} 4.03n {vdd*0} 6n {vdd*0} 6.03n {vdd*0} 8n {vdd*0} 8.03n {vdd*0} 10n {vdd*0} 10.03n {vdd*1} 12n {vdd*1} 12.03n {vdd*0} 14n {vdd*0} 14.03n {vdd*0} 16n {vdd*0} 16.03n {vdd*1} 18n {vdd*1} 18.03n {vdd*0} 20n {vdd*0} 20.03n {vdd*0} 22n {vdd*0} 22.03n {vdd*1} 24n {vdd*1} 24.03n {vdd*1} 26n {vdd*1} 26.03n {vdd*0} 28n {vdd*0} 28.03n {vdd*1} 30n {vdd*1} 30.03n {vdd*1} 32n {vdd*1} 32.03n {vdd*0} 34n {vdd*0} 34.03n {vdd*1} 36n {vdd*1} 36.03n {vdd*0} 38n {vdd*0} 38.03n {vdd*1})
rd0 d0_src d0 200
vd1 d1_src vss pwl(0 {vdd*1} 2n {vdd*1} 2.03n {vdd*1} 4n {vdd*1} 4.03n {vdd*0} 6n {vdd*0} 6.03n {vdd*1} 8n {vdd*1} 8.03n {vdd*0} 10n {vdd*0} 10.03n {vdd*0} 12n {vdd*0} 12.03n {vdd*1} 14n {vdd*1} 14.03n {vdd*0} 16n {vdd*0} 16.03n {vdd*1} 18n {vdd*1} 18.03n {vdd*1} 20n {vdd*1} 20.03n {vdd*1} 22n {vdd*1} 22.03n {vdd*0} 24n {vdd*0} 24.03n {vdd*1} 26n {vdd*1} 26.03n {vdd*1} 28n {vdd*1} 28.03n {vdd*1} 30n {vdd*1} 30.03n {vdd*0} 32n {vdd*0} 32.03n {vdd*0} 34n {vdd*0} 34.03n {vdd*1} 36n {vdd*1} 36.03n {vdd*1} 38n {vdd*1} 38.03n {vdd*0})
rd1 d1_src d1 200
vd2 d2_src vss pwl(0 {vdd*1} 2n {vdd*1} 2.03n {vdd*1} 4n {vdd*1} 4.03n {vdd*0} 6n {vdd*0} 6.03n {vdd*0} 8n {vdd*0} 8.03n {vdd*0} 10n {vdd*0} 10.03n {vdd*0} 12n {vdd*0} 12.03n {vdd*0} 14n {vdd*0} 14.03n {vdd*0} 16n {vdd*0} 16.03n {vdd*1} 18n {vdd*1} 18.03n {vdd*0} 20n {vdd*0} 20.03n {vdd*0} 22n {vdd*0} 22.03n {vdd*0} 24n {vdd*0} 24.03n {vdd*0} 26n {vdd*0} 26.03n {vdd*0} 28n {vdd*0} 28.03n {vdd*1} 30n {vdd*1} 30.03n {vdd*1} 32n {vdd*1} 32.03n {vdd*0} 34n {vdd*0} 34.03n {vdd*0} 36n {vdd*0} 36.03n {vdd*0} 38n {vdd*0} 38.03n {vdd*0})
rd2 d2_src d2 200
vd3 d3_src vss pwl(0 {vdd*1} 2n {vdd*1} 2.03n {vdd*0} 4n {vdd*0} 4.03n {vdd*0} 6n {vdd*0} 6.03n {vdd*0} 8n {vdd*0} 8.03n {vdd*1} 10n {vdd*1} 10.03n {vdd*0} 12n {vdd*0} 12.03n {vdd*1} 14n {vdd*1} 14.03n {vdd*1} 16n {vdd*1} 16.03n {vdd*0} 18n {vdd*0} 18.03n {vdd*0} 20n {vdd*0} 20.03n {vdd*1} 22n {vdd*1} 22.03n {vdd*1} 24n {vdd*1} 24.03n {vdd*1} 26n {vdd*1} 26.03n {vdd*0} 28n {vdd*0} 28.03n {vdd*1} 30n {vdd*1} 30.03n {vdd*0} 32n {vdd*0} 32.03n {vdd*1} 34n {vdd*1} 34.03n {vdd*0} 36n {vdd*0} 36.03n {vdd*0} 38n {vdd*0} 38.03n {vdd*1})
rd3 d3_src d3 200
* ---- device under test
.include spice/mux4to1.spice
xdut d0 d1 d2 d3 ck500 ck500_b ck1g ck1g_b out out_b vdd_mux vss mux4to1 
* ---- load: predriver input equivalent (inverter Wp=4/Wn=2 um) plus 2 fF, each side
.param wld_n_um=2 wld_p_um=4
xld_n out_ld out vss vss sky130_fd_pr__nfet_01v8 w={wld_n_um} l=0.15 ad={wld_n_um*0.29} as={wld_n_um*0.29} pd={2*(wld_n_um+0.29)} ps={2*(wld_n_um+0.29)}
xld_p out_ld out vdd_ld vdd_ld sky130_fd_pr__pfet_01v8 w={wld_p_um} l=0.15 ad={wld_p_um*0.29} as={wld_p_um*0.29} pd={2*(wld_p_um+0.29)} ps={2*(wld_p_um+0.29)}
xld_b_n out_b_ld out_b vss vss sky130_fd_pr__nfet_01v8 w={wld_n_um} l=0.15 ad={wld_n_um*0.29} as={wld_n_um*0.29} pd={2*(wld_n_um+0.29)} ps={2*(wld_n_um+0.29)}
xld_b_p out_b_ld out_b vdd_ld vdd_ld sky130_fd_pr__pfet_01v8 w={wld_p_um} l=0.15 ad={wld_p_um*0.29} as={wld_p_um*0.29} pd={2*(wld_p_um+0.29)} ps={2*(wld_p_um+0.29)}
vsup_ld vdd_ld vss {vdd}
cld out vss 2f
cld_b out_b vss 2f
cld_ldo out_ld vss 5f
cld_ldo_b out_b_ld vss 5f
.tran 5p 43n
.control
set num_threads=1
compose ex values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1   $ bits sent, serial order
run
let vsup = v(vdd_mux)[0]
let vhalf = 0.5*vsup
let v20 = 0.2*vsup
let v80 = 0.8*vsup
let vdiff = v(out) - v(out_b)
* -- pass 1: t_mux, skew and edges over every transition of the checked words
let nr = 0
let nf = 0
let sr = 0
let sf = 0
let skmax = 0
let tmin = 1
let tmax = 0
let ntr = 0
let str = 0
let ntf = 0
let stf = 0
let k = 8
while k < 80
  if ex[k] <> ex[k-1]
    let tb = 2.5n + k*500p
    let tb0 = tb - 100p
    meas tran tck when v(ck1g)=$&vhalf td=$&tb0 cross=1 > /dev/null
    meas tran tc when vdiff=0 td=$&tb cross=1 > /dev/null
    meas tran ta when v(out)=$&vhalf td=$&tb cross=1 > /dev/null
    meas tran tab when v(out_b)=$&vhalf td=$&tb cross=1 > /dev/null
    let dt = tc - tck
    if dt < tmin
      let tmin = dt
    end
    if dt > tmax
      let tmax = dt
    end
    if (k - 2*floor(k/2)) = 1
      let nr = nr + 1
      let sr = sr + dt
    else
      let nf = nf + 1
      let sf = sf + dt
    end
    let sk = abs(ta - tab)
    if sk > skmax
      let skmax = sk
    end
    if ex[k] = 1
      meas tran t20 when v(out)=$&v20 td=$&tb rise=1 > /dev/null
      meas tran t80 when v(out)=$&v80 td=$&tb rise=1 > /dev/null
      let ntr = ntr + 1
      let str = str + t80 - t20
    else
      meas tran t80 when v(out)=$&v80 td=$&tb fall=1 > /dev/null
      meas tran t20 when v(out)=$&v20 td=$&tb fall=1 > /dev/null
      let ntf = ntf + 1
      let stf = stf + t20 - t80
    end
  end
  let k = k + 1
end
let tmux_r = sr/nr
let tmux_f = sf/nf
let tmux = (sr + sf)/(nr + nf)
* -- pass 2: read every checked bit at its centre
let nbad = 0
let k = 8
while k < 80
  let ts = 2.5n + k*500p + tmux + 250p
  meas tran vs find vdiff at=$&ts > /dev/null
  let bit = 0
  if vs > 0
    let bit = 1
  end
  if bit <> ex[k]
    let nbad = nbad + 1
  end
  let k = k + 1
end
* -- energy over nibbles 4..19: 64 bits from 8 ns to 40 ns
meas tran q_mux integ i(vsup_mux) from=8n to=40n > /dev/null
let e_mux = -q_mux*vsup/64
* -- pin charge over one rising edge of each pin (q/vdd)
meas tran q_ck500 integ i(vck500) from=19.99n to=20.5n > /dev/null
meas tran q_ck500_b integ i(vck500_b) from=20.99n to=21.5n > /dev/null
meas tran q_ck1g integ i(vck1g) from=19.99n to=20.3n > /dev/null
meas tran q_ck1g_b integ i(vck1g_b) from=20.49n to=20.8n > /dev/null
meas tran tdr when v(d0)=$&vhalf rise=3 > /dev/null
let tdr0 = tdr - 100p
let tdr1 = tdr + 400p
meas tran q_d0 integ i(vd0) from=$&tdr0 to=$&tdr1 > /dev/null
let c_ck500 = -q_ck500/vsup
let c_ck500_b = -q_ck500_b/vsup
let c_ck1g = -q_ck1g/vsup
let c_ck1g_b = -q_ck1g_b/vsup
let c_d0 = -q_d0/vsup
let e_clk = ((c_ck1g + c_ck1g_b)*1e9 + (c_ck500 + c_ck500_b)*0.5e9)*vsup*vsup/2e9
* -- figures
let wrong_bits = nbad
let bits_checked = 72
let tmux_ps = tmux*1e12
let tmux_r_ps = tmux_r*1e12
let tmux_f_ps = tmux_f*1e12
let dcd_ps = 2*abs(tmux_r - tmux_f)*1e12
let skew_ps = skmax*1e12
let trise_ps = str/ntr*1e12
let tfall_ps = stf/ntf*1e12
let e_mux_fj_per_bit = e_mux*1e15
let tmux_spread_ps = (tmax - tmin)*1e12
let e_clk_fj_per_bit = e_clk*1e15
let cin_d0_ff = c_d0*1e15
let cin_ck500_ff = c_ck500*1e15
let cin_ck500_b_ff = c_ck500_b*1e15
let cin_ck1g_ff = c_ck1g*1e15
let cin_ck1g_b_ff = c_ck1g_b*1e15
echo "wrong_bits = $&wrong_bits"
echo "bits_checked = $&bits_checked"
echo "tmux_ps = $&tmux_ps"
echo "tmux_r_ps = $&tmux_r_ps"
echo "tmux_f_ps = $&tmux_f_ps"
echo "dcd_ps = $&dcd_ps"
echo "skew_ps = $&skew_ps"
echo "trise_ps = $&trise_ps"
echo "tfall_ps = $&tfall_ps"
echo "e_mux_fj_per_bit = $&e_mux_fj_per_bit"
echo "tmux_spread_ps = $&tmux_spread_ps"
echo "e_clk_fj_per_bit = $&e_clk_fj_per_bit"
echo "cin_d0_ff = $&cin_d0_ff"
echo "cin_ck500_ff = $&cin_ck500_ff"
echo "cin_ck500_b_ff = $&cin_ck500_b_ff"
echo "cin_ck1g_ff = $&cin_ck1g_ff"
echo "cin_ck1g_b_ff = $&cin_ck1g_b_ff"
.endc
.end
