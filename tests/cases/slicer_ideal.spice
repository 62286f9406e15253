* slicer_ideal -- an ideal comparator with the slicer's ports, for the tests of gapcap.blocks.slicer only
*
* Behavioural (B sources, an ideal delay line, ideal capacitors): never a listed cell, never in a
* run that signoff makes. Every figure it shows is set by a parameter, so the measurement code
* can be checked against known answers:
*   threshold (in_p - in_n at which q flips, mV)
*     thr = off_mv + s * k_mv * (m + nl * m^2) * (1 + cmk * (vcm - 1.1)) - h_mv/2 * (2 qlast - 1)
*     m = trim4..trim0 as a number, s = +1 (trim5 low) or -1 (trim5 high), vcm the inputs' mean,
*     qlast = the decision before (q's state): h_mv = threshold after a 0 minus after a 1
*   sampling: the clock (inv=0) or its complement (inv=1: the window opens from the falling
*     edge before), delayed by td_ps (ideal line), opens a window of w_ps where it crosses
*     vth_frac * vdd; the decision is the sign of the mean of (in_p - in_n - thr) over the
*     window: the sampling instant is the window's middle
*   regeneration: od = o_p - o_n = 0.9 tanh(go * r * mean), r = time since the window opened
*     (1 V per ns, held at about 0.84 V from 840 ps), so od is linear in (level - thr) while small and its zero is thr
*   q follows the sign of od from w_ps + tq_ps after the window opened until the clock falls,
*     and holds through precharge (rising with a time constant tqr_ps, falling with tqf_ps);
*     q_b its complement
*   input capacitance cin_ff per input; integrating nodes x_p, x_n behind 1 kOhm each, with a
*     transconductance gm_s from (in_p - in_n) into x_p and from (in_n - in_p) into x_n; o nodes'
*     common mode falls by 0.5 V at tint_ps after the window opened
.subckt slicer in_p in_n clk trim0 trim1 trim2 trim3 trim4 trim5 q q_b vdd vss
+ off_mv=0.3 k_mv=1.5 nl=-0.01 cmk=0.5 h_mv=0.4 inv=0 td_ps=25 w_ps=100 tq_ps=60 vth_frac=0.5
+ go=2000 cin_ff=5 gm_s=1e-3 tint_ps=30 tqr_ps=20 tqf_ps=1
* ---- inputs ----
cinp in_p vss {cin_ff*1e-15}
cinn in_n vss {cin_ff*1e-15}
* ---- the clock (or its complement, inv=1), delayed by an ideal matched line ----
bclk clk_b vss v = {inv}*(v(vdd) - v(clk)) + (1 - {inv})*v(clk)
tdl clk_b vss clk_d vss z0=50 td={td_ps*1e-12}
rtd clk_d vss 50
bg1 g1 vss v = 0.5*(1 + tanh((v(clk_d) - {vth_frac}*v(vdd))/0.01))
* ---- r: time since the window opened (1 V per ns, held near 0.84 V), reset while g1 is low ----
cr r vss 1p
br vss r i = 1e-3*v(g1)*0.5*(1 - tanh((v(r) - 0.8)/0.01)) - (1 - v(g1))*v(r) - 1e-6*v(r)
* ---- the threshold ----
bm m vss v = u(v(trim0)-0.5*v(vdd)) + 2*u(v(trim1)-0.5*v(vdd)) + 4*u(v(trim2)-0.5*v(vdd))
+ + 8*u(v(trim3)-0.5*v(vdd)) + 16*u(v(trim4)-0.5*v(vdd))
bsg sg vss v = 1 - 2*u(v(trim5)-0.5*v(vdd))
bql ql vss v = 0.5*(1 + tanh((v(qh) - 0.5*v(vdd))/0.01))
bth th vss v = 1e-3*({off_mv} + v(sg)*{k_mv}*(v(m) + {nl}*v(m)*v(m))*(1 + {cmk}*((v(in_p)+v(in_n))/2 - 1.1))
+ - {h_mv}/2*(2*v(ql) - 1))
* ---- mn: the window's mean of (in_p - in_n - thr); reset while g1 is low; 1 MOhm to the present
* ---- value gives the operating point (the decided state when clk is held high) ----
bgw gw vss v = v(g1)*0.5*(1 - tanh((v(r) - {w_ps}*1e-3)/0.005))
cmn mn vss 1p
bdd dd vss v = v(in_p) - v(in_n) - v(th)
bmn vss mn i = 1e-12*v(dd)*v(gw)/({w_ps}*1e-12) - (1 - v(g1))*v(mn)
rmn dd mn 1meg
* ---- regeneration, o nodes ----
bocm ocm vss v = v(vdd) - 0.25*(1 + tanh((v(r) - {tint_ps}*1e-3)/0.002))
bop o_p vss v = v(ocm) + 0.45*tanh({go}*(v(r) + 0.001)*v(mn))
bon o_n vss v = v(ocm) - 0.45*tanh({go}*(v(r) + 0.001)*v(mn))
* ---- q: follows the sign of od from w + tq after the window opened while g1 is high, holds
* ---- otherwise (1 MOhm to the decision gives the operating point) ----
bgq gq vss v = v(g1)*0.5*(1 + tanh((v(r) - ({w_ps} + {tq_ps})*1e-3)/0.002))
cq qh vss 1p
bqt qt vss v = v(vdd)*0.5*(1 + tanh(90*tanh({go}*(v(r) + 0.001)*v(mn))))
bqh vss qh i = v(gq)*(v(qt) - v(qh))*(u(v(qt) - v(qh))*1e-12/({tqr_ps}*1e-12) + u(v(qh) - v(qt))*1e-12/({tqf_ps}*1e-12))
rqh qt qh 1meg
bq q vss v = v(qh)
bqb q_b vss v = v(vdd) - v(qh)
* ---- integrating nodes: 1 kOhm to a level, a transconductance from the input ----
bx xs vss v = v(vdd) - 0.5*v(g1)
rxp xs x_p 1k
rxn xs x_n 1k
gxp x_p vss in_p in_n {gm_s}
gxn x_n vss in_n in_p {gm_s}
.ends slicer
