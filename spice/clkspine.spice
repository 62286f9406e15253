* clkspine -- the clock spine: its driver in the clock lane and the spine's wire, both ways along the port
*   to the 16 bits' clkbuf inputs (shared by the 16 bits, in the clock lane; 1/16 charged to each bit)
*
* Place in the clock path: rx pads -> rxterm -> clkrx -> clkspine -> spine wire -> clkbuf (one a bit) ->
*   ck/ck_b. div4 takes the spine too, at the driver in the clock lane (port spc/spc_b).
* Topology (the two phases are alike: in -> out, in_b -> out_b): four inverters a phase,
*   in -> n0 -> n1 -> n2 -> spc, so spc follows in; no cross pair. An even number of inversions puts
*   every edge through two pull-ups and two pull-downs, so the rise/fall imbalance of one stage is undone
*   by the next and what is left of the out/out_b crossing skew moves little with temperature (Sizing).
*   spc/spc_b, in the middle of the clock lane, feed the wire each way: four pi sections towards the
*   lane's own bit at the far end of one half (out/out_b, the worst bit) and four towards the far end of
*   the other half, each section with the clkbuf inputs of the bits it passes.
* Ports: in, in_b: CMOS from clkrx out/out_b (its stage 2, a low-Vt inverter 1.15/2.76 um); spc, spc_b:
*   the spine at the driver, in the clock lane (div4's ck/ck_b); out, out_b: the spine at the far end of
*   its longer half, the lane's own bit (its clkbuf's in/in_b, outside this block); vdd (the clock lane's
*   spine supply), vss.
* Floorplan and the load (an estimate; no layout drawn):
*   - A bit: two microbumps (its line pair) at 40..55 um pitch, one row along the port, so 80..110 um of
*     port a bit; its two drawn slicers (44.6 x 23.8 um each, the slicer's GDS) side by side take
*     89.2 um, so a bit is at least about 95 um wide. The estimate takes 110 um (55 um pitch), the
*     longest spine. The clock lane (its two bumps) is as wide, 110 um, in the middle: 8 bits each side.
*   - Each bit's clkbuf sits at its bit's centre: bit k of a half (k = 1..8) at k x 110 um from the
*     clock lane's centre; the far bit at 880 um. Wire each way 880 um, 1760 um a phase.
*   - Wire: metal 4, 0.8 um wide, with a metal-4 shield (vss) 1.2 um away on each side (shield, spine,
*     shield, spine_b, shield: the two phases never face each other). From the kit's standard-cell
*     technology LEF (sky130_fd_sc_hd, nominal corner; its LAYER met4 section): RPERSQ 0.047 ohm,
*     CPERSQDIST 8.415 aF/um^2, EDGECAPACITANCE 36.68 aF/um. Per um: R = 0.047 / 0.8 = 0.059 ohm;
*     C to substrate = 0.8 x 8.415 + 2 x 36.68 = 80.1 aF; to the two shields, as parallel plates of
*     the metal's 0.8 um thickness (the same section) at 1.2 um in oxide (relative permittivity 3.9, an
*     assumption; the LEF gives none), 2 x 3.9 x 8.854 x 0.8 / 1.2 = 46.0 aF; crossings of the bits'
*     lower metals under the spine about 10 % more: c_um = 0.14 fF/um. 880 um: 52 ohm, 123 fF each way.
*   - The other 15 bits' clkbuf inputs, c_cb_ff = 3 fF a phase each (a parameter: clkbuf is being
*     rewritten with a small inverter at its input): 8 on the near half, 7 on the far half (the 8th is
*     the lane's own bit, outside). 45 fF.
*   - Outside the block on the same nets: div4's clock pins at spc/spc_b (its header) and the lane's own
*     bit's clkbuf at out/out_b.
*   - In all about 290 fF a phase inside the block, about 300 fF with div4 and the lane bit's clkbuf
*     (against 92 fF in the former estimate of 16 lanes at 20 um).
*   - Model: each half is four pi sections of 220 um (13 ohm, 30.8 fF), two bits' clkbuf inputs at
*     each inner node and at the far node one (plus the lane's bit outside on the far half).
* Sizing (typical; benches/clkspine_tb.sp and a debug deck of its circuit with one transient and each
*   node's crossing read, design-time runs, schematic):
*   Four stages a phase, 2/4, 4/9.2, 8.5/20 and 15.6/42 um (W n/p, L 0.15), fan-outs of about 2..4 from
*     the first stage's about 8 fF to the spine's about 300 fF. The output stage gives 65 ps (20..80 %) at
*     the far end at typical; the wire's own RC (52 ohm, 123 fF a half) adds 4 ps from spc to the far end.
*   Why four and not three: the former three-stage driver (2/4.8, 6.5/15, 18/42 um with a 0.42/0.84 um
*     cross pair on its second node) put each edge through two pull-ups and one pull-down, or the
*     reverse, so its own rise/fall imbalance reached the far end: at slow it added 15.3 ps to clkrx's
*     own 11.2 ps (26.5 ps at the far end), at slow_cold it took 10.5 ps off clkrx's 5.0 (-5.5 ps), a
*     25.8 ps swing of the driver's part between ss at 105 and -40 C (stage by stage at slow
*     +9.4 / +7.9 / -2.0 ps, at slow_cold -12.7 / +21.5 / -19.3 ps). Four stages at the same Wp/Wn of
*     2.3..2.4 (2/4.8, 4/9.2, 8.5/20, 18/42 um) gave -24.5 / -18.9 ps at slow / slow_cold (signed: out_b's
*     crossing minus out's at the line's rising edge), of which the driver's own part was -13.3 /
*     -14.1 ps: 0.8 ps apart over the same temperature span. What is left (clkrx's skew, which an even
*     driver takes with the opposite sign, and the driver's constant part) is centred by the ratios:
*     each of stage 0's Wp 4.8 -> 4.0, stage 1's 9.2 -> 11, stage 2's 20 -> 17 and stage 3's 42 -> 50 um
*     moved the far-end skew by +9..+12 ps at slow and slow_cold alike. Stage 0's lower ratio (2.0) also
*     loads clkrx less (its skew 9.2 against 11.2 ps at slow). Putting the whole shift in stage 0 alone
*     (2/3.3 um) left 1.8 / 7.0 ps at slow / slow_cold: a strongly skewed stage brings back a
*     temperature term, so the shift is shared by stages 0 and 3. Stage 3's nfet: 15 um gave 2.35 /
*     1.79 / 0.35 / 2.17 ps at typical / slow / fast / slow_cold but 6.4 ps at ff 105 C; 15.6 um puts the
*     two hot points, ss and ff at 105 C, at about the same 4.2..4.5 ps of opposite sign (the table).
*   The delay of the fourth stage: the line to the far end is 14 ps longer at typical than with three
*     stages (324.6 against 311.1 ps). Larger stages (2/4, 5/11.5, 10.5/25, 18/50 um) were no faster
*     (324.7 ps) for 8 % more energy, a smaller first stage (1.6/3.2 um) 3 ps slower.
*   Why not two stages: a two-stage driver (3/7, 14/32 um) took 170 ps from clkrx's out with an
*     85 ps edge; with a larger first stage (5/12 or 6/14 um) 146..150 ps, but clkrx's out edge then
*     grew to 131..145 ps and the line-to-spine delay stayed at about 308 ps (failure note "clkspine:
*     clkrx's out to the far bit's spine input is over 100 ps at typical"); with the 3/7, 14/32 um stages
*     and no cross pair the far-end skew was 32.7 / 17.6 ps at slow / slow_cold and its edge 102..110 ps.
*   No cross pair: cross pairs pull the two phases together but add their own rise/fall imbalance and
*     contention. On the three-stage driver, 0.6/1.4, 2/4.6 and 5.4/12.6 um pairs on all three nodes
*     gave 5.6 / 14.8 ps at slow / slow_cold for 33 ps more delay at slow and 23 % more energy, and one
*     2/4.6 um pair on the second node 17.6 / 4.8 ps (failure note "clkspine: out/out_b crossing skew
*     from the driver's odd number of inversions").
*   16 transistors.
*   The wire's R and C are plain elements at the nominal values: they do not follow the corners' R
*     and C extremes (the kit's LEF gives metal 4's sheet resistance 0.038..0.056 ohm at its min / max
*     corners and the same capacitance; the wire's R is a few ps here either way).
* Measured (benches/clkspine_tb.sp, schematic: a 250 mV-per-side 1 GHz line into clkrx, this block,
*   div4 at spc/spc_b, the lane's bit's clkbuf input as a 0.6/1.5 um inverter at the far end; times at
*   vdd/2, rising and falling averaged over six periods; supply sensitivity from +-20 mV; each
*   corner's process, supply and R and C, and the design-time points tt and ff at the other end of
*   -40..105 C with --temp):
*   | | tt 27 C (typical) | tt -40 C | tt 105 C | ff -40 C (fast) | ff 105 C | ss -40 C (slow_cold) | ss 105 C (slow) |
*   | clkrx out to the far end | 197.0 ps | 189.1 ps | 205.3 ps | 150.4 ps | 175.4 ps | 240.2 ps | 249.5 ps |
*   | clkrx out to spc | 193.0 ps | 185.1 ps | 201.3 ps | 146.4 ps | 171.4 ps | 236.3 ps | 245.6 ps |
*   | line to the far end | 324.6 ps | 306.5 ps | 343.3 ps | 241.4 ps | 285.5 ps | 403.4 ps | 425.2 ps |
*   | crossing skew, far end | 0.5 ps | 0.3 ps | 2.1 ps | 1.1 ps | 4.5 ps | 0.5 ps | 4.2 ps |
*   | edge 20..80 %, far end, worst | 65.0 ps | 66.6 ps | 64.2 ps | 55.5 ps | 58.0 ps | 83.9 ps | 75.4 ps |
*   | duty of out | 50.1 % | 50.0 % | 50.2 % | 49.9 % | 50.5 % | 50.2 % | 49.8 % |
*   | energy, clkspine | 3.38 pJ/ns | 3.34 pJ/ns | 3.45 pJ/ns | 3.68 pJ/ns | 3.84 pJ/ns | 3.00 pJ/ns | 3.09 pJ/ns |
*   | clkspine supply alone | 0.128 ps/mV | 0.141 ps/mV | 0.116 ps/mV | 0.088 ps/mV | 0.080 ps/mV | 0.234 ps/mV | 0.171 ps/mV |
*   | clkrx and clkspine supplies | 0.236 ps/mV | 0.255 ps/mV | 0.221 ps/mV | 0.151 ps/mV | 0.147 ps/mV | 0.511 ps/mV | 0.356 ps/mV |
*   The former three-stage driver on the same bench: skew 10.7 / 26.7 / 3.0 / 6.2 ps at typical / slow /
*   fast / slow_cold (1.8 / 19.4 / 12.5 ps at tt -40, tt 105, ff 105 C), line to the far end 311.1 /
*   408.6 / 231.4 / 385.2 ps, energy 3.16 / 2.89 / 3.45 / 2.81 pJ/ns, supply sensitivity 0.105 / 0.140 /
*   0.074 / 0.197 ps/mV (0.222 / 0.337 / 0.142 / 0.485 with clkrx's): this one costs 10..19 ps of delay,
*   6.4..6.6 % more energy and 5..6 % more path supply sensitivity for the skew.
*   Drift from -40 to 105 C: clkrx out to the far end +16.2 ps at tt, +9.3 ps at ss,
*   +25.0 ps at ff; the line to the far end (clkrx with it) +36.8 / +21.8 / +44.1 ps.
*   Energy per bit: 3.38 pJ/ns / 16 bits at 2 Gb/s a bit is 0.106 pJ/bit at typical (a third of the
*     clock's 0.30 pJ/bit), nearly all of it the spine's C at 1 GHz: 2 x 290 fF x 1.8 V^2 = 1.9 pJ/ns.
*   Through clkbuf at code 0 to the drawn slicer's extraction on ck/ck_b (benches/clkpath_tb.sp, 250 mV,
*     design-time runs): line to ck 548.8 / 715.1 / 412.8 / 686.3 ps at typical / slow / fast / slow_cold
*     (534.2 / 697.2 / 402.1 / 666.6 with the three-stage driver), ck/ck_b skew 2.24 / 4.71 / 4.35 /
*     7.84 ps (0.34 / 5.29 / 3.64 / 10.83): at ck what is left is mostly clkbuf's own.
* Known limits: clkrx's out to the far end takes 197 ps at typical against 100 ps (failure note
*   "clkspine: clkrx's out to the far bit's spine input is over 100 ps at typical"), 14 ps more than
*   the three-stage driver for the skew; the crossing skew is 4.2 / 4.5 ps at ss / ff 105 C, the
*   hot points, with under 1 ps to spare; the far-end edge is 84 ps at slow_cold and 55 ps at fast;
*   the spine takes 0.106 pJ/bit; the estimate is not from a layout.
.subckt clkspine in in_b spc spc_b out out_b vdd vss
.param wn0_um=2 wp0_um=4 wn1_um=4 wp1_um=9.2 wn2_um=8.5 wp2_um=20 wn3_um=15.6 wp3_um=42
* the spine's wire (per um: c_um fF, r_um ohm), one section's length, the clkbuf input a phase
.param c_um=0.14 r_um=0.059 lsec_um=220 c_cb_ff=3
.param rsec={r_um*lsec_um} csec={c_um*lsec_um*1e-15} ccb={c_cb_ff*1e-15}
* driver: in -> n0 -> n1 -> n2 -> spc, four inversions, so spc follows in (and spc_b in_b): every edge
*   passes two pull-ups and two pull-downs, so one stage's rise/fall imbalance is undone by the next
*   over process and temperature; the ratios (stage 0 lower, stage 3 higher) centre what is left
xmn0 n0 in vss vss sky130_fd_pr__nfet_01v8 w={wn0_um} l=0.15 ad={wn0_um*0.29} as={wn0_um*0.29} pd={2*(wn0_um+0.29)} ps={2*(wn0_um+0.29)}
xmp0 n0 in vdd vdd sky130_fd_pr__pfet_01v8 w={wp0_um} l=0.15 ad={wp0_um*0.29} as={wp0_um*0.29} pd={2*(wp0_um+0.29)} ps={2*(wp0_um+0.29)}
xmn0_b n0_b in_b vss vss sky130_fd_pr__nfet_01v8 w={wn0_um} l=0.15 ad={wn0_um*0.29} as={wn0_um*0.29} pd={2*(wn0_um+0.29)} ps={2*(wn0_um+0.29)}
xmp0_b n0_b in_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp0_um} l=0.15 ad={wp0_um*0.29} as={wp0_um*0.29} pd={2*(wp0_um+0.29)} ps={2*(wp0_um+0.29)}
xmn1 n1 n0 vss vss sky130_fd_pr__nfet_01v8 w={wn1_um} l=0.15 ad={wn1_um*0.29} as={wn1_um*0.29} pd={2*(wn1_um+0.29)} ps={2*(wn1_um+0.29)}
xmp1 n1 n0 vdd vdd sky130_fd_pr__pfet_01v8 w={wp1_um} l=0.15 ad={wp1_um*0.29} as={wp1_um*0.29} pd={2*(wp1_um+0.29)} ps={2*(wp1_um+0.29)}
xmn1_b n1_b n0_b vss vss sky130_fd_pr__nfet_01v8 w={wn1_um} l=0.15 ad={wn1_um*0.29} as={wn1_um*0.29} pd={2*(wn1_um+0.29)} ps={2*(wn1_um+0.29)}
xmp1_b n1_b n0_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp1_um} l=0.15 ad={wp1_um*0.29} as={wp1_um*0.29} pd={2*(wp1_um+0.29)} ps={2*(wp1_um+0.29)}
xmn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w={wn2_um} l=0.15 ad={wn2_um*0.29} as={wn2_um*0.29} pd={2*(wn2_um+0.29)} ps={2*(wn2_um+0.29)}
xmp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp2_um} l=0.15 ad={wp2_um*0.29} as={wp2_um*0.29} pd={2*(wp2_um+0.29)} ps={2*(wp2_um+0.29)}
xmn2_b n2_b n1_b vss vss sky130_fd_pr__nfet_01v8 w={wn2_um} l=0.15 ad={wn2_um*0.29} as={wn2_um*0.29} pd={2*(wn2_um+0.29)} ps={2*(wn2_um+0.29)}
xmp2_b n2_b n1_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp2_um} l=0.15 ad={wp2_um*0.29} as={wp2_um*0.29} pd={2*(wp2_um+0.29)} ps={2*(wp2_um+0.29)}
* output stage: drives the spine
xmn3 spc n2 vss vss sky130_fd_pr__nfet_01v8 w={wn3_um} l=0.15 ad={wn3_um*0.29} as={wn3_um*0.29} pd={2*(wn3_um+0.29)} ps={2*(wn3_um+0.29)}
xmp3 spc n2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp3_um} l=0.15 ad={wp3_um*0.29} as={wp3_um*0.29} pd={2*(wp3_um+0.29)} ps={2*(wp3_um+0.29)}
xmn3_b spc_b n2_b vss vss sky130_fd_pr__nfet_01v8 w={wn3_um} l=0.15 ad={wn3_um*0.29} as={wn3_um*0.29} pd={2*(wn3_um+0.29)} ps={2*(wn3_um+0.29)}
xmp3_b spc_b n2_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp3_um} l=0.15 ad={wp3_um*0.29} as={wp3_um*0.29} pd={2*(wp3_um+0.29)} ps={2*(wp3_um+0.29)}
* estimated wire inside the driver: 1 fF on n0 and n0_b, 2 fF on n1, n2 and their complements, 3 fF on
*   spc and spc_b (the drains' strap)
cw_n0 n0 vss 1f
cw_n0_b n0_b vss 1f
cw_n1 n1 vss 2f
cw_n1_b n1_b vss 2f
cw_n2 n2 vss 2f
cw_n2_b n2_b vss 2f
cw_spc spc vss 3f
cw_spc_b spc_b vss 3f
* the far half (towards the lane's own bit): f1..f3 carry two bits' clkbuf inputs, out one (bit 7; bit 8,
*   the lane's, outside)
cf0 spc vss {csec/2}
rf1 spc f1 {rsec}
cf1 f1 vss {csec+2*ccb}
rf2 f1 f2 {rsec}
cf2 f2 vss {csec+2*ccb}
rf3 f2 f3 {rsec}
cf3 f3 vss {csec+2*ccb}
rf4 f3 out {rsec}
cf4 out vss {csec/2+ccb}
cf0_b spc_b vss {csec/2}
rf1_b spc_b f1_b {rsec}
cf1_b f1_b vss {csec+2*ccb}
rf2_b f1_b f2_b {rsec}
cf2_b f2_b vss {csec+2*ccb}
rf3_b f2_b f3_b {rsec}
cf3_b f3_b vss {csec+2*ccb}
rf4_b f3_b out_b {rsec}
cf4_b out_b vss {csec/2+ccb}
* the near half (the other eight bits): two bits' clkbuf inputs at each node
cn0 spc vss {csec/2}
rn1 spc h1 {rsec}
cn1 h1 vss {csec+2*ccb}
rn2 h1 h2 {rsec}
cn2 h2 vss {csec+2*ccb}
rn3 h2 h3 {rsec}
cn3 h3 vss {csec+2*ccb}
rn4 h3 h4 {rsec}
cn4 h4 vss {csec/2+2*ccb}
cn0_b spc_b vss {csec/2}
rn1_b spc_b h1_b {rsec}
cn1_b h1_b vss {csec+2*ccb}
rn2_b h1_b h2_b {rsec}
cn2_b h2_b vss {csec+2*ccb}
rn3_b h2_b h3_b {rsec}
cn3_b h3_b vss {csec+2*ccb}
rn4_b h3_b h4_b {rsec}
cn4_b h4_b vss {csec/2+2*ccb}
.ends clkspine
