* clkrx -- forwarded-clock receiver: low-swing 1 GHz differential pair to CMOS out/out_b
*
* Topology: each side is AC-coupled (cap_mim_m3_1) into a CMOS inverter held at its own trip
*   point by a high-resistance poly feedback resistor (self-biased inverter, linear gain), then a
*   second inverter. A weak cross-coupled inverter pair between out and out_b keeps them
*   complementary and pulls their crossings together. out follows in_p (two inversions).
*   The self-bias loop holds the average of stage 1's output at the trip point; with the trip
*   point at about vdd/2, that loop also holds the stage-1 output near 50 % duty.
* Ports: in_p, in_n: low-swing line side, 150..350 mV peak-to-peak each, any common mode the
*   line carries (0.95..1.25 V from rxterm), seen at high impedance through the coupling caps;
*   out, out_b: CMOS 0..vdd to clkbuf; vdd, vss.
* Sizing (typical unless stated):
*   Coupling cap 6 x 6 um MIM = 75.6 fF (measured at 1 GHz). The stage-1 gate node carries about
*     8 fF of gate (2.2 + 7 um x 0.15 um) plus its Miller share and 2 fF of wire/bottom plate: it
*     gets 0.84 of the line swing at 1 GHz (benches/clkrx_tb.sp; 0.87 slow, 0.82 fast), so
*     250 mV becomes about 210 mV.
*   Input capacitance seen by the line: 13.5 fF per side (AC run at 1 GHz about the operating
*     point, benches/clkpath_tb.sp; 13.1 slow, 12.9 fast): the series pair cap + gate side plus
*     1 fF pin wire, under the 15 fF allowed for a high-impedance line end.
*   Feedback resistor res_xhigh_po_0p35, l = 27 um: 199 kOhm (229 slow, 169 fast, measured).
*     Around a stage of gain A = 11.4 it looks like R/(1 + A) = 16 kOhm at the gate, so the
*     high-pass pole is about 1/(2 pi x 16 kOhm x 90 fF) = 110 MHz; measured 104 MHz (101 slow,
*     108 fast), 9.6x below 1 GHz: 1 GHz passes with 0.99 of its amplitude and a 6 degree (17 ps) phase
*     advance, constant with swing. Open-loop R x C is 17 ns, so the bias node does not follow single
*     edges (no duty distortion from droop).
*   Stage 1 Wn/Wp = 2.2/7 um, L = 0.15: Wp/Wn = 3.2 puts the trip point at 0.88 V (0.87 slow,
*     0.90 fast), close to vdd/2, which the duty argument above needs (at Wp/Wn = 2 the trip was
*     0.87 V and duty moved to 52.9 % at 350 mV); 77 uA per side at the trip point (62 slow,
*     112 fast), gain 11.4 at DC (14.6 slow, 8.8 fast), 8.9 at 1 GHz (9.2 slow, 7.6 fast).
*     The width is about the largest that keeps the input capacitance under 15 fF; a larger
*     stage 1 gives a faster edge at the same swing.
*   Stage 2 Wn/Wp = 1.5/3 um: drives clkbuf's input, the cross pair and 10 fF of wire; at
*     1.5 um it loads stage 1 with about 7 fF. Sizes 1..2.5 um changed D_rx by less than 10 ps,
*     so the smaller one was kept. (Sized against the first clkbuf's 2.5/5 um input, about
*     11 fF; clkbuf with its delay trim takes a 1/2 um inverter, about 4.5 fF.)
*   Cross pair 0.42/0.84 um, 0.28 of stage 2: enough to pull out/out_b together (crossing skew
*     at clkbuf's outputs 1.8 ps at 250 mV) without holding the outputs against stage 2.
* With clkbuf's delay trim (its header and the note "Forwarded clock: receive path and delay
*   trim") and the drawn slicer's extraction on ck and ck_b: D_rx at clkbuf code 0 is 473 / 511 /
*   454 ps at 250 / 150 / 350 mV, typical (benches/clkpath_tb.sp; 469 / 508 / 451 with a 15 fF
*   slicer pin), clkrx energy 0.40 pJ/ns, input 13.5 fF a side. Over temperature (the 250 and
*   150 mV runs of a design-time copy of benches/clkpath_tb.sp; -40 / 105 C at each process at its
*   corner's supply): tt 492 / 473 and 544 / 505 ps, ss 781 / 614 and 918 / 667 ps, ff 365 / 386
*   and 393 / 408 ps; the block target of at most 0.1 UI (50 ps) of change is met at tt (19 / 39
*   ps) and ff (21 / 15 ps) and missed at ss (167 / 251 ps, 0.33 / 0.50 UI), where clkbuf's part
*   stays at 432 ps at 250 mV and clkrx's own grows from 182 to 349 ps at -40 C (failure note
*   "clkrx: the line-to-ck delay moves by up to 0.5 UI over temperature at ss"). Below the lane's swing (benches/clkrx_tb.sp,
*   typical) D_rx 546 / 582 / 648 ps at 100 / 75 / 50 mV, duty 49.5..49.7 %, idle 258.7 uA,
*   high-pass 103.7 MHz. The figures below are the first clkbuf's (no trim, about 101 ps delay),
*   kept for the receiver's own design:
* Measured (benches/clkpath_tb.sp, clkrx + clkbuf + div4 with their lane loads):
*   D_rx (line crossing to ck at the slicers) 253 ps at 250 mV, 298 ps at 150 mV, 233 ps at
*     350 mV, typical; duty of ck 49.6..50.9 % (ck_b 48.8..49.5 %) over 150..350 mV, the same
*     at common mode 0.95 and 1.25 V; clkrx energy 0.44 pJ/ns (0.48 at 150 mV); with no
*     clock the whole block draws 259 uA (benches/clkrx_tb.sp).
*   Below the lane's 150 mV (benches/clkrx_tb.sp): still full-swing at 50 mV per side, D_rx
*     347 / 392 / 473 ps at 100 / 75 / 50 mV, duty 49.1..49.3 %; at slow and fast
*     the receiver also switches fully down to 50 mV (D_rx 563 / 375 ps there).
* Corners seen: slow D_rx 323 ps (383 at 150 mV), duty 47.2..52.1 %, 0.36 pJ/ns;
*   fast D_rx 194 ps (229 at 150 mV), duty 49.1..49.8 %, 0.61 pJ/ns.
* Known limits: D_rx is 0.5..0.75 UI and moves with swing (65 ps from 150 to 350 mV) and with
*   corner (194..383 ps): the lane's sampling phase has to take it into account (these with the
*   first clkbuf; with the delay trim at code 0 and the drawn slicer, 365..918 ps over the
*   points above). At ss its delay moves by 0.33 / 0.50 UI between -40 and 105 C (250 / 150 mV),
*   against the block target of 0.1 UI. The stage-1 bias
*   current flows with or without a clock. The MIM model has no bottom-plate capacitance; its
*   estimate is in cw_g_p/cw_g_n (bottom plate on the gate side).
.subckt clkrx in_p in_n out out_b vdd vss
.param wc_um=6 lr_um=27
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
