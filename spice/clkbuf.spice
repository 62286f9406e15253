* clkbuf -- one bit's clock buffers from the clock spine to its two slicers, one deserialiser each and
*   div4, with the per-bit fine delay trim (dly code, 4 bits, binary)
*
* Place in the clock path: clkrx -> clkdly (the clock lane's shared 31-step trim, at least 1.1 UI of
*   range: its header) -> the spine -> clkbuf, one a bit. The shared code moves all 16 bits' sampling
*   instants together; this block's fine code takes up what differs between bits (route and device
*   skew) in steps of a few ps. The specification's block list gives clkbuf the whole trim (at least
*   1.1 UI in steps of at most 0.05 UI); that range is the shared trim's here, ahead of this block,
*   since 15 steps cannot hold it and a per-bit line of 31 steps would cost more than the bit's
*   clock-buffer energy.
* Topology (the two paths are alike: in -> ck, in_b -> ck_b): four inverters a phase, in -> n1 -> n2 ->
*   n3 -> ck. Four inversions: ck follows in. The trim's switched units sit on n2 and n3: a unit is an
*   nfet switch (gate dly<k>) from the node to an nfet gate capacitor (gate on the unit's node u<k>,
*   source, drain and body on vss), as clkdly's; bit k has 2^k units on n2 and 2^k on n3 (one device
*   pair repeated with m, so the weights are exact). n2 rises while n3 falls, so a unit pair adds
*   about as much to ck's rising as to its falling delay, and the duty holds over the code. A weak
*   cross-coupled inverter pair between n3 and n3_b pulls ck's and ck_b's crossings together.
*   The code lines reach the switches directly (the logic's flip-flops drive them; the logic moves
*   the code one step at a time, at least 32 ns apart, codestep). No retiming inside: a step of a
*   binary code can pass through other codes while its bits change (7 -> 8 through 0 or 15, for the
*   few tens of ps between the logic's flip-flops), so an edge in flight then may see up to eight
*   steps (about 55 ps) either way, the glitch bench (benches/clkbuf_step_tb.sp) measures what it
*   leaves.
* Ports: in, in_b: the spine, CMOS complementary 1 GHz (the input is one inverter 0.42 / 0.84 um a
*   phase, about 2 fF, as clkdly counts the other 15 bits' inputs); dly0..dly3: static CMOS code 0..vdd
*   (dly0 the LSB), the delay grows with the code; ck, ck_b: CMOS complementary, ck follows in; vdd,
*   vss.
* Loads on each of ck and ck_b: one drawn slicer's clock pin (26.4 fF at typical, its extraction), one
*   deser1to4 clock pin (2.2 fF), div4's clock pin, and the 20 fF wire estimate inside this block
*   (the run to the slicer, the deserialiser and div4). The benches load ck and ck_b with the drawn
*   slicer itself (its C-only extraction), div4 and a deserialiser pin.
* Sizing (typical unless stated; benches/clkbuf_dly_tb.sp, design-time runs):
*   Chain 0.42/1.05, 0.6/1.5, 1/2.5, 2.8/7 um (Wp/Wn 2.5, which keeps the rising and the falling
*     delays of each stage close: ck's duty 50.3..50.4 % at typical); the output stage is the
*     smallest that keeps ck's 20..80 % edge under about 85 ps at typical (84.4 ps; 106 ps at slow)
*     into the loads above; a larger one costs energy, which is already above the target (Known
*     limits).
*   Units: switch 0.42/0.15 um, capacitor 0.42 um wide, 0.15 um long on n2 and 0.2 um on n3: about
*     6.7 ps a code step at typical (7.2..7.8 at slow and slow_cold), range 101 ps (0.20 UI; 113 ps
*     at slow and slow_cold). Smaller units lower the step and the glitch bound but also the range;
*     0.2 UI covers the route and device skew between bits that the shared trim cannot take.
*   Cross pair 0.42/1.05 um: ck/ck_b crossing skew 3.5..4.5 ps at typical with the spine's own 3.7 ps.
*   An earlier version trimmed by resistance (the first two stages' sources through binary poly
*     ladders) met the energy target at typical (0.5997 pJ/ns) but stopped the clock at slow_cold
*     above code 11, was not monotonic at slow and fast, and its retimed code landed with the next
*     edge in the trimmed stages (shortest high phase 354 ps at slow).
* Measured (benches/clkbuf_dly_tb.sp, clkrx at 250 mV per side into clkdly at code 0, the spine into
*   clkbuf; delays from clkbuf's input to its outputs at vdd/2, the mean of ck and ck_b, rising and
*   falling; design-time runs, the drawn slicer's extraction on ck and ck_b):
*   | | typical | slow | slow_cold |
*   | delay at code 0 / 15 | 260.7 / 361.9 ps | 344.8 / 458.2 ps | 337.1 / 450.9 ps |
*   | step min / max, mean delay | 6.6 / 6.8 ps | 7.2 / 7.8 ps | 7.4 / 7.7 ps |
*   | step min / max, every edge | 6.2 / 7.2 ps | 6.4 / 8.2 ps | 6.9 / 8.3 ps |
*   | range | 101.2 ps | 113.4 ps | 113.8 ps |
*   | monotonic | yes | yes | yes |
*   | ck/ck_b skew, all codes (the spine's own at code 0) | 3.5..4.5 ps (3.7) | 1.6..3.6 ps (2.3) | 6.7..7.7 ps (4.6) |
*   | ck duty | 50.3..50.4 % | 49.8..50.3 % | 49.2..49.3 % |
*   | ck edge 20..80 %, worst code | 84.4 ps | 106.0 ps | 96.8 ps |
*   | energy at code 0 / worst code | 0.690 / 0.854 pJ/ns | 0.633 / 0.768 pJ/ns | 0.603 / 0.721 pJ/ns |
*   fast: 202.7 / 292.6 ps at code 0 / 15, steps 5.6..6.5 ps on every edge, range 90.0 ps, monotonic, skew
*     up to 4.7 ps, duty 50.3..50.4 %, ck edge 68.6 ps, 0.751 / 0.944 pJ/ns at code 0 / worst.
*   benches/clkbuf_step_tb.sp (every step 0 -> 15 -> 0 one at a time, landing at ten clock phases):
*   shortest high / low phase of ck 492.3 / 489.1 ps, of ck_b 496.7 / 485.7 ps at typical; 486.3 /
*   481.6 and 482.6 / 485.5 ps at slow; 496.8 / 489.4 and 496.9 / 489.4 ps at fast; largest one-period
*   change 10.8 / 16.2 / 12.5 ps; edges exact (at slow and fast counted before the ck_b window was put
*   on in_b's edges, which then read one ck_b edge short of in's).
* Known limits: energy 0.69..0.85 pJ/ns at typical (0.35..0.43 pJ/bit) against the target of 0.30
*   pJ/bit: the loads alone (slicer pin, deserialiser, div4, the 20 fF wire and the output stage's
*   drain, both phases) take about 0.45 pJ/ns at 1.8 V and 1 GHz, the chain and the units the rest.
*   The delay at code 0 is 261 ps at typical (about 120 aimed at). The ck edge is 84 ps at typical
*   (the slicer was designed with 38..45 ps). The skew at slow_cold reaches 7.7 ps (5 ps target),
*   of which 4.6 ps comes in from the spine. The glitch bound of a binary step (up to eight steps
*   for one edge) is above the 42 ps that the slicer's slowest clk->q leaves; the training holds the
*   fine code at its register's value, and the glitch bench measures what a step does.
.subckt clkbuf in in_b dly0 dly1 dly2 dly3 ck ck_b vdd vss
.param wn1_um=0.42 wp1_um=1.05 wn2_um=0.6 wp2_um=1.5 wn3_um=1 wp3_um=2.5 wn4_um=2.8 wp4_um=7 wsw_um=0.42 wu_um=0.42 lu2_um=0.15 lu3_um=0.2 wnx_um=0.42 wpx_um=1.05
xmn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w={wn1_um} l=0.15 ad={wn1_um*0.29} as={wn1_um*0.29} pd={2*(wn1_um+0.29)} ps={2*(wn1_um+0.29)}
xmp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w={wp1_um} l=0.15 ad={wp1_um*0.29} as={wp1_um*0.29} pd={2*(wp1_um+0.29)} ps={2*(wp1_um+0.29)}
cw_n1 n1 vss 0.5f
xmn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w={wn2_um} l=0.15 ad={wn2_um*0.29} as={wn2_um*0.29} pd={2*(wn2_um+0.29)} ps={2*(wn2_um+0.29)}
xmp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp2_um} l=0.15 ad={wp2_um*0.29} as={wp2_um*0.29} pd={2*(wp2_um+0.29)} ps={2*(wp2_um+0.29)}
cw_n2 n2 vss 0.5f
xmsw0_n2 n2 dly0 u0_n2 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l=0.15 ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)} m=1
xmcu0_n2 vss u0_n2 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)} m=1
xmsw1_n2 n2 dly1 u1_n2 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l=0.15 ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)} m=2
xmcu1_n2 vss u1_n2 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)} m=2
xmsw2_n2 n2 dly2 u2_n2 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l=0.15 ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)} m=4
xmcu2_n2 vss u2_n2 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)} m=4
xmsw3_n2 n2 dly3 u3_n2 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l=0.15 ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)} m=8
xmcu3_n2 vss u3_n2 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)} m=8
xmsw0_n3 n3 dly0 u0_n3 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l=0.15 ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)} m=1
xmcu0_n3 vss u0_n3 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu3_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)} m=1
xmsw1_n3 n3 dly1 u1_n3 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l=0.15 ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)} m=2
xmcu1_n3 vss u1_n3 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu3_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)} m=2
xmsw2_n3 n3 dly2 u2_n3 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l=0.15 ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)} m=4
xmcu2_n3 vss u2_n3 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu3_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)} m=4
xmsw3_n3 n3 dly3 u3_n3 vss sky130_fd_pr__nfet_01v8 w={wsw_um} l=0.15 ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)} m=8
xmcu3_n3 vss u3_n3 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu3_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)} m=8
xmn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w={wn3_um} l=0.15 ad={wn3_um*0.29} as={wn3_um*0.29} pd={2*(wn3_um+0.29)} ps={2*(wn3_um+0.29)}
xmp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp3_um} l=0.15 ad={wp3_um*0.29} as={wp3_um*0.29} pd={2*(wp3_um+0.29)} ps={2*(wp3_um+0.29)}
cw_n3 n3 vss 1f
xmn4 ck n3 vss vss sky130_fd_pr__nfet_01v8 w={wn4_um} l=0.15 ad={wn4_um*0.29} as={wn4_um*0.29} pd={2*(wn4_um+0.29)} ps={2*(wn4_um+0.29)}
xmp4 ck n3 vdd vdd sky130_fd_pr__pfet_01v8 w={wp4_um} l=0.15 ad={wp4_um*0.29} as={wp4_um*0.29} pd={2*(wp4_um+0.29)} ps={2*(wp4_um+0.29)}
xmn1_b n1_b in_b vss vss sky130_fd_pr__nfet_01v8 w={wn1_um} l=0.15 ad={wn1_um*0.29} as={wn1_um*0.29} pd={2*(wn1_um+0.29)} ps={2*(wn1_um+0.29)}
xmp1_b n1_b in_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp1_um} l=0.15 ad={wp1_um*0.29} as={wp1_um*0.29} pd={2*(wp1_um+0.29)} ps={2*(wp1_um+0.29)}
cw_n1_b n1_b vss 0.5f
xmn2_b n2_b n1_b vss vss sky130_fd_pr__nfet_01v8 w={wn2_um} l=0.15 ad={wn2_um*0.29} as={wn2_um*0.29} pd={2*(wn2_um+0.29)} ps={2*(wn2_um+0.29)}
xmp2_b n2_b n1_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp2_um} l=0.15 ad={wp2_um*0.29} as={wp2_um*0.29} pd={2*(wp2_um+0.29)} ps={2*(wp2_um+0.29)}
cw_n2_b n2_b vss 0.5f
xmsw0_n2_b n2_b dly0 u0_n2_b vss sky130_fd_pr__nfet_01v8 w={wsw_um} l=0.15 ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)} m=1
xmcu0_n2_b vss u0_n2_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)} m=1
xmsw1_n2_b n2_b dly1 u1_n2_b vss sky130_fd_pr__nfet_01v8 w={wsw_um} l=0.15 ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)} m=2
xmcu1_n2_b vss u1_n2_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)} m=2
xmsw2_n2_b n2_b dly2 u2_n2_b vss sky130_fd_pr__nfet_01v8 w={wsw_um} l=0.15 ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)} m=4
xmcu2_n2_b vss u2_n2_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)} m=4
xmsw3_n2_b n2_b dly3 u3_n2_b vss sky130_fd_pr__nfet_01v8 w={wsw_um} l=0.15 ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)} m=8
xmcu3_n2_b vss u3_n2_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)} m=8
xmsw0_n3_b n3_b dly0 u0_n3_b vss sky130_fd_pr__nfet_01v8 w={wsw_um} l=0.15 ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)} m=1
xmcu0_n3_b vss u0_n3_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu3_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)} m=1
xmsw1_n3_b n3_b dly1 u1_n3_b vss sky130_fd_pr__nfet_01v8 w={wsw_um} l=0.15 ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)} m=2
xmcu1_n3_b vss u1_n3_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu3_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)} m=2
xmsw2_n3_b n3_b dly2 u2_n3_b vss sky130_fd_pr__nfet_01v8 w={wsw_um} l=0.15 ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)} m=4
xmcu2_n3_b vss u2_n3_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu3_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)} m=4
xmsw3_n3_b n3_b dly3 u3_n3_b vss sky130_fd_pr__nfet_01v8 w={wsw_um} l=0.15 ad={wsw_um*0.29} as={wsw_um*0.29} pd={2*(wsw_um+0.29)} ps={2*(wsw_um+0.29)} m=8
xmcu3_n3_b vss u3_n3_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lu3_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)} m=8
xmn3_b n3_b n2_b vss vss sky130_fd_pr__nfet_01v8 w={wn3_um} l=0.15 ad={wn3_um*0.29} as={wn3_um*0.29} pd={2*(wn3_um+0.29)} ps={2*(wn3_um+0.29)}
xmp3_b n3_b n2_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp3_um} l=0.15 ad={wp3_um*0.29} as={wp3_um*0.29} pd={2*(wp3_um+0.29)} ps={2*(wp3_um+0.29)}
cw_n3_b n3_b vss 1f
xmn4_b ck_b n3_b vss vss sky130_fd_pr__nfet_01v8 w={wn4_um} l=0.15 ad={wn4_um*0.29} as={wn4_um*0.29} pd={2*(wn4_um+0.29)} ps={2*(wn4_um+0.29)}
xmp4_b ck_b n3_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp4_um} l=0.15 ad={wp4_um*0.29} as={wp4_um*0.29} pd={2*(wp4_um+0.29)} ps={2*(wp4_um+0.29)}
xmnx n3 n3_b vss vss sky130_fd_pr__nfet_01v8 w={wnx_um} l=0.15 ad={wnx_um*0.29} as={wnx_um*0.29} pd={2*(wnx_um+0.29)} ps={2*(wnx_um+0.29)}
xmpx n3 n3_b vdd vdd sky130_fd_pr__pfet_01v8 w={wpx_um} l=0.15 ad={wpx_um*0.29} as={wpx_um*0.29} pd={2*(wpx_um+0.29)} ps={2*(wpx_um+0.29)}
xmnxb n3_b n3 vss vss sky130_fd_pr__nfet_01v8 w={wnx_um} l=0.15 ad={wnx_um*0.29} as={wnx_um*0.29} pd={2*(wnx_um+0.29)} ps={2*(wnx_um+0.29)}
xmpxb n3_b n3 vdd vdd sky130_fd_pr__pfet_01v8 w={wpx_um} l=0.15 ad={wpx_um*0.29} as={wpx_um*0.29} pd={2*(wpx_um+0.29)} ps={2*(wpx_um+0.29)}
cw_ck ck vss 20f
cw_ck_b ck_b vss 20f
.ends clkbuf
