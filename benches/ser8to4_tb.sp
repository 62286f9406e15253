* ser8to4_tb: ser8to4 alone, PRBS7 words, output check at ck500 falling, ck250-to-q delay, pin charge, energy -- run: python -m gapcap.runbench benches/ser8to4_tb.sp --corner typical
*
* What: ser8to4 (xdut) alone with 12 words of 8 parallel bits (PRBS7 cut into words, word n
*   holds bits 8n..8n+7 as d0..d7), changing at ck250 falling through 100 ohm with 30 ps ramps;
*   bench clock ck250/ck250_b, 50% duty, rising at 4k ns, 30 ps ramps behind 50 ohm.
* Load: each q drives the data gates of one mux4to1 input latch, an inverter-sized gate pair
*   (Wn=0.42/Wp=0.84 um, about 1.6 fF), on top of ser8to4's own 4 fF wire estimate.
* How: for words 1..11, q_i is read where mux4to1 samples it, at the ck500 falling edges: at
*   4n+3 ns it must be d_i of word n, at 4n+5 ns d_(i+4); wrong_bits counts the misses (88 bits).
*   tcq_ps = mean delay from the ck250 50% crossing to the q 50% crossing over every q
*   transition in words 1..11 (tcq_max_ps the largest). Pin charge over one rising edge as
*   c = q/vdd: cin_d0_ff (d0 rising), cin_ck250_ff, cin_ck250_b_ff; e_ser_fj_per_bit = ser8to4's
*   supply over words 2..9 (64 bits) a bit.
* Good: wrong_bits = 0; tcq_max_ps far below the 1 ns to the sampling edge.
*
vsup_ser vdd_ser vss {vdd}
vgnd vss 0 0
vck250 ck250_src vss pulse(0 {vdd} 0 30p 30p {2n-30p} 4n)
vck250_b ck250_b_src vss pulse({vdd} 0 0 30p 30p {2n-30p} 4n)
rck250 ck250_src ck250 50
rck250_b ck250_b_src ck250_b 50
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
* ---- device under test
.include spice/ser8to4.spice
xdut d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250_b q0 q1 q2 q3 vdd_ser vss ser8to4
* ---- load: the data gate pair of one mux4to1 input latch on each q
.param wl_n_um=0.42 wl_p_um=0.84
xl0n q0_ld q0 vss vss sky130_fd_pr__nfet_01v8 w={wl_n_um} l=0.15 ad={wl_n_um*0.29} as={wl_n_um*0.29} pd={2*(wl_n_um+0.29)} ps={2*(wl_n_um+0.29)}
xl0p q0_ld q0 vdd_ser vdd_ser sky130_fd_pr__pfet_01v8 w={wl_p_um} l=0.15 ad={wl_p_um*0.29} as={wl_p_um*0.29} pd={2*(wl_p_um+0.29)} ps={2*(wl_p_um+0.29)}
xl1n q1_ld q1 vss vss sky130_fd_pr__nfet_01v8 w={wl_n_um} l=0.15 ad={wl_n_um*0.29} as={wl_n_um*0.29} pd={2*(wl_n_um+0.29)} ps={2*(wl_n_um+0.29)}
xl1p q1_ld q1 vdd_ser vdd_ser sky130_fd_pr__pfet_01v8 w={wl_p_um} l=0.15 ad={wl_p_um*0.29} as={wl_p_um*0.29} pd={2*(wl_p_um+0.29)} ps={2*(wl_p_um+0.29)}
xl2n q2_ld q2 vss vss sky130_fd_pr__nfet_01v8 w={wl_n_um} l=0.15 ad={wl_n_um*0.29} as={wl_n_um*0.29} pd={2*(wl_n_um+0.29)} ps={2*(wl_n_um+0.29)}
xl2p q2_ld q2 vdd_ser vdd_ser sky130_fd_pr__pfet_01v8 w={wl_p_um} l=0.15 ad={wl_p_um*0.29} as={wl_p_um*0.29} pd={2*(wl_p_um+0.29)} ps={2*(wl_p_um+0.29)}
xl3n q3_ld q3 vss vss sky130_fd_pr__nfet_01v8 w={wl_n_um} l=0.15 ad={wl_n_um*0.29} as={wl_n_um*0.29} pd={2*(wl_n_um+0.29)} ps={2*(wl_n_um+0.29)}
xl3p q3_ld q3 vdd_ser vdd_ser sky130_fd_pr__pfet_01v8 w={wl_p_um} l=0.15 ad={wl_p_um*0.29} as={wl_p_um*0.29} pd={2*(wl_p_um+0.29)} ps={2*(wl_p_um+0.29)}
.tran 5p 50n
.control
set num_threads=1
compose ex values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1   $ bits sent, serial order
run
let vsup = v(vdd_ser)[0]
let vhalf = 0.5*vsup
* -- q read at the ck500 falling edges: 4n+3 ns (first half of word n), 4n+5 ns (second half)
let nbad = 0
let n = 1
while n < 12
  let h = 0
  while h < 2
    let ts = 4n*n + 3n + 2n*h
    let i = 0
    while i < 4
      let kb = 8*n + i + 4*h
      if i = 0
        meas tran vq find v(q0) at=$&ts > /dev/null
      end
      if i = 1
        meas tran vq find v(q1) at=$&ts > /dev/null
      end
      if i = 2
        meas tran vq find v(q2) at=$&ts > /dev/null
      end
      if i = 3
        meas tran vq find v(q3) at=$&ts > /dev/null
      end
      let bit = 0
      if vq > vhalf
        let bit = 1
      end
      if bit <> ex[kb]
        let nbad = nbad + 1
      end
      let i = i + 1
    end
    let h = h + 1
  end
  let n = n + 1
