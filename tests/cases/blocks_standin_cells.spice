* Plain-element stand-ins for the cells that gapcap.blocks' decks instantiate (tests/test_blocks.py):
* each has the cell's ports and the internal nodes the decks read, and a known answer for each reading.
* Behavioural sources and ideal lines are bench-side stand-ins for the tests only, never for the IP.
* Delays: capdrv's plates are an RC (a 30 ps ramp through tau = 20 ps: its delay and edges are computed in the
*   test); clkrx and clkbuf: matched ideal lines (T, rel = 10) behind a voltage copy, within a few ps.

* a smooth max(0, x) for currents (A): x for x >> 1e-7, 0 for x << -1e-7
.func sm(x) {0.5*(x + sqrt(x*x + 1e-14))}

* predrv: out_p = in, out_n = in_b, no delay
.subckt predrv in in_b out_p out_n vdd vss
b_p out_p vss v = v(in, vss)
b_n out_n vss v = v(in_b, vss)
.ends predrv

* capdrv: bottom plates = the data through an RC (rd x cd); Cs: a capacitor of 15 cu per side from a copy of the plate
*   scaled by cs_code/15 (behind 200 ohm, 72 ps, so that no ideal source drives a capacitor), so the charge is
*   cs_code x cu x dV(plate) and every unit sits on the pin (C_tx = ctx + 15 cu, less the 200 ohm's share at 1 GHz);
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
b_b0p bot0_p vss v = v(bd_p, vss)
b_b1p bot1_p vss v = v(bd_p, vss)
b_b2p bot2_p vss v = v(bd_p, vss)
b_b3p bot3_p vss v = v(bd_p, vss)
b_b0n bot0_n vss v = v(bd_n, vss)
b_b1n bot1_n vss v = v(bd_n, vss)
b_b2n bot2_n vss v = v(bd_n, vss)
b_b3n bot3_n vss v = v(bd_n, vss)
b_vbp vb_p vss v = (v(cs0,vss)+2*v(cs1,vss)+4*v(cs2,vss)+8*v(cs3,vss))/v(vdd,vss)/15*(1-v(idle,vss)/v(vdd,vss))*v(bd_p,vss)
b_vbn vb_n vss v = (v(cs0,vss)+2*v(cs1,vss)+4*v(cs2,vss)+8*v(cs3,vss))/v(vdd,vss)/15*(1-v(idle,vss)/v(vdd,vss))*v(bd_n,vss)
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
r_sp bot0_p sp 100
c_sp sp vss 100f
r_sn bot0_n sn 100
c_sn sn vss 100f
b_e vdd vss i = ({ce0}+{ce1}*(v(cs0,vss)+2*v(cs1,vss)+4*v(cs2,vss)+8*v(cs3,vss))/v(vdd,vss))/100f*(sm((v(bot0_p,vss)-v(sp,vss))/100) + sm((v(bot0_n,vss)-v(sn,vss))/100))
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

* clkbuf: ck = in delayed by tdr, ck_b = in_b delayed by tdf (unequal, so a swapped edge shows), matched ideal
*   lines (rel = 10) behind copies
.subckt clkbuf in in_b dly0 dly1 dly2 dly3 ck ck_b vdd vss params: tdr=60p tdf=120p
b_x x vss v = v(in, vss)
t_x x vss xd vss z0=50 td={tdr} rel=10
r_x xd vss 50
b_ck ck vss v = v(xd, vss)
b_y y vss v = v(in_b, vss)
t_y y vss yd vss z0=50 td={tdf} rel=10
r_y yd vss 50
b_ckb ck_b vss v = v(yd, vss)
.ends clkbuf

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
