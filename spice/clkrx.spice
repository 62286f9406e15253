* clkrx -- forwarded-clock receiver: low-swing 1 GHz differential pair to CMOS out/out_b
*
* Topology: each side is AC-coupled (cap_mim_m3_1) into a low-Vt CMOS inverter held at its own
*   trip point by a high-resistance poly feedback resistor (self-biased inverter, linear gain),
*   then a second low-Vt inverter that is a scaled copy of the first. out follows in_p (two
*   inversions), out_b follows in_n. No cross pair on the outputs.
*   Why low-Vt: a self-biased inverter's current at its trip point is set by vdd - Vtn - |Vtp|.
*   With standard-Vt devices that overdrive nearly vanishes at ss, 1.71 V, -40 C (temperature
*   inversion): the previous design's idle current fell from 207 to 24.6 uA between 105 and
*   -40 C at ss, and its line-to-out delay moved by 159 / 222 ps at 250 / 150 mV
*   (benches/clkrx_temp_tb.sp, this design's load). Low-Vt thresholds leave more overdrive, so
*   the threshold's rise when cold no longer outweighs the mobility's: this design's idle current
*   is 178 / 291 uA at ss -40 / 105 C (1.6x; the previous one 8.4x).
*   Devices tried for stage 1, the rest as before (benches/clkrx_temp_tb.sp at the six points,
*   feedback resistor l = 27 um; change of d_rx -40 -> 105 C at 250 / 150 mV): low-Vt nfet with
*   standard pfet -108 / -154 ps at ss (the standard pfet's threshold still collapses the
*   current cold); standard nfet with low-Vt pfet -17 / -27 ps at ss, but out's duty 43.7 % at
*   ss -40 C, 150 mV; both low-Vt (1.5/3.5 um) -2 / -8 ps at ss and at most +17 ps at tt and ff.
*   A biased differential first stage was not needed.
*   Why stage 2 is a copy of stage 1: the self-bias holds the mean of a_p / a_n at stage 1's trip
*   point; a stage 2 with the same devices, lengths and Wp/Wn has the same trip point at every
*   process, supply and temperature, so it slices a_p at its middle. With a standard-Vt stage 2
*   (1.5/3 or 1.5/4.5 um, with the previous cross pair) behind a low-Vt stage 1 (1.5/3.5 um)
*   out's duty spread over 44.8..52.8 % and the out/out_b crossing skew reached 32..50 ps at
*   ss -40 C, 150 mV; with the copy, 49.5..50.4 % and at most 4.5 ps (the six points below).
*   Skew here is, to within a ps or two, the difference of the rising and the falling delay of
*   one side (out rises through stage 1's nfet and stage 2's pfet and falls through the other
*   two): 10 ps per % of duty error.
*   Why no cross pair: with a copy stage 2 (1.0/2.33 um behind stage 1 1.5/3.5 um, l = 27 um),
*   the previous weak standard-Vt cross pair (0.42/0.84 um) gave a worst skew of 28.5 ps
*   against 11.3 ps without it, and a low-Vt pair at stage 2's ratio (0.5/1.17 um) 8.1..33.6 ps
*   over the six points and a temperature change of +32 / +38 ps at tt (+19 / +19 without):
*   its devices fight each edge until it has crossed.
* Ports: in_p, in_n: low-swing line side, 150..350 mV peak-to-peak each, any common mode the
*   line carries (0.95..1.25 V from rxterm), seen at high impedance through the coupling caps;
*   out, out_b: CMOS 0..vdd to the clock lane's next block (clkspine); vdd, vss.
* Sizing (typical unless stated):
*   Coupling cap 6 x 6 um MIM = 75.6 fF (measured at 1 GHz). The stage-1 gate node gets 0.86 of
*     the line swing at 1 GHz (benches/clkrx_tb.sp; 0.91 slow_cold, 0.90 slow, 0.82 fast), so
*     250 mV becomes about 215 mV. The MIM model is linear: the line's common mode (0.95 or
*     1.25 V) gave the same delay to the last digit (benches/clkpath_tb.sp, typical).
*   Input capacitance seen by the line: 12.7 fF per side at typical (AC run at 1 GHz about the
*     operating point, benches/clkrx_temp_tb.sp), 9.9..14.5 fF over the six points below (the
*     most at ff -40 C): the series pair cap + gate side plus 1 fF pin wire, at most 15 fF.
*   Feedback resistor res_xhigh_po_0p35, l = 12 um: 88.3 kOhm (101.5 slow, 75.0 fast; the
*     model gives it no temperature change; measured by an operating point at each corner).
*     The high-pass pole (where the gate node's share of the line swing falls to 0.707 of its
*     1 GHz value) is 217 MHz (182 slow, 200 slow_cold, 243 fast, 215 fast at 105 C;
*     benches/clkrx_tb.sp), 4..5.5x below 1 GHz. A higher pole gives more phase lead at 1 GHz
*     (about 12 degrees, a first-order estimate from the pole) and so a shorter delay:
*     l = 27 um (199 kOhm, pole 106 MHz) gave 129.1 / 152.5 ps at typical, 250 / 150 mV, against
*     118.9 / 138.1 ps here, with the temperature changes within 3.4 ps of each other and a
*     worst skew of 4.9 against 4.5 ps (all six points). Shorter resistors hold the gate node
*     harder, so the line sees more of the coupling cap: l = 8 um gave 15.8 fF and l = 5 um
*     20.6 fF at ff -40 C; l = 12 um is the shortest tried (27, 18, 15, 12, 8, 5 um) that stays
*     under 15 fF everywhere (14.5 fF at ff -40 C). The closed-loop time constant (0.73 ns) is
*     longer than a half period: the gate node decays to about half of its step by the next edge
*     (first-order estimate), and the receiver still switches fully at 50 mV per side
*     (benches/clkrx_tb.sp at typical, slow, slow_cold, fast and fast at 105 C, below).
*   Stage 1 nfet_01v8_lvt 1.9 um / 0.15, pfet_01v8_lvt 4.6 um / 0.35 (the kit's lvt pfet has no
*     bin below L = 0.35 um; models_fet.spice, plowvt_model bins): trip point 0.872 V (0.841
*     slow_cold, 0.897 fast at 105 C); gain 8.4 at 1 GHz (9.1 slow_cold, 6.5 fast at 105 C;
*     benches/clkrx_tb.sp). The widths are about the largest that keep the input capacitance
*     at most 15 fF at every point (l = 27 um: 2.0/4.8 um gave 15.0 fF at ff -40 C, 2.0/5.0 um
*     15.3 fF; the shorter resistor did not lower the ff -40 C figure, 14.5 fF at both).
*     Wp/Wn = 2.42 was taken from a grid of 2.35..2.5 (stage 1) against stage 2 widths
*     1.0..1.5 um (l = 27 um), for the smallest worst skew over the six points and both swings:
*     2.5 with 1.2/3.0 um gave 6.8 ps, 2.5 with 1.0/2.5 um 9.0 ps, 2.42 with 1.15/2.76 um 4.9 ps
*     (4.5 ps at l = 12 um). The skew's floor is the duty's spread with swing: out's duty is
*     0.3..0.6 % higher at 150 than at 250 mV at the hot points and 0.2 % lower at ss -40 C,
*     which no single ratio removes.
*   Stage 2 nfet_01v8_lvt 1.15 um / 0.15, pfet_01v8_lvt 2.76 um / 0.35 (Wp/Wn 2.40), 0.6 of
*     stage 1: sized for 10 fF of wire and one inverter 1/2 um (the spine driver's first stage, 2/4 um, is
*     its load now: below). 1.5/3.6 um was
*     3..8 ps slower with a worst skew of 11.5 ps, 0.9/2.16 um about as fast with 9.0 ps (the six
*     points, l = 27 um). With no clock, stage 2's input sits at its own trip point, so stage 2
*     draws idle current as stage 1 does.
* Measured (make clkrx-temp: benches/clkrx_temp_tb.sp, schematic, out and out_b each loaded by
*   one inverter 1/2 um and this block's 10 fF wire; d_rx = line crossing to out at vdd/2,
*   rising and falling averaged; each process at its corner's supply and R and C):
*   | process     | d_rx -40 / 105 C, 250 mV | change   | d_rx -40 / 105 C, 150 mV | change   |
*   | tt (1.8 V)  | 110.0 / 127.9 ps         | +17.9 ps | 128.1 / 147.4 ps         | +19.3 ps |
*   | ss (1.71 V) | 154.7 / 164.5 ps         |  +9.8 ps | 184.6 / 194.2 ps         |  +9.6 ps |
*   | ff (1.89 V) |  84.1 / 100.8 ps         | +16.7 ps |  94.8 / 113.5 ps         | +18.7 ps |
*   (the previous design, same bench: -36.5 / -49.9 ps tt, -158.7 / -222.3 ps ss, -1.4 / -3.9 ps
*   ff; skew 10.4..52.8 ps, duty 44.7..49.0 %).
*   Over the six points and both swings: duty of out 49.5..50.4 % (out_b the same within
*   0.02 %), out/out_b crossing skew 0.4..4.5 ps (largest at ss 105 C, 250 mV; 3.8 ps at tt 105 C,
*   150 mV), input capacitance 9.9..14.5 fF, energy 0.26 (ss -40 C) .. 1.02 (ff 105 C) pJ/ns at
*   250 mV, idle current 178 (ss -40 C) .. 731 uA (ff 105 C).
*   Typical (tt 1.8 V 27 C, same bench): d_rx 118.9 ps at 250 mV, 138.1 ps at 150 mV; duty
*   49.7 / 50.0 %, skew 2.7 / 0.4 ps, input 12.7 fF, energy 0.56 / 0.62 pJ/ns, idle 437.6 uA
*   (the previous design: 135.4 / 166.5 ps, skew 10.6 / 19.3 ps, 13.5 fF, idle 258.7 uA).
*   At 350 mV (a design-time copy of the bench, six points): d_rx 99.8 / 116.4 ps tt,
*   137.7 / 147.6 ps ss, 77.8 / 93.3 ps ff at -40 / 105 C; duty 49.8..50.6 %; skew at most
*   1.6 ps except at ss -40 C, 5.8 ps.
* With the spine driver's first stage as its load (make clkrx-temp, clkrx_temp_tb.sp's load a
*   2 / 4.8 um inverter, the three-stage spine driver's; design-time runs, schematic, the merge of
*   3761429): d_rx -40 / 105 C 119.2 / 140.8 ps tt, 165.2 / 178.6 ps ss, 92.9 / 112.8 ps ff at
*   250 mV (+21.6 / +13.4 / +19.9 ps), 139.9 / 163.2, 197.9 / 211.2, 106.0 / 127.9 ps at 150 mV;
*   duty 48.86..50.09 %, out/out_b skew 0.95..11.38 ps, input 9.83..14.61 fF, idle 178..731 uA.
*   The figures above, on one 1 / 2 um inverter, are this block's own; the spine's four-stage
*   driver (spice/clkspine.spice) now starts with 2 / 4 um, a little lighter than the bench's load.
* With the previous clkbuf (delay trim at code 0) and the drawn slicer's extraction on ck and
*   ck_b (benches/clkpath_tb.sp, typical): D_rx to ck 459.0 / 482.4 / 445.7 ps at 250 / 150 /
*   350 mV (the previous design: 473 / 511 / 454), ck duty 50.0..50.2 %, ck_skew 0.3..1.6 ps,
*   clkrx energy 0.56 pJ/ns, clkbuf's own delay 339 ps. Below the lane's swing
*   (benches/clkrx_tb.sp, clkbuf as its load): D_rx to ck 499 / 516 / 543 ps at 100 / 75 / 50 mV
*   at typical (the previous design: 546 / 582 / 648), ck duty 50.4..50.8 %, full swing at
*   50 mV; at 50 mV 728 ps slow, 723 slow_cold, 401 fast, 450 fast at 105 C, full swing at each.
* Known limits: d_rx at typical is 119 ps at 250 mV (138 at 150 mV), over the 100 ps that would
*   be good: the lvt pfet's 0.35 um length gives 2.3x the gate area per um of the 0.15 um
*   device, and the 15 fF input limits the stage-1 gate. The delay rises 9.6..19.3 ps from -40
*   to 105 C (mobility), the same sign as the CMOS buffers after it will add. The out/out_b skew
*   meets 5 ps at the bench's two swings with 0.5 ps to spare (ss 105 C, 250 mV) and is 5.8 ps
*   at 350 mV, ss -40 C. Idle current is 1.7x the previous design's at typical (both stages sit
*   at their trip points and draw current with or without a clock). The feedback resistor is
*   2.3x shorter than before: the noise and jitter figures of benches/model_clk.sp are the
*   previous design's until that bench is run again. The MIM model has no bottom-plate
*   capacitance; its estimate is in cw_g_p/cw_g_n (bottom plate on the gate side).
.subckt clkrx in_p in_n out out_b vdd vss
.param wc_um=6 lr_um=12
.param wn1_um=1.9 wp1_um=4.6 wn2_um=1.15 wp2_um=2.76 lp_um=0.35
* AC coupling: the line's common mode stays on the line side
xcc_p in_p g_p sky130_fd_pr__cap_mim_m3_1 w={wc_um} l={wc_um}
xcc_n in_n g_n sky130_fd_pr__cap_mim_m3_1 w={wc_um} l={wc_um}
* self-bias: output to input of stage 1, holds g_p/g_n at the stage-1 trip point
xrf_p g_p a_p vss sky130_fd_pr__res_xhigh_po_0p35 l={lr_um}
xrf_n g_n a_n vss sky130_fd_pr__res_xhigh_po_0p35 l={lr_um}
* stage 1: self-biased low-Vt inverters (the lvt pfet's shortest length, 0.35 um)
xmn1_p a_p g_p vss vss sky130_fd_pr__nfet_01v8_lvt w={wn1_um} l=0.15 ad={wn1_um*0.29} as={wn1_um*0.29} pd={2*(wn1_um+0.29)} ps={2*(wn1_um+0.29)}
xmp1_p a_p g_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wp1_um} l={lp_um} ad={wp1_um*0.29} as={wp1_um*0.29} pd={2*(wp1_um+0.29)} ps={2*(wp1_um+0.29)}
xmn1_n a_n g_n vss vss sky130_fd_pr__nfet_01v8_lvt w={wn1_um} l=0.15 ad={wn1_um*0.29} as={wn1_um*0.29} pd={2*(wn1_um+0.29)} ps={2*(wn1_um+0.29)}
xmp1_n a_n g_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wp1_um} l={lp_um} ad={wp1_um*0.29} as={wp1_um*0.29} pd={2*(wp1_um+0.29)} ps={2*(wp1_um+0.29)}
* stage 2: a scaled copy of stage 1 (same devices, lengths and Wp/Wn to within 1 %), so its trip
* point is stage 1's, where the self-bias holds a_p's and a_n's mean; out follows in_p, out_b in_n
xmn2_p out a_p vss vss sky130_fd_pr__nfet_01v8_lvt w={wn2_um} l=0.15 ad={wn2_um*0.29} as={wn2_um*0.29} pd={2*(wn2_um+0.29)} ps={2*(wn2_um+0.29)}
xmp2_p out a_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wp2_um} l={lp_um} ad={wp2_um*0.29} as={wp2_um*0.29} pd={2*(wp2_um+0.29)} ps={2*(wp2_um+0.29)}
xmn2_n out_b a_n vss vss sky130_fd_pr__nfet_01v8_lvt w={wn2_um} l=0.15 ad={wn2_um*0.29} as={wn2_um*0.29} pd={2*(wn2_um+0.29)} ps={2*(wn2_um+0.29)}
xmp2_n out_b a_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wp2_um} l={lp_um} ad={wp2_um*0.29} as={wp2_um*0.29} pd={2*(wp2_um+0.29)} ps={2*(wp2_um+0.29)}
* estimated wire loads: pad to cap (1 fF), cap bottom plate and wire at the gate (2 fF),
* clkrx to the next block (10 fF)
cw_in_p in_p vss 1f
cw_in_n in_n vss 1f
cw_g_p g_p vss 2f
cw_g_n g_n vss 2f
cw_out out vss 10f
cw_out_b out_b vss 10f
.ends clkrx
