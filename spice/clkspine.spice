* clkspine -- the clock spine: its driver in the clock lane and the spine's wire, both ways along the port
*   to the 16 bits' clkbuf inputs (shared by the 16 bits, in the clock lane; 1/16 charged to each bit)
*
* Place in the clock path: rx pads -> rxterm -> clkrx -> clkspine -> spine wire -> clkbuf (one a bit) ->
*   ck/ck_b. div4 takes the spine too, at the driver in the clock lane (port spc/spc_b).
* Topology (the two phases are alike: in -> out, in_b -> out_b): two inverters a phase, in -> n1 -> spc,
*   so spc follows in; a weak cross-coupled inverter pair between n1 and n1_b pulls the two phases'
*   crossings together. spc/spc_b, in the middle of the clock lane, feed the wire each way: four pi
*   sections towards the lane's own bit at the far end of one half (out/out_b, the worst bit) and four
*   towards the far end of the other half, each section with the clkbuf inputs of the bits it passes.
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
* Sizing (typical; benches/clkspine_tb.sp and debug decks of clkrx and this block, design-time runs):
*   Three stages a phase, 2/4.8, 6.5/15 and 18/42 um (Wp/Wn 2.3..2.4), fan-outs of about 4..5 from the
*     first stage's 9 fF to the spine's about 300 fF. The output stage gives 66 ps (20..80 %) at the
*     far end at typical; the wire's own RC (52 ohm, 123 fF a half) adds 4 ps from spc to the far end.
*   Why three and not two: a two-stage driver (3/7, 14/32 um) took 170 ps from clkrx's out with an
*     85 ps edge; with a larger first stage (5/12 or 6/14 um) 146..150 ps, but clkrx's out edge then
*     grew to 131..145 ps and the line-to-spine delay stayed at about 308 ps. With three stages clkrx
*     keeps a 75..89 ps edge and the line-to-spine delay is 306..311 ps (failure note "clkspine:
*     clkrx's out to the far bit's spine input is over 100 ps at typical").
*   Cross pair 0.42/0.84 um on n1/n1_b (larger ones, or one on n0/n0_b, cost delay for little skew:
*     failure note "clkspine: out/out_b crossing skew 27 ps at slow, most of it from clkrx").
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
*   | clkrx out to the far end | 181.4 ps | 173.2 ps | 189.8 ps | 138.6 ps | 162.2 ps | 219.8 ps | 230.2 ps |
*   | clkrx out to spc | 177.4 ps | 169.2 ps | 185.8 ps | 134.6 ps | 158.3 ps | 215.9 ps | 226.2 ps |
*   | line to the far end | 311.1 ps | 292.5 ps | 330.3 ps | 231.4 ps | 274.6 ps | 385.2 ps | 408.6 ps |
*   | crossing skew, far end | 10.7 ps | 1.8 ps | 19.4 ps | 3.0 ps | 12.5 ps | 6.2 ps | 26.7 ps |
*   | edge 20..80 %, far end, worst | 66.3 ps | 67.5 ps | 66.0 ps | 56.1 ps | 59.8 ps | 85.0 ps | 77.5 ps |
*   | duty of out | 51.1 % | 50.2 % | 52.0 % | 50.3 % | 51.2 % | 49.6 % | 52.8 % |
*   | energy, clkspine | 3.16 pJ/ns | 3.12 pJ/ns | 3.23 pJ/ns | 3.45 pJ/ns | 3.61 pJ/ns | 2.81 pJ/ns | 2.89 pJ/ns |
*   | clkspine supply alone | 0.105 ps/mV | 0.118 ps/mV | 0.095 ps/mV | 0.074 ps/mV | 0.067 ps/mV | 0.197 ps/mV | 0.140 ps/mV |
*   | clkrx and clkspine supplies | 0.222 ps/mV | 0.239 ps/mV | 0.209 ps/mV | 0.142 ps/mV | 0.140 ps/mV | 0.485 ps/mV | 0.337 ps/mV |
*   Drift from -40 to 105 C: clkrx out to the far end +16.6 ps at tt, +10.4 ps at ss,
*   +23.6 ps at ff; the line to the far end (clkrx with it) +37.9 / +23.3 / +43.2 ps.
*   Energy per bit: 3.16 pJ/ns / 16 bits at 2 Gb/s a bit is 0.099 pJ/bit at typical (a third of the
*     clock's 0.30 pJ/bit), nearly all of it the spine's C at 1 GHz: 2 x 290 fF x 1.8 V^2 = 1.9 pJ/ns.
* Known limits: clkrx's out to the far end takes 181 ps at typical against 100 ps (failure note
*   "clkspine: clkrx's out to the far bit's spine input is over 100 ps at typical"); the crossing skew
*   reaches 26.7 ps at slow, about 19 ps of it clkrx's own at this load (failure note "clkspine:
*   out/out_b crossing skew 27 ps at slow, most of it from clkrx"); the far-end edge is 85 ps at
*   slow_cold and 56 ps at fast; the spine takes 0.099 pJ/bit; the estimate is not from a layout.
.subckt clkspine in in_b spc spc_b out out_b vdd vss
.param wn0_um=2 wp0_um=4.8 wn1_um=6.5 wp1_um=15 wn2_um=18 wp2_um=42 wnx_um=0.42 wpx_um=0.84
* the spine's wire (per um: c_um fF, r_um ohm), one section's length, the clkbuf input a phase
.param c_um=0.14 r_um=0.059 lsec_um=220 c_cb_ff=3
.param rsec={r_um*lsec_um} csec={c_um*lsec_um*1e-15} ccb={c_cb_ff*1e-15}
* driver: in_b -> n0 -> n1 -> spc, three inversions, so spc follows in (and spc_b follows in_b through
*   in's path): the first stage is small, to load clkrx's out lightly
xmn0 n0 in_b vss vss sky130_fd_pr__nfet_01v8 w={wn0_um} l=0.15 ad={wn0_um*0.29} as={wn0_um*0.29} pd={2*(wn0_um+0.29)} ps={2*(wn0_um+0.29)}
xmp0 n0 in_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp0_um} l=0.15 ad={wp0_um*0.29} as={wp0_um*0.29} pd={2*(wp0_um+0.29)} ps={2*(wp0_um+0.29)}
xmn0_b n0_b in vss vss sky130_fd_pr__nfet_01v8 w={wn0_um} l=0.15 ad={wn0_um*0.29} as={wn0_um*0.29} pd={2*(wn0_um+0.29)} ps={2*(wn0_um+0.29)}
xmp0_b n0_b in vdd vdd sky130_fd_pr__pfet_01v8 w={wp0_um} l=0.15 ad={wp0_um*0.29} as={wp0_um*0.29} pd={2*(wp0_um+0.29)} ps={2*(wp0_um+0.29)}
xmn1 n1 n0 vss vss sky130_fd_pr__nfet_01v8 w={wn1_um} l=0.15 ad={wn1_um*0.29} as={wn1_um*0.29} pd={2*(wn1_um+0.29)} ps={2*(wn1_um+0.29)}
xmp1 n1 n0 vdd vdd sky130_fd_pr__pfet_01v8 w={wp1_um} l=0.15 ad={wp1_um*0.29} as={wp1_um*0.29} pd={2*(wp1_um+0.29)} ps={2*(wp1_um+0.29)}
xmn1_b n1_b n0_b vss vss sky130_fd_pr__nfet_01v8 w={wn1_um} l=0.15 ad={wn1_um*0.29} as={wn1_um*0.29} pd={2*(wn1_um+0.29)} ps={2*(wn1_um+0.29)}
xmp1_b n1_b n0_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp1_um} l=0.15 ad={wp1_um*0.29} as={wp1_um*0.29} pd={2*(wp1_um+0.29)} ps={2*(wp1_um+0.29)}
* weak cross pair: pulls n1's and n1_b's crossings together
xmnx n1 n1_b vss vss sky130_fd_pr__nfet_01v8 w={wnx_um} l=0.15 ad={wnx_um*0.29} as={wnx_um*0.29} pd={2*(wnx_um+0.29)} ps={2*(wnx_um+0.29)}
xmpx n1 n1_b vdd vdd sky130_fd_pr__pfet_01v8 w={wpx_um} l=0.15 ad={wpx_um*0.29} as={wpx_um*0.29} pd={2*(wpx_um+0.29)} ps={2*(wpx_um+0.29)}
xmnx_b n1_b n1 vss vss sky130_fd_pr__nfet_01v8 w={wnx_um} l=0.15 ad={wnx_um*0.29} as={wnx_um*0.29} pd={2*(wnx_um+0.29)} ps={2*(wnx_um+0.29)}
xmpx_b n1_b n1 vdd vdd sky130_fd_pr__pfet_01v8 w={wpx_um} l=0.15 ad={wpx_um*0.29} as={wpx_um*0.29} pd={2*(wpx_um+0.29)} ps={2*(wpx_um+0.29)}
* output stage: drives the spine
xmn2 spc n1 vss vss sky130_fd_pr__nfet_01v8 w={wn2_um} l=0.15 ad={wn2_um*0.29} as={wn2_um*0.29} pd={2*(wn2_um+0.29)} ps={2*(wn2_um+0.29)}
xmp2 spc n1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp2_um} l=0.15 ad={wp2_um*0.29} as={wp2_um*0.29} pd={2*(wp2_um+0.29)} ps={2*(wp2_um+0.29)}
xmn2_b spc_b n1_b vss vss sky130_fd_pr__nfet_01v8 w={wn2_um} l=0.15 ad={wn2_um*0.29} as={wn2_um*0.29} pd={2*(wn2_um+0.29)} ps={2*(wn2_um+0.29)}
xmp2_b spc_b n1_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp2_um} l=0.15 ad={wp2_um*0.29} as={wp2_um*0.29} pd={2*(wp2_um+0.29)} ps={2*(wp2_um+0.29)}
* estimated wire inside the driver: 2 fF on n1 and n1_b, 3 fF on spc and spc_b (the drains' strap)
cw_n0 n0 vss 1f
cw_n0_b n0_b vss 1f
cw_n1 n1 vss 2f
cw_n1_b n1_b vss 2f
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
