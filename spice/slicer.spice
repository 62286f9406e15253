* slicer -- StrongARM latch with an output latch and a capacitive offset-trim DAC (first cut)
*
* Function: compares in_p with in_n once per clk cycle. clk low: precharge (all internal
*   nodes to vdd, q/q_b held). clk rising: evaluation; q = 1 when in_p > in_n, q = 0 otherwise,
*   valid clk->q later and held until the next decision. One slicer gets ck (even bits), the
*   other ck_b (odd bits), each deciding once per ns on alternate UIs of the 2 Gb/s stream.
*
* Topology:
*   StrongARM: clocked nfet tail; nfet input pair (in_p discharges x_p, in_n discharges x_n);
*   cross-coupled nfets (o_n above x_p, o_p above x_n) and pfets; four precharge pfets on
*   o_p, o_n, x_p, x_n. In evaluation the stronger input pulls its side's o node to 0:
*   in_p > in_n -> o_n falls, o_p returns to vdd.
*   Offset trim: xtrim (trimdac) switches binary-weighted MOS capacitors onto x_p or x_n.
*   This file includes spice/trimdac.spice (the line before the .subckt), so the slicer cell
*   carries its trim DAC wherever it is read; decks include slicer.spice alone.
*   Output latch (in place of a NAND SR latch, see docs/failures/slicer-sr-latch-memory.md):
*   decision inverters dec_p = inv(o_n), dec_n = inv(o_p); q is pulled up by a pfet gated
*   by o_n and pulled down by an nfet gated by dec_n (q_b the mirror), and a weak
*   cross-coupled inverter pair keeps q/q_b while o_p = o_n = vdd in precharge.
*   q rises one gate after o_n falls, q falls two gates after o_p falls.
*
* Ports: in_p in_n (low-swing line, common mode 0.9-1.3 V, differential eye 80-400 mV),
*   clk (CMOS 0..vdd, 1 GHz, 50% duty), trim0..trim5 (static CMOS code: trim5 sign,
*   trim4..trim0 magnitude, see spice/trimdac.spice), q q_b (CMOS 0..vdd), vdd vss.
*
* Sizing (all L = 0.15 um, the kit's minimum, unless stated; 10 mV delays from
*   benches/slicer_tb.sp at typical, common mode 1.1 V):
*   Input pair w_in = 6 um, l_in = 0.15 um. Offset: the kit's matching constant for nfet_01v8 is
*     3.356 mV um per device, times its small-geometry factors 1.52 at 6 x 0.15 um:
*     3.356 / sqrt(0.9) x 1.52 = 5.4 mV per device, 7.6 mV sigma for the pair (the pair alone;
*     raw sigma comes from the mismatch bench). Input capacitance: Cox 8.4 fF/um^2 x 0.9 um^2 =
*     7.6 fF of channel plus overlap; measured 8.9 fF per side with the latch decided
*     (cin_eval) and 4.4 fF in precharge: within the ~10 fF that the line allows.
*     L = 0.15 instead of 0.2 um cut the 10 mV clk->q by 20 ps (W = 4 um, tail 8 um:
*     232 -> 213 ps); W 5 -> 6 um: 222 -> 211 ps with the tail 8 -> 10 um.
*   Tail w_tail = 10 um: the integration current; tail 4 -> 8 um took the 10 mV clk->q from
*     282 to 258 ps (first latch). With this latch: tail 8 / W_in 5 um 222 ps, tail 10 / W_in
*     6 um 211 ps, tail 12 / W_in 6 um 208 ps at a common mode of 1.1 V (330 / 293 / 287 ps at
*     0.9 V); 10 um stops where 2.7 fF more of clk load buys 3 ps. Clock load: 10 um x
*     0.15 um x 8.4 fF/um^2 = 12.6 fF of tail gate plus the four precharge gates: measured
*     17.3 fF (cclk).
*   Cross-coupled w_xn = w_xp = 1.5 um: 1 to 3 um moved the 10 mV clk->q by -6..+20 ps; 1.5 um
*     keeps each o node at ~8 fF (their drains, the precharge pfet, the decision inverter,
*     the q pull-up gate, 1.5 fF of wire).
*   Precharge w_pre = 0.84 um: ~4 kOhm into the ~18 fF of an x node (pair drain, cross nfet
*     source, 9.4-9.8 fF of trim DAC with no unit selected, wire) = 70 ps, 7 time constants
*     within the 500 ps precharge phase (x back to 1.79 V, o to 1.80 V before clk rises, typical).
*   Decision inverters w_decn = 0.5, w_decp = 1 um: 2.3 fF on each o node, the same on both
*     sides in precharge (both inputs high), so they add no memory; they drive one 1 um nfet.
*   q pull-up w_pu = 1 um: 2 um made the 10 mV clk->q 200 ps but the latch remembered its last
*     decision (hysteresis 1.9 mV: the pfet gate capacitance on o_n depends on the state of
*     q); 1 um: 221 ps, 0.6 mV (W_in 5, tail 8). q pull-down w_pd = 1 um: ~2 kOhm x ~12 fF
*     on q (wire, the next stage's inverter and its wire, the keeper, drains) = 24 ps.
*   Keeper w_kn = w_kp = 0.42 um: the 1 um pull-up and pull-down overpower it by more than 2x
*     in current; it only has to hold q through the 500 ps precharge.
*   Estimated wire loads: cw_x_p/cw_x_n 1 fF (about 10 um of metal 1/2 at ~0.1 fF/um from the
*     pair drain to the trim array), cw_o_p/cw_o_n 1.5 fF (o nodes cross the latch), cw_q/cw_q_b
*     2 fF (to the cell edge). The next stage (deserialiser input) is the bench's load.
*
* Corners seen (benches/slicer_tb.sp, no mismatch; typical / slow / fast):
*   clk->q, slower edge, alternating +-10 mV: 211 / 259 / 168 ps; 50 mV: 181 / 222 / 144 ps;
*     200 mV: 165 / 202 / 132 ps. +-10 mV at common mode 0.9 V: 293 / 348 / 218 ps, at 1.3 V:
*     199 / 251 / 163 ps. (Without the trim DAC, typical: 199 ps, 245 ps at 0.9 V.)
*   Offset at code 000000: 0.00 / 0.03 / 0.03 mV (bisection step 0.06 mV); code 100000 the
*     same. Hysteresis (threshold after a 0 minus after a 1): 0.7 / -0.3 / 2.0 mV at code 0,
*     -1.7 / -3.6 / 0.1 mV at code 31.
*   Trim (code 31, common mode 1.1 V): 56.6 / 39.0 / 72.8 mV each way; mean step 1.82 / 1.26 /
*     2.35 mV, first step 2.47 / 1.84 / 2.94 mV. Common mode 0.9 V: 35.5 / 26.8 / 40.5 mV,
*     1.3 V: 77.7 / 49.9 / 105.5 mV (the trim scales with the pair's overdrive).
*   Energy per decision, slicer supply: 239 / 221 / 257 fJ with alternating data, 193 / 180 /
*     204 fJ repeating; clock pin 17.3 / 17.0 / 17.6 fF = 56 / 50 / 63 fJ a cycle at the driver.
*   Input capacitance: 8.9 / 8.7 / 9.1 fF decided, 4.4 fF precharged.
*   Kickback, +10 mV input: behind 1 kOhm + 50 fF, 2.1 / 1.7 / 1.9 mV differential peak and
*     37 / 31 / 47 mV common mode; on the line (15 kOhm to the common mode, 1.9 pF per side)
*     0.09 mV differential peak (0.17 fC), 0.024 mV left 500 ps after clk rising, 2.6 mV
*     common mode.
*
* Known limits: below a 1.0 V common mode the decision slows (348 ps at 0.9 V, slow) and the
*   trim reach falls under 30 mV at slow (26.8 mV at 0.9 V; ~30 mV at 0.95 V); the latch keeps
*   a memory of its last decision of up to 3.6 mV (its sign depends on the trim code and the
*   corner); the trim is compressive (code 16 gives 34 mV, code 31 57 mV at typical).
*
.include trimdac.spice
.subckt slicer in_p in_n clk trim0 trim1 trim2 trim3 trim4 trim5 q q_b vdd vss
.param w_tail_um=10 l_tail_um=0.15
.param w_in_um=6 l_in_um=0.15
.param w_xn_um=1.5 w_xp_um=1.5
.param w_pre_um=0.84
.param w_decn_um=0.5 w_decp_um=1 w_pu_um=1 w_pd_um=1
.param w_kn_um=0.42 w_kp_um=0.42 l_k_um=0.15

* ---- clocked tail ----
xmtail tail clk vss vss sky130_fd_pr__nfet_01v8 w={w_tail_um} l={l_tail_um} ad={w_tail_um*0.29} as={w_tail_um*0.29} pd={2*(w_tail_um+0.29)} ps={2*(w_tail_um+0.29)}
* ---- input pair: in_p discharges x_p ----
xmin_p x_p in_p tail vss sky130_fd_pr__nfet_01v8 w={w_in_um} l={l_in_um} ad={w_in_um*0.29} as={w_in_um*0.29} pd={2*(w_in_um+0.29)} ps={2*(w_in_um+0.29)}
xmin_n x_n in_n tail vss sky130_fd_pr__nfet_01v8 w={w_in_um} l={l_in_um} ad={w_in_um*0.29} as={w_in_um*0.29} pd={2*(w_in_um+0.29)} ps={2*(w_in_um+0.29)}
* ---- cross-coupled nfets: o_n sits above x_p, o_p above x_n ----
xmxn_p o_n o_p x_p vss sky130_fd_pr__nfet_01v8 w={w_xn_um} l=0.15 ad={w_xn_um*0.29} as={w_xn_um*0.29} pd={2*(w_xn_um+0.29)} ps={2*(w_xn_um+0.29)}
xmxn_n o_p o_n x_n vss sky130_fd_pr__nfet_01v8 w={w_xn_um} l=0.15 ad={w_xn_um*0.29} as={w_xn_um*0.29} pd={2*(w_xn_um+0.29)} ps={2*(w_xn_um+0.29)}
* ---- cross-coupled pfets ----
xmxp_p o_n o_p vdd vdd sky130_fd_pr__pfet_01v8 w={w_xp_um} l=0.15 ad={w_xp_um*0.29} as={w_xp_um*0.29} pd={2*(w_xp_um+0.29)} ps={2*(w_xp_um+0.29)}
xmxp_n o_p o_n vdd vdd sky130_fd_pr__pfet_01v8 w={w_xp_um} l=0.15 ad={w_xp_um*0.29} as={w_xp_um*0.29} pd={2*(w_xp_um+0.29)} ps={2*(w_xp_um+0.29)}
* ---- precharge (clk low) ----
xmpre_on o_n clk vdd vdd sky130_fd_pr__pfet_01v8 w={w_pre_um} l=0.15 ad={w_pre_um*0.29} as={w_pre_um*0.29} pd={2*(w_pre_um+0.29)} ps={2*(w_pre_um+0.29)}
xmpre_op o_p clk vdd vdd sky130_fd_pr__pfet_01v8 w={w_pre_um} l=0.15 ad={w_pre_um*0.29} as={w_pre_um*0.29} pd={2*(w_pre_um+0.29)} ps={2*(w_pre_um+0.29)}
xmpre_xp x_p clk vdd vdd sky130_fd_pr__pfet_01v8 w={w_pre_um} l=0.15 ad={w_pre_um*0.29} as={w_pre_um*0.29} pd={2*(w_pre_um+0.29)} ps={2*(w_pre_um+0.29)}
xmpre_xn x_n clk vdd vdd sky130_fd_pr__pfet_01v8 w={w_pre_um} l=0.15 ad={w_pre_um*0.29} as={w_pre_um*0.29} pd={2*(w_pre_um+0.29)} ps={2*(w_pre_um+0.29)}

* ---- offset trim on the integrating nodes ----
xtrim x_p x_n trim0 trim1 trim2 trim3 trim4 trim5 vdd vss trimdac

* ---- output latch: decision inverters dec_p = inv(o_n), dec_n = inv(o_p) ----
xmdecp_n dec_p o_n vss vss sky130_fd_pr__nfet_01v8 w={w_decn_um} l=0.15 ad={w_decn_um*0.29} as={w_decn_um*0.29} pd={2*(w_decn_um+0.29)} ps={2*(w_decn_um+0.29)}
xmdecp_p dec_p o_n vdd vdd sky130_fd_pr__pfet_01v8 w={w_decp_um} l=0.15 ad={w_decp_um*0.29} as={w_decp_um*0.29} pd={2*(w_decp_um+0.29)} ps={2*(w_decp_um+0.29)}
xmdecn_n dec_n o_p vss vss sky130_fd_pr__nfet_01v8 w={w_decn_um} l=0.15 ad={w_decn_um*0.29} as={w_decn_um*0.29} pd={2*(w_decn_um+0.29)} ps={2*(w_decn_um+0.29)}
xmdecn_p dec_n o_p vdd vdd sky130_fd_pr__pfet_01v8 w={w_decp_um} l=0.15 ad={w_decp_um*0.29} as={w_decp_um*0.29} pd={2*(w_decp_um+0.29)} ps={2*(w_decp_um+0.29)}
* ---- q is pulled up by o_n low (a 1) and down by dec_n high (a 0); q_b the mirror ----
xmq_pu q o_n vdd vdd sky130_fd_pr__pfet_01v8 w={w_pu_um} l=0.15 ad={w_pu_um*0.29} as={w_pu_um*0.29} pd={2*(w_pu_um+0.29)} ps={2*(w_pu_um+0.29)}
xmq_pd q dec_n vss vss sky130_fd_pr__nfet_01v8 w={w_pd_um} l=0.15 ad={w_pd_um*0.29} as={w_pd_um*0.29} pd={2*(w_pd_um+0.29)} ps={2*(w_pd_um+0.29)}
xmqb_pu q_b o_p vdd vdd sky130_fd_pr__pfet_01v8 w={w_pu_um} l=0.15 ad={w_pu_um*0.29} as={w_pu_um*0.29} pd={2*(w_pu_um+0.29)} ps={2*(w_pu_um+0.29)}
xmqb_pd q_b dec_p vss vss sky130_fd_pr__nfet_01v8 w={w_pd_um} l=0.15 ad={w_pd_um*0.29} as={w_pd_um*0.29} pd={2*(w_pd_um+0.29)} ps={2*(w_pd_um+0.29)}
* ---- weak keeper: holds q / q_b through precharge, when o_p = o_n = vdd and dec_p = dec_n = 0 ----
xmkeep_qn q q_b vss vss sky130_fd_pr__nfet_01v8 w={w_kn_um} l={l_k_um} ad={w_kn_um*0.29} as={w_kn_um*0.29} pd={2*(w_kn_um+0.29)} ps={2*(w_kn_um+0.29)}
xmkeep_qp q q_b vdd vdd sky130_fd_pr__pfet_01v8 w={w_kp_um} l={l_k_um} ad={w_kp_um*0.29} as={w_kp_um*0.29} pd={2*(w_kp_um+0.29)} ps={2*(w_kp_um+0.29)}
xmkeep_qbn q_b q vss vss sky130_fd_pr__nfet_01v8 w={w_kn_um} l={l_k_um} ad={w_kn_um*0.29} as={w_kn_um*0.29} pd={2*(w_kn_um+0.29)} ps={2*(w_kn_um+0.29)}
xmkeep_qbp q_b q vdd vdd sky130_fd_pr__pfet_01v8 w={w_kp_um} l={l_k_um} ad={w_kp_um*0.29} as={w_kp_um*0.29} pd={2*(w_kp_um+0.29)} ps={2*(w_kp_um+0.29)}

* ---- estimated wire loads (see the header) ----
cw_x_p x_p vss 1f
cw_x_n x_n vss 1f
cw_o_p o_p vss 1.5f
cw_o_n o_n vss 1.5f
cw_q q vss 2f
cw_q_b q_b vss 2f
.ends slicer
