* Plain-element stand-ins for the cells that gapcap.blocks' decks instantiate (tests/test_blocks.py):
* each has the cell's ports and the internal nodes the decks read, and a known answer for each reading.
* Behavioural sources and ideal lines are bench-side stand-ins for the tests only, never for the IP.
* Delays: capdrv's plates are an RC (a 30 ps ramp through tau = 60 ps: its delay and edges are computed in the
*   test); clkpi, clkrx, clkspine and clkbuf: matched ideal lines (T, rel = 10) behind a voltage copy, with no RC
*   between them (an RC's delay would depend on the edge it is given, and RCs of a few ps did not make the
*   simulator step finely enough to read their crossings within a few ps), within a ps or so; clkpi's delay grows
*   by a known step a shared code (9 ps on out, 14 ps on out_b) and clkbuf's a fine code (10 ps on ck, 16 ps on
*   ck_b), each code through its own line.

* a smooth max(0, x) for currents (A): x for x >> 1e-7, 0 for x << -1e-7
.func sm(x) {0.5*(x + sqrt(x*x + 1e-14))}

* dstep: a copy of a, delayed by td (a matched ideal line, rel = 10)
.subckt dstep a b vss params: td=20p
b_c c vss v = v(a, vss)
t_c c vss b vss z0=50 td={td} rel=10
r_c b vss 50
.ends dstep

