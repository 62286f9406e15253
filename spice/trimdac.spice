* trimdac -- sign-magnitude capacitive offset-trim DAC on the StrongARM's integrating nodes
*
* Function: adds a binary-weighted capacitance (0..31 units) to ONE of the two integrating
*   nodes x_p / x_n of the slicer's StrongARM latch. Extra capacitance on a node slows its
*   discharge during evaluation, which acts like a weaker input on that side: the slicer's
*   decision threshold (the in_p - in_n at which q flips) moves by about one step per unit.
*   trim5 = 0: capacitance on x_p (the drain of the in_p device): threshold moves UP (+).
*   trim5 = 1: capacitance on x_n: threshold moves DOWN (-).
*   trim4..trim0 = magnitude, weights 16 8 4 2 1 units. Magnitude 0 (codes 000000 and 100000)
*   is the mid code: no unit selected on either side, the two nodes see equal loads.
*
* Topology: per side and per bit k, 2^k unit MOS capacitors (kit nfet, gate on x_p or x_n,
*   source and drain tied to a drive node sd_p<k> / sd_n<k>, body vss). Decode, static CMOS:
*     trim<k>_b = INV(trim<k>), sign_b = INV(trim5)
*     sel_p<k> = NOR(trim<k>_b, trim5)  (high: unit group k selected on x_p)
*     sel_n<k> = NOR(trim<k>_b, sign_b) (high: unit group k selected on x_n)
*     sd_p<k> = INV(sel_p<k>), sd_n<k> = INV(sel_n<k>)
*   A selected unit has source/drain at 0 V: with its gate on x (precharged to vdd, falling
*   toward ~1 V while the latch integrates) it is strongly inverted and shows its full
*   gate-channel capacitance. An unselected unit has source/drain at vdd: Vgs <= 0, no channel,
*   only overlap and fringe capacitance, the same on both sides. Both sides always carry all
*   31 units, and every drive node is an inverter output, so an unselected node is held at vdd
*   by the same pfet whatever the other bits are: the mid code is balanced by construction
*   (a NAND drive was not: docs/failures/trimdac-sign-dependent-mid-code.md).
*   Why MOS caps and not a capacitor behind an nfet switch: the smallest kit MIM (2 x 2 um) is
*   9.2 fF, 30x the wanted unit, and a switched small capacitor puts the switch's junction and
*   overlap on x in both states; the minimum kit nfet gives a 0.31 fF on/off difference directly.
*
* Ports: x_p x_n (the latch's integrating nodes, analog 0..vdd), trim0..trim5 (static CMOS
*   code, 0..vdd, trim5 = sign), vdd vss.
*
* Sizing:
*   Unit capacitor: nfet W = 0.42 um, L = 0.15 um (the kit's minimum). Cox 8.4 fF/um^2 x
*     0.063 um^2 = 0.53 fF of channel when inverted; measured (benches/slicer_trimcap.sp,
*     typical) 0.31 fF more than an unselected unit at x = 1.2 V (0.33 fF at 1.8 V, 0.12 fF at
*     0.6 V, where the channel is going), 9.8 fF per side with nothing selected.
*   Step: the slicer's x node holds ~18 fF; 0.31 / 18 = 1.7% of its charge rate, times the
*     pair's I/gm of ~0.15 V early in evaluation, gives ~2.5 mV: measured first step 2.47 mV,
*     mean step 1.82 mV over codes 0..31 (typical, common mode 1.1 V, benches/slicer_tb.sp).
*   Full scale 31 units = 9.5 fF at 1.2 V: 56.6 mV of trim each way at typical (>= 30 mV).
*   Drive inverters sd: a selected group's channel charge flows through the nfet while x
*     falls ~1 V in ~100 ps: 16 units x 0.53 fF x 10 mV/ps = 85 uA; bit 4 Wn = 1.68 um (~0.4
*     kOhm) keeps the node within ~35 mV of 0 V; bit 3 Wn = 0.84 um, bits 0..2 0.42 um (<= 4
*     units). Unselected, the pfet holds vdd against the overlap charge: Wp 1.68 um (bit 4),
*     0.84 um (bits 2, 3), 0.42 um (bits 0, 1).
*   NOR and decode inverters: Wn 0.42 um, Wp 0.84 um (static, each drives one gate or two).
*   Units in m groups carry mult = m as well, so the kit's mismatch scales by 1/sqrt(m).
*   Wiring: none here; the drawn slicer's extraction carries it (6.88 fF on each x node,
*     spice/slicer.spice "Corners seen").
*
* Corners seen (benches/slicer_trimcap.sp and benches/slicer_tb.sp, typical / slow / fast; the
*   schematic slicer with its former estimated wire loads and 0.84 um precharge, before it was
*   drawn; the drawn slicer's trim figures are in spice/slicer.spice "Corners seen"):
*   unit at x = 1.2 V: 0.31 / 0.30 / 0.31 fF; off capacitance per side 9.8 / 9.6 / 10.1 fF.
*   Input-referred, common mode 1.1 V: code 31 = 56.6 / 39.0 / 72.8 mV; mean step 1.82 / 1.26 /
*   2.35 mV; first step 2.47 / 1.84 / 2.94 mV. Common mode 0.9 V: 35.5 / 26.8 / 40.5 mV; 1.3 V:
*   77.7 / 49.9 / 105.5 mV. Codes 000000 and 100000 give the same offset (within 0.06 mV).
* Known limits: the step in mV follows the input pair's overdrive (corner and common mode),
*   about 3x from slow at 0.9 V to fast at 1.3 V; the unit's capacitance falls as x drops
*   toward Vt, so the trim acts in the integration phase only and is compressive (code 16 =
*   34 mV, code 31 = 57 mV at typical; monotonic: codes 1, 2, 4, 8, 15, 16 = 2.5, 4.9, 8.9,
*   18.3, 31.5, 34.0 mV). The 31 unselected units add 9.8 fF to each x node (the slicer is
*   12 ps slower with them at 1.1 V, 48 ps at 0.9 V).
*
.subckt trimdac x_p x_n trim0 trim1 trim2 trim3 trim4 trim5 vdd vss

* ---- sign decode: sign_b = not trim5 ----
xmsign_n sign_b trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsign_p sign_b trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- magnitude bits inverted: trim<k>_b ----
xmtb0_n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtb0_p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmtb1_n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtb1_p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmtb2_n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtb2_p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmtb3_n trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtb3_p trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmtb4_n trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtb4_p trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- x_p side select: sel_p<k> = NOR(trim<k>_b, trim5), high for trim<k> = 1, trim5 = 0 ----
xmselp0_na sel_p0 trim0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmselp0_nb sel_p0 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmselp0_pa pstk_p0 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmselp0_pb sel_p0 trim0_b pstk_p0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmselp1_na sel_p1 trim1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmselp1_nb sel_p1 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmselp1_pa pstk_p1 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmselp1_pb sel_p1 trim1_b pstk_p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmselp2_na sel_p2 trim2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmselp2_nb sel_p2 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmselp2_pa pstk_p2 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmselp2_pb sel_p2 trim2_b pstk_p2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmselp3_na sel_p3 trim3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmselp3_nb sel_p3 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmselp3_pa pstk_p3 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmselp3_pb sel_p3 trim3_b pstk_p3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmselp4_na sel_p4 trim4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmselp4_nb sel_p4 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmselp4_pa pstk_p4 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmselp4_pb sel_p4 trim4_b pstk_p4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- drive nodes of the x_p side: sd_p<k> = INV(sel_p<k>), low = selected ----
xmsdp0_n sd_p0 sel_p0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsdp0_p sd_p0 sel_p0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsdp1_n sd_p1 sel_p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsdp1_p sd_p1 sel_p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsdp2_n sd_p2 sel_p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsdp2_p sd_p2 sel_p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsdp3_n sd_p3 sel_p3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsdp3_p sd_p3 sel_p3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsdp4_n sd_p4 sel_p4 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmsdp4_p sd_p4 sel_p4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* ---- x_n side select: sel_n<k> = NOR(trim<k>_b, sign_b), high for trim<k> = 1, trim5 = 1 ----
xmseln0_na sel_n0 trim0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmseln0_nb sel_n0 sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmseln0_pa pstk_n0 sign_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmseln0_pb sel_n0 trim0_b pstk_n0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmseln1_na sel_n1 trim1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmseln1_nb sel_n1 sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmseln1_pa pstk_n1 sign_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmseln1_pb sel_n1 trim1_b pstk_n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmseln2_na sel_n2 trim2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmseln2_nb sel_n2 sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmseln2_pa pstk_n2 sign_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmseln2_pb sel_n2 trim2_b pstk_n2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmseln3_na sel_n3 trim3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmseln3_nb sel_n3 sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmseln3_pa pstk_n3 sign_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmseln3_pb sel_n3 trim3_b pstk_n3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmseln4_na sel_n4 trim4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmseln4_nb sel_n4 sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmseln4_pa pstk_n4 sign_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmseln4_pb sel_n4 trim4_b pstk_n4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- drive nodes of the x_n side: sd_n<k> = INV(sel_n<k>), low = selected ----
xmsdn0_n sd_n0 sel_n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsdn0_p sd_n0 sel_n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsdn1_n sd_n1 sel_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsdn1_p sd_n1 sel_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsdn2_n sd_n2 sel_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsdn2_p sd_n2 sel_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsdn3_n sd_n3 sel_n3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsdn3_p sd_n3 sel_n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsdn4_n sd_n4 sel_n4 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmsdn4_p sd_n4 sel_n4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* ---- unit MOS capacitors on x_p: gate x_p, source = drain = sd_p<k>, m = 2^k units ----
xmcp0 sd_p0 x_p sd_p0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcp1 sd_p1 x_p sd_p1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xmcp2 sd_p2 x_p sd_p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xmcp3 sd_p3 x_p sd_p3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xmcp4 sd_p4 x_p sd_p4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16

* ---- unit MOS capacitors on x_n: gate x_n, source = drain = sd_n<k>, m = 2^k units ----
xmcn0 sd_n0 x_n sd_n0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcn1 sd_n1 x_n sd_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xmcn2 sd_n2 x_n sd_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xmcn3 sd_n3 x_n sd_n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xmcn4 sd_n4 x_n sd_n4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16

.ends trimdac
