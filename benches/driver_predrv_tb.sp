* driver_predrv_tb -- predrv delay, output skew and input capacitance, loaded by capdrv: run with  python -m gapcap.runbench benches/driver_predrv_tb.sp --corner typical
* What is measured: the predriver (xdut) driven by the bench data pair through 100 ohm (PWL at
*   {vdd}, 30 ps ramps), loaded by its next stage, capdrv on the long-route codes (cs = 12, gm = 6)
*   with each line side as its lumped equivalent (1.85 pF) and rxterm (rl = 4). A second copy
*   (xdut_sk) gets in_b 20 ps late, to show how much input skew the cross-coupled pair takes out.
* Edges: in rises at 2 ns, falls at 4 ns (in_b the complement).
* Printed:
*   tpd_rise_ps / tpd_fall_ps   in (50%) -> out_p (50%), rising and falling in
*   skew_ps       worst |t50(out_p) - t50(out_n)| over the two edges, aligned inputs
*   skew_in20_ps  the same with in_b 20 ps late (input skew 20 ps)
*   cin_ff        input capacitance of in: charge through the 100 ohm source over the rising edge
*                 (2 ns - 100 ps .. 2 ns + 300 ps) divided by vdd
* Good: skew_ps < 10, skew_in20_ps well under 20, cin_ff 8..10.
.param cs_long=12 gm_long=6 rl_long=4
.include spice/predrv.spice
.include spice/capdrv.spice
.include spice/rxterm.spice
vtx vdd_tx 0 {vdd}
vrx vdd_rx 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vhalf half 0 {vdd/2}
* data pair: in rises at 2 ns, falls at 4 ns; in_b the complement; in_b_sk 20 ps late
vin in_src 0 pwl(0 0 1985p 0 2015p {vdd} 3985p {vdd} 4015p 0)
vinb inb_src 0 pwl(0 {vdd} 1985p {vdd} 2015p 0 3985p 0 4015p {vdd})
vinbs inbs_src 0 pwl(0 {vdd} 2005p {vdd} 2035p 0 4005p 0 4035p {vdd})
rin in_src in 100
rinb inb_src in_b 100
rin2 in_src in2 100
rinbs inbs_src in_b_sk 100
* device under test and its skewed copy
xdut in in_b out_p out_n vdd_tx 0 predrv
xdut_sk in2 in_b_sk out_p_sk out_n_sk vdd_tx 0 predrv
* loads: capdrv, long codes cs = 12 (cs2, cs3), gm = 6 (gm1, gm2); lines as lumped 1.85 pF; rxterm rl = 4
xdrv out_p out_n lo lo hi hi lo hi hi lo tx_p tx_n vdd_tx 0 capdrv
cl_p tx_p 0 1.85p
cl_n tx_n 0 1.85p
xrt tx_p tx_n lo lo hi vdd_rx 0 rxterm
xdrv_sk out_p_sk out_n_sk lo lo hi hi lo hi hi lo tx_p_sk tx_n_sk vdd_tx 0 capdrv
cl_p_sk tx_p_sk 0 1.85p
cl_n_sk tx_n_sk 0 1.85p
xrt_sk tx_p_sk tx_n_sk lo lo hi vdd_rx 0 rxterm
.tran 1p 5n 0 1p
.control
set num_threads=1                                 $ one thread a run
run
let d_in = v(in) - v(half)
let d_op = v(out_p) - v(half)
let d_on = v(out_n) - v(half)
let d_ops = v(out_p_sk) - v(half)
let d_ons = v(out_n_sk) - v(half)
let vdd_v = v(vdd_tx)[0]
meas tran t_in_r when d_in=0 rise=1
meas tran t_in_f when d_in=0 fall=1
meas tran t_op_r when d_op=0 rise=1
meas tran t_op_f when d_op=0 fall=1
meas tran t_on_f when d_on=0 fall=1
meas tran t_on_r when d_on=0 rise=1
meas tran t_ops_r when d_ops=0 rise=1
meas tran t_ops_f when d_ops=0 fall=1
meas tran t_ons_f when d_ons=0 fall=1
meas tran t_ons_r when d_ons=0 rise=1
let iin = (v(in_src) - v(in))/100
meas tran q_in integ iin from=1900p to=2300p
let tpd_rise_ps = (t_op_r - t_in_r)*1e12
let tpd_fall_ps = (t_op_f - t_in_f)*1e12
let sk1 = abs(t_op_r - t_on_f)
let sk2 = abs(t_op_f - t_on_r)
let skew_ps = sk1*1e12
if sk2 > sk1
  let skew_ps = sk2*1e12
end
let ss1 = abs(t_ops_r - t_ons_f)
let ss2 = abs(t_ops_f - t_ons_r)
let skew_in20_ps = ss1*1e12
if ss2 > ss1
  let skew_in20_ps = ss2*1e12
end
let cin_ff = q_in/vdd_v*1e15
echo "tpd_rise_ps = $&tpd_rise_ps"
echo "tpd_fall_ps = $&tpd_fall_ps"
echo "skew_ps = $&skew_ps"
echo "skew_in20_ps = $&skew_in20_ps"
echo "cin_ff = $&cin_ff"
.endc
.end