* dtap: one code's tap of the stand-in clkpi and clkbuf: a (a copy of the cell's input, driven by an ideal
*   source) delayed by td (a matched ideal line, rel = 10), put into the summing node y as a current while
*   the code node c reads k (y has 1 ohm to vss: its voltage is the tap's while c = k)
.subckt dtap a y c vss params: k=0 td=100p
t_a a vss d vss z0=50 td={td} rel=10
r_d d vss 50
b_y vss y i = u(0.5-abs(v(c,vss)-{k}))*v(d,vss)
.ends dtap

* predrv: out_p = in, out_n = in_b, no delay
.subckt predrv in in_b out_p out_n vdd vss
b_p out_p vss v = v(in, vss)
b_n out_n vss v = v(in_b, vss)
.ends predrv

* capdrv: bottom plates = the data through an RC (rd x cd, 60 ps: model_clk reads the clock lane's plates from
*   clkpi's out crossing with `meas ... td=`, and ngspice reads a crossing between the first two time points
*   after td from the next pair, so the plates' must come more than two 20-ps steps later), each segment's
*   plate a copy of it where its cs bit is set and held at vss where it is not (as capdrv holds a disabled
*   plate), behind 1 ohm (so that a deck's .ic can set a plate node); Cs: a capacitor of 15 cu per side from the plates' weighted sum over 15 (behind 200 ohm,
*   72 ps, so that no ideal source drives a capacitor), so the charge is cs_code x cu x dV(plate) and every unit
*   sits on the pin (C_tx = ctx + 15 cu, less the 200 ohm's share at 1 GHz);
*   G = gm_code x gu per side from a copy of the data; idle = 1 stops both; the supply takes
*   (ce0 + ce1 x cs_code) x vdd a rising plate (either side), through a 100 ohm / 100 fF sense network
.subckt capdrv in_p in_n cs0 cs1 cs2 cs3 gm0 gm1 gm2 idle tx_p tx_n vdd vss
+ params: rd=1k cd=60f cu=24f gu=1u ctx=210f ce0=50f ce1=5f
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

* clkrx: cin on each input; out/out_b cross vdd/2 td after the input difference crosses 0 (a matched ideal line,
*   rel = 10, behind a copy of the difference, then a soft comparator, vdd/2 (1 + tanh(20/V x)): its edge lasts
*   about 20 ps on the line's crossing slope, so the simulator's steps of up to 20 ps sample it, where a hard one
*   switched between two points and moved the crossing read by up to half a step); the first-stage nodes a_p/a_n
*   carry a 1 GHz sine (0.5 V, opposite on a_n) behind r into c (the only noise: r's)
.subckt clkrx in_p in_n out out_b vdd vss params: td=150p cin=13f r=100 c=10f
c_ip in_p vss {cin}
c_in in_n vss {cin}
b_x x vss v = v(in_p, vss) - v(in_n, vss)
t_x x vss xd vss z0=50 td={td} rel=10
r_x xd vss 50
b_o out vss v = v(vdd, vss)*0.5*(1 + tanh(20*v(xd, vss)))
b_ob out_b vss v = v(vdd, vss)*0.5*(1 - tanh(20*v(xd, vss)))
b_ep ep vss v = 0.9 + 0.5*sin(6.283185307e9*time)
r_ap ep a_p {r}
c_ap a_p vss {c}
b_en en vss v = 0.9 - 0.5*sin(6.283185307e9*time)
r_an en a_n {r}
c_an a_n vss {c}
.ends clkrx

* clkpi: out = i delayed by tdr + (C mod 16) x sr + 250 ps x floor(C / 16), out_b = i_b delayed by tdf +
*   (C mod 16) x sf + 250 ps x floor(C / 16) at shared code C (unequal steps, so a swapped edge or a swapped
*   table shows; a quadrant on is a quarter period later, as the real clkpi's phases make it, which
*   model_clkpi's one-quadrant read relies on). C is decoded from the one-hot lines as clkpi's header defines
*   them (unit j on phase floor((C + j) / 16) mod 4): unit 0's phase p0 = floor(C / 16), and the count of
*   units one phase ahead of it (mod 4) = C mod 16, so C = 16 p0 + that count, 0..63, rising by one a step
*   and 63 -> 0 at the wrap. Each code's delay is its own matched ideal line (rel = 10) from a copy of the
*   input, picked by C (dtap): out is the input's edge (the bench's 30 ps ramp) moved by exactly that delay,
*   with no RC, so the capdrv stand-in's RC sees the same ramp as from a bench source (tests/test_blocks.py's
*   TD_CD_S). model_clkpi reads codes 0..16 (code 16: tdr + 250 ps, tdf + 250 ps). q and q_b are not
*   used.
.subckt clkpi i i_b q q_b u0p0 u0p1 u0p2 u0p3 u1p0 u1p1 u1p2 u1p3 u2p0 u2p1 u2p2 u2p3 u3p0 u3p1 u3p2 u3p3 u4p0
+ u4p1 u4p2 u4p3 u5p0 u5p1 u5p2 u5p3 u6p0 u6p1 u6p2 u6p3 u7p0 u7p1 u7p2 u7p3 u8p0 u8p1 u8p2 u8p3 u9p0 u9p1
+ u9p2 u9p3 u10p0 u10p1 u10p2 u10p3 u11p0 u11p1 u11p2 u11p3 u12p0 u12p1 u12p2 u12p3 u13p0 u13p1 u13p2 u13p3
+ u14p0 u14p1 u14p2 u14p3 u15p0 u15p1 u15p2 u15p3
+ out out_b vdd vss params: tdr=90p tdf=130p sr=9p sf=14p
b_n0 n0 vss v = (v(u0p0,vss) + v(u1p0,vss) + v(u2p0,vss) + v(u3p0,vss) + v(u4p0,vss) + v(u5p0,vss) + v(u6p0,vss) + v(u7p0,vss) + v(u8p0,vss) + v(u9p0,vss) + v(u10p0,vss) + v(u11p0,vss) + v(u12p0,vss) + v(u13p0,vss) + v(u14p0,vss) + v(u15p0,vss))/v(vdd,vss)
b_n1 n1 vss v = (v(u0p1,vss) + v(u1p1,vss) + v(u2p1,vss) + v(u3p1,vss) + v(u4p1,vss) + v(u5p1,vss) + v(u6p1,vss) + v(u7p1,vss) + v(u8p1,vss) + v(u9p1,vss) + v(u10p1,vss) + v(u11p1,vss) + v(u12p1,vss) + v(u13p1,vss) + v(u14p1,vss) + v(u15p1,vss))/v(vdd,vss)
b_n2 n2 vss v = (v(u0p2,vss) + v(u1p2,vss) + v(u2p2,vss) + v(u3p2,vss) + v(u4p2,vss) + v(u5p2,vss) + v(u6p2,vss) + v(u7p2,vss) + v(u8p2,vss) + v(u9p2,vss) + v(u10p2,vss) + v(u11p2,vss) + v(u12p2,vss) + v(u13p2,vss) + v(u14p2,vss) + v(u15p2,vss))/v(vdd,vss)
b_n3 n3 vss v = (v(u0p3,vss) + v(u1p3,vss) + v(u2p3,vss) + v(u3p3,vss) + v(u4p3,vss) + v(u5p3,vss) + v(u6p3,vss) + v(u7p3,vss) + v(u8p3,vss) + v(u9p3,vss) + v(u10p3,vss) + v(u11p3,vss) + v(u12p3,vss) + v(u13p3,vss) + v(u14p3,vss) + v(u15p3,vss))/v(vdd,vss)
b_p0 p0 vss v = (v(u0p1,vss) + 2*v(u0p2,vss) + 3*v(u0p3,vss))/v(vdd,vss)
b_c c vss v = 16*v(p0,vss) + u(0.5-abs(v(p0,vss)-0))*v(n1,vss) + u(0.5-abs(v(p0,vss)-1))*v(n2,vss)
+ + u(0.5-abs(v(p0,vss)-2))*v(n3,vss) + u(0.5-abs(v(p0,vss)-3))*v(n0,vss)
b_x x vss v = v(i, vss)
x_r0 x yr c vss dtap k=0 td={tdr+0*sr+0p}
x_r1 x yr c vss dtap k=1 td={tdr+1*sr+0p}
x_r2 x yr c vss dtap k=2 td={tdr+2*sr+0p}
x_r3 x yr c vss dtap k=3 td={tdr+3*sr+0p}
x_r4 x yr c vss dtap k=4 td={tdr+4*sr+0p}
x_r5 x yr c vss dtap k=5 td={tdr+5*sr+0p}
x_r6 x yr c vss dtap k=6 td={tdr+6*sr+0p}
x_r7 x yr c vss dtap k=7 td={tdr+7*sr+0p}
x_r8 x yr c vss dtap k=8 td={tdr+8*sr+0p}
x_r9 x yr c vss dtap k=9 td={tdr+9*sr+0p}
x_r10 x yr c vss dtap k=10 td={tdr+10*sr+0p}
x_r11 x yr c vss dtap k=11 td={tdr+11*sr+0p}
x_r12 x yr c vss dtap k=12 td={tdr+12*sr+0p}
x_r13 x yr c vss dtap k=13 td={tdr+13*sr+0p}
x_r14 x yr c vss dtap k=14 td={tdr+14*sr+0p}
x_r15 x yr c vss dtap k=15 td={tdr+15*sr+0p}
x_r16 x yr c vss dtap k=16 td={tdr+0*sr+250p}
x_r17 x yr c vss dtap k=17 td={tdr+1*sr+250p}
x_r18 x yr c vss dtap k=18 td={tdr+2*sr+250p}
x_r19 x yr c vss dtap k=19 td={tdr+3*sr+250p}
x_r20 x yr c vss dtap k=20 td={tdr+4*sr+250p}
x_r21 x yr c vss dtap k=21 td={tdr+5*sr+250p}
x_r22 x yr c vss dtap k=22 td={tdr+6*sr+250p}
x_r23 x yr c vss dtap k=23 td={tdr+7*sr+250p}
x_r24 x yr c vss dtap k=24 td={tdr+8*sr+250p}
x_r25 x yr c vss dtap k=25 td={tdr+9*sr+250p}
x_r26 x yr c vss dtap k=26 td={tdr+10*sr+250p}
x_r27 x yr c vss dtap k=27 td={tdr+11*sr+250p}
x_r28 x yr c vss dtap k=28 td={tdr+12*sr+250p}
x_r29 x yr c vss dtap k=29 td={tdr+13*sr+250p}
x_r30 x yr c vss dtap k=30 td={tdr+14*sr+250p}
x_r31 x yr c vss dtap k=31 td={tdr+15*sr+250p}
x_r32 x yr c vss dtap k=32 td={tdr+0*sr+500p}
x_r33 x yr c vss dtap k=33 td={tdr+1*sr+500p}
x_r34 x yr c vss dtap k=34 td={tdr+2*sr+500p}
x_r35 x yr c vss dtap k=35 td={tdr+3*sr+500p}
x_r36 x yr c vss dtap k=36 td={tdr+4*sr+500p}
x_r37 x yr c vss dtap k=37 td={tdr+5*sr+500p}
x_r38 x yr c vss dtap k=38 td={tdr+6*sr+500p}
x_r39 x yr c vss dtap k=39 td={tdr+7*sr+500p}
x_r40 x yr c vss dtap k=40 td={tdr+8*sr+500p}
x_r41 x yr c vss dtap k=41 td={tdr+9*sr+500p}
x_r42 x yr c vss dtap k=42 td={tdr+10*sr+500p}
x_r43 x yr c vss dtap k=43 td={tdr+11*sr+500p}
x_r44 x yr c vss dtap k=44 td={tdr+12*sr+500p}
x_r45 x yr c vss dtap k=45 td={tdr+13*sr+500p}
x_r46 x yr c vss dtap k=46 td={tdr+14*sr+500p}
x_r47 x yr c vss dtap k=47 td={tdr+15*sr+500p}
x_r48 x yr c vss dtap k=48 td={tdr+0*sr+750p}
x_r49 x yr c vss dtap k=49 td={tdr+1*sr+750p}
x_r50 x yr c vss dtap k=50 td={tdr+2*sr+750p}
x_r51 x yr c vss dtap k=51 td={tdr+3*sr+750p}
x_r52 x yr c vss dtap k=52 td={tdr+4*sr+750p}
x_r53 x yr c vss dtap k=53 td={tdr+5*sr+750p}
x_r54 x yr c vss dtap k=54 td={tdr+6*sr+750p}
x_r55 x yr c vss dtap k=55 td={tdr+7*sr+750p}
x_r56 x yr c vss dtap k=56 td={tdr+8*sr+750p}
x_r57 x yr c vss dtap k=57 td={tdr+9*sr+750p}
x_r58 x yr c vss dtap k=58 td={tdr+10*sr+750p}
x_r59 x yr c vss dtap k=59 td={tdr+11*sr+750p}
x_r60 x yr c vss dtap k=60 td={tdr+12*sr+750p}
x_r61 x yr c vss dtap k=61 td={tdr+13*sr+750p}
x_r62 x yr c vss dtap k=62 td={tdr+14*sr+750p}
x_r63 x yr c vss dtap k=63 td={tdr+15*sr+750p}
r_yr yr vss 1
b_o out vss v = v(yr, vss)
b_xb xb vss v = v(i_b, vss)
x_f0 xb yf c vss dtap k=0 td={tdf+0*sf+0p}
x_f1 xb yf c vss dtap k=1 td={tdf+1*sf+0p}
x_f2 xb yf c vss dtap k=2 td={tdf+2*sf+0p}
x_f3 xb yf c vss dtap k=3 td={tdf+3*sf+0p}
x_f4 xb yf c vss dtap k=4 td={tdf+4*sf+0p}
x_f5 xb yf c vss dtap k=5 td={tdf+5*sf+0p}
x_f6 xb yf c vss dtap k=6 td={tdf+6*sf+0p}
x_f7 xb yf c vss dtap k=7 td={tdf+7*sf+0p}
x_f8 xb yf c vss dtap k=8 td={tdf+8*sf+0p}
x_f9 xb yf c vss dtap k=9 td={tdf+9*sf+0p}
x_f10 xb yf c vss dtap k=10 td={tdf+10*sf+0p}
x_f11 xb yf c vss dtap k=11 td={tdf+11*sf+0p}
x_f12 xb yf c vss dtap k=12 td={tdf+12*sf+0p}
x_f13 xb yf c vss dtap k=13 td={tdf+13*sf+0p}
x_f14 xb yf c vss dtap k=14 td={tdf+14*sf+0p}
x_f15 xb yf c vss dtap k=15 td={tdf+15*sf+0p}
x_f16 xb yf c vss dtap k=16 td={tdf+0*sf+250p}
x_f17 xb yf c vss dtap k=17 td={tdf+1*sf+250p}
x_f18 xb yf c vss dtap k=18 td={tdf+2*sf+250p}
x_f19 xb yf c vss dtap k=19 td={tdf+3*sf+250p}
x_f20 xb yf c vss dtap k=20 td={tdf+4*sf+250p}
x_f21 xb yf c vss dtap k=21 td={tdf+5*sf+250p}
x_f22 xb yf c vss dtap k=22 td={tdf+6*sf+250p}
x_f23 xb yf c vss dtap k=23 td={tdf+7*sf+250p}
x_f24 xb yf c vss dtap k=24 td={tdf+8*sf+250p}
x_f25 xb yf c vss dtap k=25 td={tdf+9*sf+250p}
x_f26 xb yf c vss dtap k=26 td={tdf+10*sf+250p}
x_f27 xb yf c vss dtap k=27 td={tdf+11*sf+250p}
x_f28 xb yf c vss dtap k=28 td={tdf+12*sf+250p}
x_f29 xb yf c vss dtap k=29 td={tdf+13*sf+250p}
x_f30 xb yf c vss dtap k=30 td={tdf+14*sf+250p}
x_f31 xb yf c vss dtap k=31 td={tdf+15*sf+250p}
x_f32 xb yf c vss dtap k=32 td={tdf+0*sf+500p}
x_f33 xb yf c vss dtap k=33 td={tdf+1*sf+500p}
x_f34 xb yf c vss dtap k=34 td={tdf+2*sf+500p}
x_f35 xb yf c vss dtap k=35 td={tdf+3*sf+500p}
x_f36 xb yf c vss dtap k=36 td={tdf+4*sf+500p}
x_f37 xb yf c vss dtap k=37 td={tdf+5*sf+500p}
x_f38 xb yf c vss dtap k=38 td={tdf+6*sf+500p}
x_f39 xb yf c vss dtap k=39 td={tdf+7*sf+500p}
x_f40 xb yf c vss dtap k=40 td={tdf+8*sf+500p}
x_f41 xb yf c vss dtap k=41 td={tdf+9*sf+500p}
x_f42 xb yf c vss dtap k=42 td={tdf+10*sf+500p}
x_f43 xb yf c vss dtap k=43 td={tdf+11*sf+500p}
x_f44 xb yf c vss dtap k=44 td={tdf+12*sf+500p}
x_f45 xb yf c vss dtap k=45 td={tdf+13*sf+500p}
x_f46 xb yf c vss dtap k=46 td={tdf+14*sf+500p}
x_f47 xb yf c vss dtap k=47 td={tdf+15*sf+500p}
x_f48 xb yf c vss dtap k=48 td={tdf+0*sf+750p}
x_f49 xb yf c vss dtap k=49 td={tdf+1*sf+750p}
x_f50 xb yf c vss dtap k=50 td={tdf+2*sf+750p}
x_f51 xb yf c vss dtap k=51 td={tdf+3*sf+750p}
x_f52 xb yf c vss dtap k=52 td={tdf+4*sf+750p}
x_f53 xb yf c vss dtap k=53 td={tdf+5*sf+750p}
x_f54 xb yf c vss dtap k=54 td={tdf+6*sf+750p}
x_f55 xb yf c vss dtap k=55 td={tdf+7*sf+750p}
x_f56 xb yf c vss dtap k=56 td={tdf+8*sf+750p}
x_f57 xb yf c vss dtap k=57 td={tdf+9*sf+750p}
x_f58 xb yf c vss dtap k=58 td={tdf+10*sf+750p}
x_f59 xb yf c vss dtap k=59 td={tdf+11*sf+750p}
x_f60 xb yf c vss dtap k=60 td={tdf+12*sf+750p}
x_f61 xb yf c vss dtap k=61 td={tdf+13*sf+750p}
x_f62 xb yf c vss dtap k=62 td={tdf+14*sf+750p}
x_f63 xb yf c vss dtap k=63 td={tdf+15*sf+750p}
r_yf yf vss 1
b_ob out_b vss v = v(yf, vss)
r_q q vss 1meg
r_qb q_b vss 1meg
.ends clkpi

* clkspine: spc/spc_b copies of in/in_b (the spine at its driver, div4's clock), out/out_b in/in_b delayed by td
*   (a matched ideal line, dstep)
.subckt clkspine in in_b spc spc_b out out_b vdd vss params: td=60p
b_spc spc vss v = v(in, vss)
b_spcb spc_b vss v = v(in_b, vss)
x_o in out vss dstep td={td}
x_ob in_b out_b vss dstep td={td}
.ends clkspine

* clkbuf: ck = in delayed by tdr + K x sr, ck_b = in_b delayed by tdf + K x sf at fine code K = the count of its
*   thermometer lines dt1..dt20 that are high (unequal, so a swapped edge or a swapped table shows): a copy of the
*   input into each code's own matched ideal line (rel = 10) of its delay (dtap), the code's tap picked by K,
*   and a copy of it drives the pin
.subckt clkbuf in in_b dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dt16 dt17 dt18 dt19
+ dt20 ck ck_b vdd vss
+ params: tdr=60p tdf=120p sr=10p sf=16p
b_code code vss v = (v(dt1,vss) + v(dt2,vss) + v(dt3,vss) + v(dt4,vss) + v(dt5,vss) + v(dt6,vss) + v(dt7,vss) + v(dt8,vss) + v(dt9,vss) + v(dt10,vss)
+ + v(dt11,vss) + v(dt12,vss) + v(dt13,vss) + v(dt14,vss) + v(dt15,vss) + v(dt16,vss) + v(dt17,vss) + v(dt18,vss) + v(dt19,vss) + v(dt20,vss))/v(vdd,vss)
b_x xb vss v = v(in, vss)
x_r0 xb yr code vss dtap k=0 td={tdr+0*sr}
x_r1 xb yr code vss dtap k=1 td={tdr+1*sr}
x_r2 xb yr code vss dtap k=2 td={tdr+2*sr}
x_r3 xb yr code vss dtap k=3 td={tdr+3*sr}
x_r4 xb yr code vss dtap k=4 td={tdr+4*sr}
x_r5 xb yr code vss dtap k=5 td={tdr+5*sr}
x_r6 xb yr code vss dtap k=6 td={tdr+6*sr}
x_r7 xb yr code vss dtap k=7 td={tdr+7*sr}
x_r8 xb yr code vss dtap k=8 td={tdr+8*sr}
x_r9 xb yr code vss dtap k=9 td={tdr+9*sr}
x_r10 xb yr code vss dtap k=10 td={tdr+10*sr}
x_r11 xb yr code vss dtap k=11 td={tdr+11*sr}
x_r12 xb yr code vss dtap k=12 td={tdr+12*sr}
x_r13 xb yr code vss dtap k=13 td={tdr+13*sr}
x_r14 xb yr code vss dtap k=14 td={tdr+14*sr}
x_r15 xb yr code vss dtap k=15 td={tdr+15*sr}
x_r16 xb yr code vss dtap k=16 td={tdr+16*sr}
x_r17 xb yr code vss dtap k=17 td={tdr+17*sr}
x_r18 xb yr code vss dtap k=18 td={tdr+18*sr}
x_r19 xb yr code vss dtap k=19 td={tdr+19*sr}
x_r20 xb yr code vss dtap k=20 td={tdr+20*sr}
r_yr yr vss 1
b_ck ck vss v = v(yr, vss)
b_y yb vss v = v(in_b, vss)
x_f0 yb yf code vss dtap k=0 td={tdf+0*sf}
x_f1 yb yf code vss dtap k=1 td={tdf+1*sf}
x_f2 yb yf code vss dtap k=2 td={tdf+2*sf}
x_f3 yb yf code vss dtap k=3 td={tdf+3*sf}
x_f4 yb yf code vss dtap k=4 td={tdf+4*sf}
x_f5 yb yf code vss dtap k=5 td={tdf+5*sf}
x_f6 yb yf code vss dtap k=6 td={tdf+6*sf}
x_f7 yb yf code vss dtap k=7 td={tdf+7*sf}
x_f8 yb yf code vss dtap k=8 td={tdf+8*sf}
x_f9 yb yf code vss dtap k=9 td={tdf+9*sf}
x_f10 yb yf code vss dtap k=10 td={tdf+10*sf}
x_f11 yb yf code vss dtap k=11 td={tdf+11*sf}
x_f12 yb yf code vss dtap k=12 td={tdf+12*sf}
x_f13 yb yf code vss dtap k=13 td={tdf+13*sf}
x_f14 yb yf code vss dtap k=14 td={tdf+14*sf}
x_f15 yb yf code vss dtap k=15 td={tdf+15*sf}
x_f16 yb yf code vss dtap k=16 td={tdf+16*sf}
x_f17 yb yf code vss dtap k=17 td={tdf+17*sf}
x_f18 yb yf code vss dtap k=18 td={tdf+18*sf}
x_f19 yb yf code vss dtap k=19 td={tdf+19*sf}
x_f20 yb yf code vss dtap k=20 td={tdf+20*sf}
r_yf yf vss 1
b_ckb ck_b vss v = v(yf, vss)
.ends clkbuf

* slicer: a clock-pin capacitance; outputs and inputs to vss through 1 MOhm
.subckt slicer in_p in_n clk trim0 trim1 trim2 trim3 trim4 trim5 q q_b vdd vss
c_clk clk vss 17f
r_q q vss 1meg
r_qb q_b vss 1meg
r_ip in_p vss 1meg
r_in in_n vss 1meg
.ends slicer

* div4: clock-pin capacitances (on the spine's driver node, clkspine's spc/spc_b); outputs to vss through 1 MOhm
.subckt div4 ck ck_b rst ck250 ck250_b vdd vss
c_ck ck vss 3f
c_ckb ck_b vss 3f
r_rst rst vss 1meg
r_o ck250 vss 1meg
r_ob ck250_b vss 1meg
.ends div4