end
* -- ck250 edge to q delay: q0 changes at 4n+2 (ck250 falling) and 4n+4 (rising) when the bit differs
let ntq = 0
let stq = 0
let tqmax = 0
let n = 1
while n < 12
  let h = 0
  while h < 2
    let tb = 4n*n + 2n + 2n*h
    let kb = 8*n + 4*h
    let kp = kb - 4
    if ex[kb] <> ex[kp]
      let tb0 = tb - 100p
      meas tran tck when v(ck250)=$&vhalf td=$&tb0 cross=1 > /dev/null
      meas tran tq when v(q0)=$&vhalf td=$&tb cross=1 > /dev/null
      let dt = tq - tck
      let ntq = ntq + 1
      let stq = stq + dt
      if dt > tqmax
        let tqmax = dt
      end
    end
    let h = h + 1
  end
  let n = n + 1
end
* -- pin charge over one rising edge (q/vdd)
meas tran q_ck250 integ i(vck250) from=23.99n to=24.5n > /dev/null
meas tran q_ck250_b integ i(vck250_b) from=25.99n to=26.5n > /dev/null
meas tran tdr when v(d0)=$&vhalf rise=2 > /dev/null
let tdr0 = tdr - 100p
let tdr1 = tdr + 400p
meas tran q_d0 integ i(vd0) from=$&tdr0 to=$&tdr1 > /dev/null
meas tran q_ser integ i(vsup_ser) from=8n to=40n > /dev/null
let wrong_bits = nbad
let bits_checked = 88
let tcq_ps = stq/ntq*1e12
let tcq_max_ps = tqmax*1e12
let cin_d0_ff = -q_d0/vsup*1e15
let cin_ck250_ff = -q_ck250/vsup*1e15
let cin_ck250_b_ff = -q_ck250_b/vsup*1e15
let e_ser_fj_per_bit = -q_ser*vsup/64*1e15
echo "wrong_bits = $&wrong_bits"
echo "bits_checked = $&bits_checked"
echo "tcq_ps = $&tcq_ps"
echo "tcq_max_ps = $&tcq_max_ps"
echo "cin_d0_ff = $&cin_d0_ff"
echo "cin_ck250_ff = $&cin_ck250_ff"
echo "cin_ck250_b_ff = $&cin_ck250_b_ff"
echo "e_ser_fj_per_bit = $&e_ser_fj_per_bit"
.endc
.end
