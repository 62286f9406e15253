* serialiser_tb: ser8to4 + mux4to1, PRBS7 words, bit check, t_mux, latency, DCD, skew, edges, energy -- run: python -m gapcap.runbench benches/serialiser_tb.sp --corner typical
*
* What: the CMOS serialiser of one TX bit, ser8to4 (xser) feeding mux4to1 (xdut), with 12 words of
*   8 parallel bits (PRBS7 cut into words, word n holds bits 8n..8n+7 as d0..d7), changing at ck250
*   falling through 100 ohm with 30 ps ramps. Bench clock phases ck250/ck500/ck1g and complements,
*   50% duty, rising edges aligned (ck250 at 4k ns, ck500 at 2k ns, ck1g at k ns), 30 ps ramps
*   behind 50 ohm.
* Load: out and out_b each drive the predriver's input equivalent, an inverter of Wp=4/Wn=2 um
*   (about 7.6 fF measured at typical) plus 2 fF, i.e. about 10 fF, on top of mux4to1's own wire
*   estimate (3 fF).
* How: words 1..11 (88 bits) are checked. The word sampled at the ck250 rising edge at 4n ns must
*   leave as d0..d7 from 4n + 4.5 ns + t_mux, 500 ps a bit. Each bit is read as the sign of
*   v(out)-v(out_b) at its centre (bit boundary + t_mux + 250 ps); wrong_bits counts the misses.
*   t_mux = ck1g 50% crossing at the bench pin to the out/out_b crossing, over every transition
*   of the checked bits; tmux_r_ps for the odd bits' starts (ck1g rising), tmux_f_ps for the even
*   bits' starts (ck1g falling). dcd_ps = |mean even bit width - mean odd bit width|
*   = 2*|tmux_r - tmux_f| (the bench clock is 50% exactly). skew_ps = the largest |t(out at vdd/2)
*   - t(out_b at vdd/2)| over the same transitions. latency_ns = first d0 transition of a word,
*   from the ck250 rising edge (50%) that sampled it. trise_ps/tfall_ps are 20-80% of out.
*   Energy: mux4to1's own supply (vdd_mux) integrated over words 2..9 (64 bits):
*   e_mux_fj_per_bit; e_mux_clk_fj_per_bit = the energy a CMOS clock driver would spend on
*   mux4to1's four clock pins (charge over one rising edge x vdd x clock rate, a bit at 2 Gb/s;
*   the bench's ideal ramps give most of that charge back, so it is not read off the sources);
*   ser8to4's supply likewise, e_ser_fj_per_bit (not counted in the lane's energy).
* Good: wrong_bits = 0; latency_ns = 4.5 + t_mux; skew_ps well under 15; dcd_ps a few ps.
*
* ---- supplies: one source a block so that each current can be integrated
vsup_ser vdd_ser vss {vdd}
vsup_mux vdd_mux vss {vdd}
vgnd vss 0 0
* ---- bench clock phases, 30 ps ramps behind 50 ohm
vck250 ck250_src vss pulse(0 {vdd} 0 30p 30p {2n-30p} 4n)
vck250_b ck250_b_src vss pulse({vdd} 0 0 30p 30p {2n-30p} 4n)
vck500 ck500_src vss pulse(0 {vdd} 0 30p 30p {1n-30p} 2n)
vck500_b ck500_b_src vss pulse({vdd} 0 0 30p 30p {1n-30p} 2n)
vck1g ck1g_src vss pulse(0 {vdd} 0 30p 30p {500p-30p} 1n)
vck1g_b ck1g_b_src vss pulse({vdd} 0 0 30p 30p {500p-30p} 1n)
rck250 ck250_src ck250 50
rck250_b ck250_b_src ck250_b 50
rck500 ck500_src ck500 50
rck500_b ck500_b_src ck500_b 50
rck1g ck1g_src ck1g 50
rck1g_b ck1g_b_src ck1g_b 50
* ---- data: d0..d7 of each word, PRBS7 (x^7+x^6+1, seed 1111111) in serial order, 8 bits a word
vd0 d0_src vss pwl(0 {vdd*1} 2n {vdd*1} 2.03n {vdd*0} 6n {vdd*0} 6.03n {vdd*0} 10n {vdd*0} 10.03n {vdd*0} 14n {vdd*0} 14.03n {vdd*1} 18n {vdd*1} 18.03n {vdd*0} 22n {vdd*0} 22.03n {vdd*1} 26n {vdd*1} 26.03n {vdd*1} 30n {vdd*1} 30.03n {vdd*0} 34n {vdd*0} 34.03n {vdd*0} 38n {vdd*0} 38.03n {vdd*1} 42n {vdd*1} 42.03n {vdd*1})
rd0 d0_src d0 100
vd1 d1_src vss pwl(0 {vdd*1} 2n {vdd*1} 2.03n {vdd*0} 6n {vdd*0} 6.03n {vdd*0} 10n {vdd*0} 10.03n {vdd*1} 14n {vdd*1} 14.03n {vdd*1} 18n {vdd*1} 18.03n {vdd*1} 22n {vdd*1} 22.03n {vdd*1} 26n {vdd*1} 26.03n {vdd*1} 30n {vdd*1} 30.03n {vdd*0} 34n {vdd*0} 34.03n {vdd*1} 38n {vdd*1} 38.03n {vdd*0} 42n {vdd*0} 42.03n {vdd*0})
rd1 d1_src d1 100
vd2 d2_src vss pwl(0 {vdd*1} 2n {vdd*1} 2.03n {vdd*0} 6n {vdd*0} 6.03n {vdd*0} 10n {vdd*0} 10.03n {vdd*0} 14n {vdd*0} 14.03n {vdd*1} 18n {vdd*1} 18.03n {vdd*0} 22n {vdd*0} 22.03n {vdd*0} 26n {vdd*0} 26.03n {vdd*1} 30n {vdd*1} 30.03n {vdd*0} 34n {vdd*0} 34.03n {vdd*0} 38n {vdd*0} 38.03n {vdd*1} 42n {vdd*1} 42.03n {vdd*1})
rd2 d2_src d2 100
vd3 d3_src vss pwl(0 {vdd*1} 2n {vdd*1} 2.03n {vdd*0} 6n {vdd*0} 6.03n {vdd*1} 10n {vdd*1} 10.03n {vdd*1} 14n {vdd*1} 14.03n {vdd*0} 18n {vdd*0} 18.03n {vdd*1} 22n {vdd*1} 22.03n {vdd*1} 26n {vdd*1} 26.03n {vdd*1} 30n {vdd*1} 30.03n {vdd*1} 34n {vdd*1} 34.03n {vdd*0} 38n {vdd*0} 38.03n {vdd*1} 42n {vdd*1} 42.03n {vdd*1})
rd3 d3_src d3 100
vd4 d4_src vss pwl(0 {vdd*1} 2n {vdd*1} 2.03n {vdd*0} 6n {vdd*0} 6.03n {vdd*1} 10n {vdd*1} 10.03n {vdd*0} 14n {vdd*0} 14.03n {vdd*0} 18n {vdd*0} 18.03n {vdd*1} 22n {vdd*1} 22.03n {vdd*0} 26n {vdd*0} 26.03n {vdd*1} 30n {vdd*1} 30.03n {vdd*1} 34n {vdd*1} 34.03n {vdd*1} 38n {vdd*1} 38.03n {vdd*0} 42n {vdd*0} 42.03n {vdd*1})
rd4 d4_src d4 100
vd5 d5_src vss pwl(0 {vdd*1} 2n {vdd*1} 2.03n {vdd*1} 6n {vdd*1} 6.03n {vdd*0} 10n {vdd*0} 10.03n {vdd*0} 14n {vdd*0} 14.03n {vdd*1} 18n {vdd*1} 18.03n {vdd*0} 22n {vdd*0} 22.03n {vdd*1} 26n {vdd*1} 26.03n {vdd*0} 30n {vdd*0} 30.03n {vdd*1} 34n {vdd*1} 34.03n {vdd*0} 38n {vdd*0} 38.03n {vdd*1} 42n {vdd*1} 42.03n {vdd*1})
rd5 d5_src d5 100
vd6 d6_src vss pwl(0 {vdd*1} 2n {vdd*1} 2.03n {vdd*0} 6n {vdd*0} 6.03n {vdd*0} 10n {vdd*0} 10.03n {vdd*0} 14n {vdd*0} 14.03n {vdd*0} 18n {vdd*0} 18.03n {vdd*0} 22n {vdd*0} 22.03n {vdd*0} 26n {vdd*0} 26.03n {vdd*1} 30n {vdd*1} 30.03n {vdd*0} 34n {vdd*0} 34.03n {vdd*0} 38n {vdd*0} 38.03n {vdd*0} 42n {vdd*0} 42.03n {vdd*0})
rd6 d6_src d6 100
vd7 d7_src vss pwl(0 {vdd*0} 2n {vdd*0} 2.03n {vdd*0} 6n {vdd*0} 6.03n {vdd*0} 10n {vdd*0} 10.03n {vdd*1} 14n {vdd*1} 14.03n {vdd*0} 18n {vdd*0} 18.03n {vdd*1} 22n {vdd*1} 22.03n {vdd*0} 26n {vdd*0} 26.03n {vdd*0} 30n {vdd*0} 30.03n {vdd*0} 34n {vdd*0} 34.03n {vdd*1} 38n {vdd*1} 38.03n {vdd*1} 42n {vdd*1} 42.03n {vdd*1})
rd7 d7_src d7 100
* ---- devices
.include spice/ser8to4.spice
.include spice/mux4to1.spice
xser d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250_b q0 q1 q2 q3 vdd_ser vss ser8to4
xdut q0 q1 q2 q3 ck500 ck500_b ck1g ck1g_b out out_b vdd_mux vss mux4to1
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
.tran 5p 53n
.control
set num_threads=1
compose ex values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1   $ bits sent, serial order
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
let ntr = 0
let str = 0
let ntf = 0
let stf = 0
let k = 8
while k < 96
  if ex[k] <> ex[k-1]
    let tb = 4.5n + k*500p
    let tb0 = tb - 100p
    meas tran tck when v(ck1g)=$&vhalf td=$&tb0 cross=1 > /dev/null
    meas tran tc when vdiff=0 td=$&tb cross=1 > /dev/null
    meas tran ta when v(out)=$&vhalf td=$&tb cross=1 > /dev/null
    meas tran tab when v(out_b)=$&vhalf td=$&tb cross=1 > /dev/null
    let dt = tc - tck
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
while k < 96
  let ts = 4.5n + k*500p + tmux + 250p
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
* -- latency: first word of the checked ones whose d0 differs from the bit before it
let k = 8
let lat = -1n   $ stays negative if no word's d0 differs from the bit before it
while k < 96
  if ex[k] <> ex[k-1]
    let tb = 4.5n + k*500p
    meas tran tc when vdiff=0 td=$&tb cross=1 > /dev/null
    let tb0 = tb - 4.6n
    meas tran tsamp when v(ck250)=$&vhalf td=$&tb0 rise=1 > /dev/null
    let lat = tc - tsamp
    let k = 96
  end
  let k = k + 8
