* Plain-element stand-ins for the cells that gapcap.blocks' decks instantiate (tests/test_blocks.py):
* each has the cell's ports and the internal nodes the decks read, and a known answer for each reading.
* Behavioural sources and ideal lines are bench-side stand-ins for the tests only, never for the IP.
* Delays: capdrv's plates are an RC (a 30 ps ramp through tau = 20 ps: its delay and edges are computed in the
*   test); clkrx and clkbuf: matched ideal lines (T, rel = 10) behind a voltage copy, within a few ps; clkbuf's
*   delay grows by a known step a code (20 ps on ck, 35 ps on ck_b); clkdly's by 12 ps on out and 18 ps on out_b
*   a shared code, through binary stages of ideal lines.

* a smooth max(0, x) for currents (A): x for x >> 1e-7, 0 for x << -1e-7
.func sm(x) {0.5*(x + sqrt(x*x + 1e-14))}

* predrv: out_p = in, out_n = in_b, no delay
.subckt predrv in in_b out_p out_n vdd vss
b_p out_p vss v = v(in, vss)
b_n out_n vss v = v(in_b, vss)
.ends predrv

* capdrv: bottom plates = the data through an RC (rd x cd), each segment's plate a copy of it where its cs bit is
*   set and held at vss where it is not (as capdrv holds a disabled plate), behind 1 ohm (so that a deck's .ic can
*   set a plate node); Cs: a capacitor of 15 cu per side from the plates' weighted sum over 15 (behind 200 ohm,
*   72 ps, so that no ideal source drives a capacitor), so the charge is cs_code x cu x dV(plate) and every unit
*   sits on the pin (C_tx = ctx + 15 cu, less the 200 ohm's share at 1 GHz);
*   G = gm_code x gu per side from a copy of the data; idle = 1 stops both; the supply takes
*   (ce0 + ce1 x cs_code) x vdd a rising plate (either side), through a 100 ohm / 100 fF sense network
.subckt capdrv in_p in_n cs0 cs1 cs2 cs3 gm0 gm1 gm2 idle tx_p tx_n vdd vss
+ params: rd=1k cd=20f cu=24f gu=1u ctx=210f ce0=50f ce1=5f
b_xp xp vss v = v(in_p, vss)
r_p xp bd_p {rd}
c_p bd_p vss {cd}
b_xn xn vss v = v(in_n, vss)
r_n xn bd_n {rd}
c_n bd_n vss {cd}
b_b0p bot0_ps vss v = v(cs0,vss)/v(vdd,vss)*v(bd_p, vss)
r_b0p bot0_ps bot0_p 1
b_b1p bot1_ps vss v = v(cs1,vss)/v(vdd,vss)*v(bd_p, vss)
r_b1p bot1_ps bot1_p 1
b_b2p bot2_ps vss v = v(cs2,vss)/v(vdd,vss)*v(bd_p, vss)
r_b2p bot2_ps bot2_p 1
b_b3p bot3_ps vss v = v(cs3,vss)/v(vdd,vss)*v(bd_p, vss)
r_b3p bot3_ps bot3_p 1
b_b0n bot0_ns vss v = v(cs0,vss)/v(vdd,vss)*v(bd_n, vss)
r_b0n bot0_ns bot0_n 1
b_b1n bot1_ns vss v = v(cs1,vss)/v(vdd,vss)*v(bd_n, vss)
r_b1n bot1_ns bot1_n 1
b_b2n bot2_ns vss v = v(cs2,vss)/v(vdd,vss)*v(bd_n, vss)
r_b2n bot2_ns bot2_n 1
b_b3n bot3_ns vss v = v(cs3,vss)/v(vdd,vss)*v(bd_n, vss)
r_b3n bot3_ns bot3_n 1
b_vbp vb_p vss v = (v(bot0_p,vss)+2*v(bot1_p,vss)+4*v(bot2_p,vss)+8*v(bot3_p,vss))/15*(1-v(idle,vss)/v(vdd,vss))
b_vbn vb_n vss v = (v(bot0_n,vss)+2*v(bot1_n,vss)+4*v(bot2_n,vss)+8*v(bot3_n,vss))/15*(1-v(idle,vss)/v(vdd,vss))
b_bsp bs_p vss v = v(bd_p, vss)
b_bsn bs_n vss v = v(bd_n, vss)
r_csp vb_p vbr_p 200
r_csn vb_n vbr_n 200
c_csp vbr_p tx_p {15*cu}
c_csn vbr_n tx_n {15*cu}
b_gmop gmo_p vss v = v(in_p, vss)
b_gmon gmo_n vss v = v(in_n, vss)
b_gp vss tx_p i = {gu}*(v(gm0,vss)+2*v(gm1,vss)+4*v(gm2,vss))/v(vdd,vss)*(1-v(idle,vss)/v(vdd,vss))*(v(gmo_p,vss)-v(tx_p,vss))
b_gn vss tx_n i = {gu}*(v(gm0,vss)+2*v(gm1,vss)+4*v(gm2,vss))/v(vdd,vss)*(1-v(idle,vss)/v(vdd,vss))*(v(gmo_n,vss)-v(tx_n,vss))
c_txp tx_p vss {ctx}
c_txn tx_n vss {ctx}
r_sp bs_p sp 100
c_sp sp vss 100f
r_sn bs_n sn 100
c_sn sn vss 100f
b_e vdd vss i = ({ce0}+{ce1}*(v(cs0,vss)+2*v(cs1,vss)+4*v(cs2,vss)+8*v(cs3,vss))/v(vdd,vss))/100f*(sm((v(bs_p,vss)-v(sp,vss))/100) + sm((v(bs_n,vss)-v(sn,vss))/100))
* the Gm chain nodes that the decks' .nodeset names
r_c1p gmo_p gmr0_1_p 1k
r_c2p gmr0_1_p gmr0_2_p 1k
r_c3p gmr0_2_p gmr0_3_p 1k
r_c4p gmo_p gmr1_1_p 1k
r_c5p gmo_p gmsw0_p 1k
r_c6p gmo_p gmsw1_p 1k
r_c7p gmo_p gmsw2_p 1k
r_c1n gmo_n gmr0_1_n 1k
r_c2n gmr0_1_n gmr0_2_n 1k
r_c3n gmr0_2_n gmr0_3_n 1k
r_c4n gmo_n gmr1_1_n 1k
r_c5n gmo_n gmsw0_n 1k
r_c6n gmo_n gmsw1_n 1k
r_c7n gmo_n gmsw2_n 1k
.ends capdrv

* mux4to1: the 0100 nibble that model_tx's data inputs give, as a timed source: out rises 70 ps after each odd
*   ns (the ck1g rising edge that launches bit 1) and falls 70 ps after the next ck1g falling edge; out_b its
*   complement; the supply takes cm x vdd a rising output (either one), through a 100 ohm / 100 fF sense network
.subckt mux4to1 d0 d1 d2 d3 ck500 ck500_b ck1g ck1g_b out out_b vdd vss params: cm=20f
v_o out vss pulse(0 {vdd} 1.055n 30p 30p 470p 2n)
v_ob out_b vss pulse({vdd} 0 1.055n 30p 30p 470p 2n)
r_so out so 100
c_so so vss 100f
r_sb out_b sb 100
c_sb sb vss 100f
b_e vdd vss i = {cm}/100f*(sm((v(out,vss)-v(so,vss))/100) + sm((v(out_b,vss)-v(sb,vss))/100))
r_c1 ck1g vss 1meg
r_d0 d0 vss 1meg
r_d1 d1 vss 1meg
r_d2 d2 vss 1meg
r_d3 d3 vss 1meg
r_c5 ck500 vss 1meg
r_c5b ck500_b vss 1meg
r_c1b ck1g_b vss 1meg
.ends mux4to1

* rxterm: per side, a conductance rl_code x gu to vth, a leak rleak to vth, crx to vss
.subckt rxterm in_p in_n rl0 rl1 rl2 vdd vss params: gu=16u vth=1.116 crx=40f rleak=1e12
b_th th vss v = {vth}
b_rp vss in_p i = {gu}*(v(rl0,vss)+2*v(rl1,vss)+4*v(rl2,vss))/v(vdd,vss)*(v(th,vss)-v(in_p,vss))
b_rn vss in_n i = {gu}*(v(rl0,vss)+2*v(rl1,vss)+4*v(rl2,vss))/v(vdd,vss)*(v(th,vss)-v(in_n,vss))
r_lp in_p th {rleak}
r_ln in_n th {rleak}
c_rp in_p vss {crx}
c_rn in_n vss {crx}
.ends rxterm

* pad (a bench model in the project; here a plain one): cpad at the pin, rs pin -> core
.subckt pad pin core vdd vss params: cpad=120f rs=2.5
c_b pin vss {cpad}
r_s pin core {rs}
.ends pad

* clkrx: cin on each input; out/out_b switch td after the input difference crosses 0 (a matched ideal line, rel = 10,
*   behind a copy of the difference, then a comparator); the first-stage nodes a_p/a_n carry a 1 GHz sine (0.5 V,
*   opposite on a_n) behind r into c (the only noise: r's)
.subckt clkrx in_p in_n out out_b vdd vss params: td=150p cin=13f r=100 c=10f
c_ip in_p vss {cin}
c_in in_n vss {cin}
b_x x vss v = v(in_p, vss) - v(in_n, vss)
t_x x vss xd vss z0=50 td={td} rel=10
r_x xd vss 50
b_o out vss v = v(vdd, vss)*0.5*(1 + tanh(1000*v(xd, vss)))
b_ob out_b vss v = v(vdd, vss)*0.5*(1 - tanh(1000*v(xd, vss)))
b_ep ep vss v = 0.9 + 0.5*sin(6.283185307e9*time)
r_ap ep a_p {r}
c_ap a_p vss {c}
b_en en vss v = 0.9 - 0.5*sin(6.283185307e9*time)
r_an en a_n {r}
c_an a_n vss {c}
.ends clkrx

* dstep: one step of the stand-in clkbuf's delay chain: a copy of a, delayed by td (a matched ideal line, rel = 10)
.subckt dstep a b vss params: td=20p
b_c c vss v = v(a, vss)
t_c c vss b vss z0=50 td={td} rel=10
r_c b vss 50
.ends dstep

* clkbuf: ck = in delayed by tdr + K x sr, ck_b = in_b delayed by tdf + K x sf at delay code K = dly0 + 2 dly1
*   + 4 dly2 + 8 dly3 (unequal, so a swapped edge or a swapped table shows): a copy of the input through an RC
*   (tau 5 ps), a matched ideal line (rel = 10), a chain of 15 dstep a side, the code's tap picked by a weight of
*   the code pins, and an RC (tau 5 ps) again before a copy drives the pin. The two RCs put the 50 % crossing
*   1.678 tau = 8.39 ps after the input's (1 - e^-x (1 + x) = 1/2), which the first line's delay leaves out; they
*   also make the simulator step finely at both ends of the lines, so no crossing is interpolated over a long step
.subckt clkbuf in in_b dly0 dly1 dly2 dly3 ck ck_b vdd vss params: tdr=60p tdf=120p sr=20p sf=35p tau=5p
b_x x vss v = v(in, vss)
r_x x xs 1k
c_x xs vss {tau/1k}
b_xs xb vss v = v(xs, vss)
t_x xb vss r0 vss z0=50 td={tdr-1.678*tau} rel=10
r_x0 r0 vss 50
x_r1 r0 r1 vss dstep td={sr}
x_r2 r1 r2 vss dstep td={sr}
x_r3 r2 r3 vss dstep td={sr}
x_r4 r3 r4 vss dstep td={sr}
x_r5 r4 r5 vss dstep td={sr}
x_r6 r5 r6 vss dstep td={sr}
x_r7 r6 r7 vss dstep td={sr}
x_r8 r7 r8 vss dstep td={sr}
x_r9 r8 r9 vss dstep td={sr}
x_r10 r9 r10 vss dstep td={sr}
x_r11 r10 r11 vss dstep td={sr}
x_r12 r11 r12 vss dstep td={sr}
x_r13 r12 r13 vss dstep td={sr}
x_r14 r13 r14 vss dstep td={sr}
x_r15 r14 r15 vss dstep td={sr}
b_y y vss v = v(in_b, vss)
r_y y ys 1k
c_y ys vss {tau/1k}
b_ys yb vss v = v(ys, vss)
t_y yb vss f0 vss z0=50 td={tdf-1.678*tau} rel=10
r_y0 f0 vss 50
x_f1 f0 f1 vss dstep td={sf}
x_f2 f1 f2 vss dstep td={sf}
x_f3 f2 f3 vss dstep td={sf}
x_f4 f3 f4 vss dstep td={sf}
x_f5 f4 f5 vss dstep td={sf}
x_f6 f5 f6 vss dstep td={sf}
x_f7 f6 f7 vss dstep td={sf}
x_f8 f7 f8 vss dstep td={sf}
x_f9 f8 f9 vss dstep td={sf}
x_f10 f9 f10 vss dstep td={sf}
x_f11 f10 f11 vss dstep td={sf}
x_f12 f11 f12 vss dstep td={sf}
x_f13 f12 f13 vss dstep td={sf}
x_f14 f13 f14 vss dstep td={sf}
x_f15 f14 f15 vss dstep td={sf}
b_code code vss v = (v(dly0,vss) + 2*v(dly1,vss) + 4*v(dly2,vss) + 8*v(dly3,vss))/v(vdd,vss)
b_ckr ckr vss v = u(0.5-abs(v(code,vss)-0))*v(r0,vss)
+ + u(0.5-abs(v(code,vss)-1))*v(r1,vss) + u(0.5-abs(v(code,vss)-2))*v(r2,vss) + u(0.5-abs(v(code,vss)-3))*v(r3,vss) + u(0.5-abs(v(code,vss)-4))*v(r4,vss)
+ + u(0.5-abs(v(code,vss)-5))*v(r5,vss) + u(0.5-abs(v(code,vss)-6))*v(r6,vss) + u(0.5-abs(v(code,vss)-7))*v(r7,vss) + u(0.5-abs(v(code,vss)-8))*v(r8,vss)
+ + u(0.5-abs(v(code,vss)-9))*v(r9,vss) + u(0.5-abs(v(code,vss)-10))*v(r10,vss) + u(0.5-abs(v(code,vss)-11))*v(r11,vss) + u(0.5-abs(v(code,vss)-12))*v(r12,vss)
+ + u(0.5-abs(v(code,vss)-13))*v(r13,vss) + u(0.5-abs(v(code,vss)-14))*v(r14,vss) + u(0.5-abs(v(code,vss)-15))*v(r15,vss)
r_ckr ckr ckrs 1k
c_ckr ckrs vss {tau/1k}
b_ck ck vss v = v(ckrs, vss)
b_ckbr ckbr vss v = u(0.5-abs(v(code,vss)-0))*v(f0,vss)
+ + u(0.5-abs(v(code,vss)-1))*v(f1,vss) + u(0.5-abs(v(code,vss)-2))*v(f2,vss) + u(0.5-abs(v(code,vss)-3))*v(f3,vss) + u(0.5-abs(v(code,vss)-4))*v(f4,vss)
+ + u(0.5-abs(v(code,vss)-5))*v(f5,vss) + u(0.5-abs(v(code,vss)-6))*v(f6,vss) + u(0.5-abs(v(code,vss)-7))*v(f7,vss) + u(0.5-abs(v(code,vss)-8))*v(f8,vss)
+ + u(0.5-abs(v(code,vss)-9))*v(f9,vss) + u(0.5-abs(v(code,vss)-10))*v(f10,vss) + u(0.5-abs(v(code,vss)-11))*v(f11,vss) + u(0.5-abs(v(code,vss)-12))*v(f12,vss)
+ + u(0.5-abs(v(code,vss)-13))*v(f13,vss) + u(0.5-abs(v(code,vss)-14))*v(f14,vss) + u(0.5-abs(v(code,vss)-15))*v(f15,vss)
r_ckbr ckbr ckbrs 1k
c_ckbr ckbrs vss {tau/1k}
b_ckb ck_b vss v = v(ckbrs, vss)
.ends clkbuf

* clkdly: out = in delayed by K x sr, out_b = in_b delayed by K x sf at shared code K = the count of its
*   thermometer unit lines ct1..ct31 that are high (unequal, so a swapped edge or table shows): the count's
*   binary bits pick five stages that each pass their input or a copy of it delayed by a matched ideal line of
*   2^k steps (rel = 10), between a copy of the input through an RC (tau 5 ps) and an RC (tau 5 ps) again before
*   a copy drives the pin: the two RCs add 2 x 1.678 tau = 16.8 ps at every code (in the known path delays of
*   tests/test_blocks.py)
.subckt clkdly in in_b ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15 ct16 ct17 ct18 ct19 ct20 ct21 ct22 ct23 ct24 ct25 ct26 ct27 ct28 ct29 ct30 ct31 out out_b vdd vss params: sr=12p sf=18p tau=5p
b_code code vss v = (v(ct1,vss) + v(ct2,vss) + v(ct3,vss) + v(ct4,vss) + v(ct5,vss) + v(ct6,vss) + v(ct7,vss) + v(ct8,vss) + v(ct9,vss) + v(ct10,vss) + v(ct11,vss) + v(ct12,vss) + v(ct13,vss) + v(ct14,vss) + v(ct15,vss) + v(ct16,vss) + v(ct17,vss) + v(ct18,vss) + v(ct19,vss) + v(ct20,vss) + v(ct21,vss) + v(ct22,vss) + v(ct23,vss) + v(ct24,vss) + v(ct25,vss) + v(ct26,vss) + v(ct27,vss) + v(ct28,vss) + v(ct29,vss) + v(ct30,vss) + v(ct31,vss))/v(vdd,vss)
b_cb0 cb0 vss v = floor(v(code,vss)/1 + 0.5e-3) - 2*floor(v(code,vss)/2 + 0.5e-3)
b_cb1 cb1 vss v = floor(v(code,vss)/2 + 0.5e-3) - 2*floor(v(code,vss)/4 + 0.5e-3)
b_cb2 cb2 vss v = floor(v(code,vss)/4 + 0.5e-3) - 2*floor(v(code,vss)/8 + 0.5e-3)
b_cb3 cb3 vss v = floor(v(code,vss)/8 + 0.5e-3) - 2*floor(v(code,vss)/16 + 0.5e-3)
b_cb4 cb4 vss v = floor(v(code,vss)/16 + 0.5e-3) - 2*floor(v(code,vss)/32 + 0.5e-3)
b_rx rx vss v = v(in, vss)
r_rx rx rs0 1k
c_rx rs0 vss {tau/1k}
b_rc0 rc0 vss v = v(rs0, vss)
x_rd0 rc0 rd0 vss dstep td={1*sr}
b_rs1 rs1 vss v = u(v(cb0,vss)-0.5)*v(rd0,vss) + (1-u(v(cb0,vss)-0.5))*v(rs0,vss)
b_rc1 rc1 vss v = v(rs1, vss)
x_rd1 rc1 rd1 vss dstep td={2*sr}
b_rs2 rs2 vss v = u(v(cb1,vss)-0.5)*v(rd1,vss) + (1-u(v(cb1,vss)-0.5))*v(rs1,vss)
b_rc2 rc2 vss v = v(rs2, vss)
x_rd2 rc2 rd2 vss dstep td={4*sr}
b_rs3 rs3 vss v = u(v(cb2,vss)-0.5)*v(rd2,vss) + (1-u(v(cb2,vss)-0.5))*v(rs2,vss)
b_rc3 rc3 vss v = v(rs3, vss)
x_rd3 rc3 rd3 vss dstep td={8*sr}
b_rs4 rs4 vss v = u(v(cb3,vss)-0.5)*v(rd3,vss) + (1-u(v(cb3,vss)-0.5))*v(rs3,vss)
b_rc4 rc4 vss v = v(rs4, vss)
x_rd4 rc4 rd4 vss dstep td={16*sr}
b_rs5 rs5 vss v = u(v(cb4,vss)-0.5)*v(rd4,vss) + (1-u(v(cb4,vss)-0.5))*v(rs4,vss)
r_ro rs5 ros 1k
c_ro ros vss {tau/1k}
b_ro out vss v = v(ros, vss)
b_fx fx vss v = v(in_b, vss)
r_fx fx fs0 1k
c_fx fs0 vss {tau/1k}
b_fc0 fc0 vss v = v(fs0, vss)
x_fd0 fc0 fd0 vss dstep td={1*sf}
b_fs1 fs1 vss v = u(v(cb0,vss)-0.5)*v(fd0,vss) + (1-u(v(cb0,vss)-0.5))*v(fs0,vss)
b_fc1 fc1 vss v = v(fs1, vss)
x_fd1 fc1 fd1 vss dstep td={2*sf}
b_fs2 fs2 vss v = u(v(cb1,vss)-0.5)*v(fd1,vss) + (1-u(v(cb1,vss)-0.5))*v(fs1,vss)
b_fc2 fc2 vss v = v(fs2, vss)
x_fd2 fc2 fd2 vss dstep td={4*sf}
b_fs3 fs3 vss v = u(v(cb2,vss)-0.5)*v(fd2,vss) + (1-u(v(cb2,vss)-0.5))*v(fs2,vss)
b_fc3 fc3 vss v = v(fs3, vss)
x_fd3 fc3 fd3 vss dstep td={8*sf}
b_fs4 fs4 vss v = u(v(cb3,vss)-0.5)*v(fd3,vss) + (1-u(v(cb3,vss)-0.5))*v(fs3,vss)
b_fc4 fc4 vss v = v(fs4, vss)
x_fd4 fc4 fd4 vss dstep td={16*sf}
b_fs5 fs5 vss v = u(v(cb4,vss)-0.5)*v(fd4,vss) + (1-u(v(cb4,vss)-0.5))*v(fs4,vss)
r_fo fs5 fos 1k
c_fo fos vss {tau/1k}
b_fo out_b vss v = v(fos, vss)
.ends clkdly

* slicer: a clock-pin capacitance; outputs and inputs to vss through 1 MOhm
.subckt slicer in_p in_n clk trim0 trim1 trim2 trim3 trim4 trim5 q q_b vdd vss
c_clk clk vss 17f
r_q q vss 1meg
r_qb q_b vss 1meg
r_ip in_p vss 1meg
r_in in_n vss 1meg
.ends slicer

* div4: clock-pin capacitances; outputs to vss through 1 MOhm
.subckt div4 ck ck_b rst ck250 ck250_b vdd vss
c_ck ck vss 3f
c_ckb ck_b vss 3f
r_rst rst vss 1meg
r_o ck250 vss 1meg
r_ob ck250_b vss 1meg
.ends div4
