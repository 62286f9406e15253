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
* Ports: in_p in_n (low-swing line, common mode 0.9-1.3 V, at slow 0.9 V too late: Known limits;
*   differential eye 80-400 mV),
*   clk (CMOS 0..vdd, 1 GHz, 50% duty), trim0..trim5 (static CMOS code: trim5 sign,
*   trim4..trim0 magnitude, see spice/trimdac.spice), q q_b (CMOS 0..vdd), vdd vss.
*
* Sizing (all L = 0.15 um, the kit's minimum, unless stated; 10 mV delays from
*   benches/slicer_tb.sp at typical, common mode 1.1 V, on this schematic with the estimated wire
*   loads it carried before the slicer was drawn, and the 0.84 um precharge; the drawn slicer's
*   figures are under "Corners seen"):
*   Input pair w_in = 6 um, l_in = 0.15 um (drawn as 2 fingers of 3 um each: 6 fingers of 1 um
*     raised the kit's mismatch by 1.56 times, docs/failures/slicer-narrow-input-fingers.md).
*     Offset: the kit's matching constant for nfet_01v8 is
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
*   Precharge w_pre = 1.68 um: each x node carries ~27 fF in the drawn slicer (pair drain, cross
*     nfet source, 9.4-9.8 fF of trim DAC with no unit selected, and its wiring) and each o node
*     ~16 fF. With 0.84 um (~4 kOhm) the extracted slicer left 37-39 mV between o_p and o_n and
*     up to 46 mV between x_p and x_n at the end of the 500 ps precharge, typical, and its
*     threshold then followed the last decision: -4.5 mV after a 1, +8.5 mV after a 0
*     (docs/failures/slicer-precharge-memory.md). 1.68 um leaves 0.1 mV on o and under 3 mV on x
*     (the same extracted netlist with only these widths changed).
*   Decision inverters w_decn = 0.5, w_decp = 1 um: 2.3 fF on each o node, the same on both
*     sides in precharge (both inputs high), so they add no memory; they drive one 1 um nfet.
*   q pull-up w_pu = 1 um: 2 um made the 10 mV clk->q 200 ps but the latch remembered its last
*     decision (hysteresis 1.9 mV: the pfet gate capacitance on o_n depends on the state of
*     q); 1 um: 221 ps, 0.6 mV (W_in 5, tail 8). q pull-down w_pd = 1 um: ~2 kOhm x ~12 fF
*     on q (wire, the next stage's inverter and its wire, the keeper, drains) = 24 ps.
*   Keeper w_kn = w_kp = 0.42 um: the 1 um pull-up and pull-down overpower it by more than 2x
*     in current; it only has to hold q through the 500 ps precharge.
*   Wiring: none here. The cell is drawn by layout/slicer.py and every bench simulates its
*     extracted netlist (build/extracted/slicer.spice, capacitance only); this file is the LVS
*     reference and the --schematic netlist. The next stage (deserialiser input) is the bench's load.
*
* Corners seen (benches/slicer_tb.sp and benches/model_slicer_timing.sp, no mismatch, common mode
*   1.1 V unless stated; design-time runs of `make slicer-compare`; typical / slow / fast; first the
*   extracted layout (build/extracted/slicer.spice, what every bench simulates), then in brackets
*   this schematic with no wiring at all):
*   clk->q, slower edge, alternating +-10 mV: 285 / 358 / 234 ps [192 / 239 / 151]; 50 mV:
*     244 / 305 / 204 ps [166 / 205 / 131]; 200 mV: 221 / 276 / 186 ps [150 / 186 / 120]. +-10 mV
*     at common mode 0.9 V: 417 / 505 / 343 ps [273 / 330 / 199]; at 1.3 V: 269 / 340 / 220 ps.
*   Sampling instant after the clk pin's 50 % crossing: 47 / 59 / 38 ps [34 / 41 / 22].
*   Offset at code 000000: 0.75 / 1.28 / 0.75 mV [0.03 / 0.00 / 0.03] (bisection step 0.06 mV);
*     code 100000: 0.69 / 1.22 / 0.72 mV: the layout's systematic part, from o_n carrying 0.14 fF
*     and q 0.18 fF more than o_p and q_b (the crossings on the axis, layout/slicer.py).
*     Hysteresis (threshold after a 0 minus after a 1), code 0: 0.81 / 2.38 / 1.19 mV
*     [1.00 / 0.44 / 2.00]; code 31: 0.63 / 2.31 / 0.88 mV.
*   Trim (code 31): 53.0 / 46.9 / 58.7 mV up, 51.6 / 44.3 / 57.3 mV down [73.3 / 64.0 / 84.8];
*     mean step 1.69 / 1.47 / 1.87 mV [2.36 / 2.07 / 2.73], first step 1.94 / 1.69 / 2.13 mV.
*     Common mode 0.9 V, code 31: 35.4 / 54.8 / 31.8 mV (with a latch that no longer resolves
*     within the clock's high phase at slow: hysteresis 142 mV there, typical 15 mV); 1.3 V:
*     79.4 / 67.0 / 90.6 mV.
*   Energy per decision, slicer supply: 305 / 283 / 328 fJ with alternating data, 246 / 230 /
*     262 fJ repeating; clock pin 26.4 / 26.2 / 26.6 fF = 85 / 77 / 95 fJ a cycle at the driver.
*   Input capacitance: 9.5 / 9.3 / 9.8 fF decided, 5.1 / 5.0 / 5.2 fF precharged.
*   Kickback, +10 mV input, on the line (15 kOhm to the common mode, 1.9 pF per side): 0.12 /
*     0.11 / 0.14 mV differential peak, 0.023 mV left 500 ps after clk rising; 2.8 mV common mode.
*   Wiring that the extraction adds (fF): x_p, x_n 6.88 each (equal to 0.005), o_p / o_n 3.73 /
*     3.87, q / q_b 3.96 / 3.78, dec_p, dec_n 1.02, clk 4.60, tail 3.57.
*
* Known limits: the drawn slicer's wiring makes it 92 / 119 / 83 ps slower than the schematic
*   at 10 mV (the o nodes' wiring, 3.7 fF each, is the largest part: a scratch deck that deleted
*   each node's extracted capacitors in turn, not kept); at a 0.9 V common mode
*   the decision slows to 505 ps at slow and does not resolve within the 500 ps evaluation
*   phase (the lane's line sits at 1.10 V with data and 1.12 V idle, where it does); the
*   latch keeps a memory of its last decision of up to 2.4 mV at slow (near threshold its output
*   stage resolves late) and of the size of that decision (above 1.5 mV at slow between a +20 mV
*   and a +3 mV decision before: the trim deck's retries, benches/model_slicer_trim.sp's header); the trim is compressive (code 16 gives 30 mV, code 31 53 mV at
*   typical).
*
.include trimdac.spice
.subckt slicer in_p in_n clk trim0 trim1 trim2 trim3 trim4 trim5 q q_b vdd vss
.param w_tail_um=10 l_tail_um=0.15
.param w_in_um=6 l_in_um=0.15
.param w_xn_um=1.5 w_xp_um=1.5
.param w_pre_um=1.68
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

.ends slicer