end
* -- energy over words 2..9: 64 bits from 8 ns to 40 ns
meas tran q_mux integ i(vsup_mux) from=8n to=40n > /dev/null
meas tran q_ser integ i(vsup_ser) from=8n to=40n > /dev/null
* pin charge of mux4to1's clock pins over one rising edge each, for the clock-driver energy
meas tran q_ck500 integ i(vck500) from=19.99n to=20.5n > /dev/null
meas tran q_ck500_b integ i(vck500_b) from=20.99n to=21.5n > /dev/null
meas tran q_ck1g integ i(vck1g) from=19.99n to=20.3n > /dev/null
meas tran q_ck1g_b integ i(vck1g_b) from=20.49n to=20.8n > /dev/null
let e_clk = (-(q_ck1g + q_ck1g_b)*1e9 - (q_ck500 + q_ck500_b)*0.5e9)*vsup/2e9
let e_mux = -q_mux*vsup/64
let e_ser = -q_ser*vsup/64
* -- figures
let wrong_bits = nbad
let bits_checked = 88
let tmux_ps = tmux*1e12
let tmux_r_ps = tmux_r*1e12
let tmux_f_ps = tmux_f*1e12
let dcd_ps = 2*abs(tmux_r - tmux_f)*1e12
let skew_ps = skmax*1e12
let latency_ns = lat*1e9
let trise_ps = str/ntr*1e12
let tfall_ps = stf/ntf*1e12
let e_mux_fj_per_bit = e_mux*1e15
let e_mux_clk_fj_per_bit = e_clk*1e15
let e_ser_fj_per_bit = e_ser*1e15
echo "wrong_bits = $&wrong_bits"
echo "bits_checked = $&bits_checked"
echo "tmux_ps = $&tmux_ps"
echo "tmux_r_ps = $&tmux_r_ps"
echo "tmux_f_ps = $&tmux_f_ps"
echo "dcd_ps = $&dcd_ps"
echo "skew_ps = $&skew_ps"
echo "latency_ns = $&latency_ns"
echo "trise_ps = $&trise_ps"
echo "tfall_ps = $&tfall_ps"
echo "e_mux_fj_per_bit = $&e_mux_fj_per_bit"
echo "e_mux_clk_fj_per_bit = $&e_mux_clk_fj_per_bit"
echo "e_ser_fj_per_bit = $&e_ser_fj_per_bit"
.endc
.end
