* clkbuf -- one bit's clock buffers from the shared clock spine to its two slicers and two
*   deser1to4, with the bit's fine deskew: a thermometer code of 20 lines (dt1..dt20, 21 codes)
*
* Place in the clock path: rx pads -> rxterm -> clkrx -> clkspine (the spine driver and wire, shared
*   by the 16 bits) -> clkbuf, one a bit -> ck / ck_b -> the bit's two slicers and two deser1to4.
*   The sampling phase is set on the transmit die (clkpi); this block's code takes up what differs
*   between bits (route and device skew), about 0.2 UI. div4 takes the spine, not ck.
* Topology (the two phases alike: in -> ck, in_b -> ck_b): four inverters a phase, in -> n1 -> n2
*   -> n3 -> ck; four inversions, so ck follows in. The trim is switched capacitance on n1 and n2,
*   one unit a line a phase: a switch from the node to the gate of an nfet capacitor (source, drain
*   and body on vss). Lines with k mod 4 = 1, 2 sit on n1, lines with k mod 4 = 3, 0 on n2 (ten a
*   node). Odd lines switch through an nfet (gate de<k>, high with dt<k>), even lines through a pfet
*   (gate dn<k>, low with dt<k> high). An nfet switch lets its capacitor follow a rising node from
*   0 V but a falling one only below about vdd - Vt, so it adds more to the edge its node rises on;
*   a pfet switch does the mirror; alternating them on each node keeps ck's rising and falling
*   delays, and so the ck / ck_b crossing and the duty, together over the code (failure note
*   "clkbuf: a thermometer trim of nfet-switched units moved ck/ck_b's crossing with the code").
*   n3 / n3_b carry a weak cross-coupled pair, ck / ck_b a stronger one, which pull the two
*   phases' crossings together. Stage 3 is not trimmed, so ck's edge barely moves with the code.
* Code lines: each dt<k> drives one inverter on this block's vdd (dn<k>; odd lines a second,
*   de<k>); the switches see only those, so the logic's supply reaches no trim node, only the
*   gates of the line buffers' first inverters. Code k is dt1..dtk high; the delay grows with the
*   code. Any mix of lines is a valid setting (each line adds its own unit), one step toggles one
*   line, and a line that switches while an edge is in flight moves that edge by about one step
*   (8.7 ps at most at slow against static steps of up to 8.21 ps; Known limits): the code is
*   safe to step while data runs (benches/clkbuf_step_tb.sp, below).
* Ports: in, in_b: the spine, CMOS complementary 1 GHz (an edge of 60..80 ps at the far end);
*   dt1..dt20: static CMOS 0..vdd of the logic's supply, thermometer (dt1 first); ck, ck_b: CMOS
*   complementary, ck follows in, ck_b follows in_b; vdd, vss.
* Input capacitance: one inverter 0.6 / 1.5 um a phase; the charge it draws over in's rising edge
*   is 2.62 fF x vdd at typical (2.30..2.64 fF over the corners and codes, cin_ff_c0 / cin_ff_c20 in
*   the table below; Miller charge included). The spine carries 16, about 42 fF.
* Loads on each of ck and ck_b (the benches' too): the drawn slicer's clock pin (its C-only
*   extraction), one deser1to4 clock pin (2.2 fF), and 20 fF of wire inside this block (cw_ck,
*   cw_ck_b: the run to the slicer and the deserialiser, the earlier block's estimate, which also
*   reached div4, kept). 0.5 fF of wire on n1 and n2, 1 fF on n3.
* Devices: 164 kit transistors (the two chains 16, cross pairs 8, trim units 80 (40 switches, 40
*   capacitors), line buffers 60) and 8 wire capacitors.
* Sizing (design-time runs; "static copy" is a copy of benches/clkbuf_dly_tb.sp that holds one code
*   and reads two periods, the sizes then tried; every other figure is this netlist's, below):
*   Stage 1, 0.6 / 1.5 um: the input (2.6 fF above). 0.42 / 1.0 um took 77.9 ps from in to n1 at
*     typical, 0.6 / 1.5 um 69.8 ps with a larger stage 2 on it (static copies).
*   Stages 2..4, 1.2 / 3.09, 2.4 / 6, 5.4 / 13.58 um: a taper of about 2..2.3 a stage to ck's load.
*     Stage 4 is sized for ck's 20..80 % edge under 60 ps at slow at every code (52.7 ps below);
*     Wp / Wn about 2.5 keeps each stage's two edges close, and stage 2's and stage 4's pfets
*     (3.09, 13.58 um) set where ck's rising delay sits against its falling one: at
*     3.0 / 13.3 um the crossing skew reached 6.78 ps at slow (2.64 ps at fast), at 3.13 / 13.7 um
*     5.26 ps at fast (3.50 ps at slow) (benches/clkbuf_dly_tb.sp, both netlists otherwise this one).
*   Trim units: switches at the minimum, 0.42 um (nfet and pfet); capacitors 0.42 um wide, 0.49 um
*     long (nfet-switched, n1), 0.36 um (pfet-switched, n1), 2.5 um (nfet-switched, n2), 2.0 um
*     (pfet-switched, n2), n2's larger because stage 2 drives harder than stage 1. The pfet units
*     vary about twice as much over the corners as the nfet units (failure note "clkbuf:
*     pfet-switched trim units stepped twice as far at slow as at fast"), so they are sized for
*     about 4 ps at fast and the nfet units for about 6 ps: the range holds 100 ps at fast while
*     no step reaches 10 ps at slow.
*   Line buffers 0.42 / 0.84 um: they drive only the switches' gates (two a line).
*   Cross pairs: n3 / n3_b 0.6 / 1.4 um, ck / ck_b 2.2 / 5.3 um. An output pair of 1.0 / 2.4 um
*     left 6.6 ps of skew at code 20 at fast (9.5 ps with none and a stronger n3 pair, static
*     copies); at slow, with earlier unit sizes, 1.4 / 3.4 um left 6.7 ps and 2.2 / 5.3 um 6.1 ps
*     (static copies). The pair costs energy in contention (Known limits).
* Measured (this netlist; benches/clkbuf_dly_tb.sp and benches/clkbuf_step_tb.sp at each corner,
*   design-time runs, the drawn slicer's extraction on ck and ck_b; delays from clkbuf's input to
*   its outputs at vdd/2, the mean of ck and ck_b, rising and falling; energy on clkbuf's own
*   supply with its loads; the step bench's walk is every single step 0 -> 20 -> 0 at ten clock
*   phases each, its spread part all 20 lines arriving 0.4 ns apart over 8 ns):
*   | | typical | slow | fast | slow_cold |
*   | delay at code 0 / 10 / 20 | 233.3 / 289.7 / 348.4 ps | 294.0 / 359.7 / 421.6 ps | 184.1 / 232.4 / 285.4 ps | 293.2 / 346.3 / 399.4 ps |
*   | range (code 20 - code 0) | 115.1 ps (0.230 UI) | 127.6 ps (0.255 UI) | 101.3 ps (0.203 UI) | 106.3 ps (0.213 UI) |
*   | step min / max, mean delay | 3.69 / 7.58 ps | 3.39 / 7.47 ps | 3.25 / 7.13 ps | 2.86 / 7.14 ps |
*   | step min / max, every edge | 3.02 / 7.90 ps | 2.70 / 8.21 ps | 2.78 / 7.36 ps | 2.30 / 7.35 ps |
*   | monotonic | yes | yes | yes | yes |
*   | ck/ck_b crossing skew, worst code | 3.51 ps | 4.49 ps | 4.50 ps | 3.33 ps |
*   | ck duty, all codes | 49.92..50.35 % | 49.55..49.99 % | 49.89..50.45 % | 49.88..50.33 % |
*   | ck edge 20..80 % rise / fall, code 0 | 45.0 / 36.0 ps | 51.5 / 48.1 ps | 38.7 / 26.8 ps | 59.2 / 37.3 ps |
*   | ck edge, worst code | 48.3 ps | 52.7 ps | 43.7 ps | 63.6 ps |
*   | energy at code 0 / 10 / 20 | 1.030 / 1.169 / 1.328 pJ/ns | 0.940 / 1.052 / 1.175 pJ/ns | 1.134 / 1.305 / 1.523 pJ/ns | 0.899 / 0.984 / 1.089 pJ/ns |
*   | vdd sensitivity, code 0 / 10 / 20 | 0.165 / 0.163 / 0.155 ps/mV | 0.211 / 0.208 / 0.194 ps/mV | 0.127 / 0.124 / 0.117 ps/mV | 0.317 / 0.312 / 0.298 ps/mV |
*   | the same, ck rising alone | 0.164 / 0.156 / 0.145 ps/mV | 0.206 / 0.196 / 0.176 ps/mV | 0.127 / 0.120 / 0.112 ps/mV | 0.318 / 0.307 / 0.290 ps/mV |
*   | code lines' level (vdd_lg) alone, worst code | 1.3e-04 ps/mV | 2.5e-04 ps/mV | 1.3e-04 ps/mV | 1.9e-04 ps/mV |
*   | input charge / vdd, code 0 / 20 | 2.62 / 2.53 fF | 2.61 / 2.48 fF | 2.64 / 2.58 fF | 2.41 / 2.30 fF |
*   | in's edge 20..80 % (the bench's spine) | 69.4 ps | 68.0 ps | 69.5 ps | 66.3 ps |
*   | step walk: shortest high / low, ck | 493.0 / 489.6 ps | 487.7 / 493.6 ps | 493.6 / 489.3 ps | not run |
*   | step walk: shortest high / low, ck_b | 493.0 / 489.6 ps | 487.7 / 493.6 ps | 493.6 / 489.3 ps | not run |
*   | step walk: largest period change, ck / ck_b | 8.20 / 8.20 ps | 8.70 / 8.70 ps | 7.50 / 7.50 ps | not run |
*   | spread lines: shortest high / low, ck | 487.1 / 490.8 ps | 482.8 / 491.1 ps | 487.7 / 491.4 ps | not run |
*   | spread lines: shortest high / low, ck_b | 492.3 / 486.0 ps | 485.6 / 489.2 ps | 492.9 / 487.1 ps | not run |
*   | spread lines: largest period change, ck / ck_b | 19.40 / 21.30 ps | 23.50 / 22.60 ps | 18.00 / 19.60 ps | not run |
*   | edges ck / ck_b / in / in_b (error) | 512 / 512 / 512 / 512 (0) | 512 / 512 / 512 / 512 (0) | 512 / 512 / 512 / 512 (0) | not run |
*   The model's table: dly_ps_c0 .. dly_ps_c20 (the mean of the four edges), with each edge's own
*     dly_ck_rise_ps_cC, dly_ck_fall_ps_cC, dly_ckb_rise_ps_cC, dly_ckb_fall_ps_cC.
*   Drift at code 10, each process at its corner's supply (benches/clkbuf_dly_tb.sp, --temp for the
*     points that are not locked corners): tt 280.2 ps at -40 C,
*     300.3 at 105 C (+20.1 ps, typical --temp -40 / 105);
*     ss 346.3 / 359.7 ps (+13.3 ps, slow_cold / slow); ff 232.4 / 256.9 ps (+24.4 ps,
*     fast / fast --temp 105). The block's own part of the trained instant's drift at the mid code.
* Known limits:
*   The delay at code 0 is 233 ps at typical against the 160 ps aimed at (failure note "clkbuf: the
*     delay at code 0 stays above 160 ps"): three inverters with no trim units took 157..175 ps.
*   Energy 1.03 / 1.17 / 1.33 pJ/ns at typical at codes 0 / 10 / 20, against 0.60 pJ/ns aimed at for
*     the whole clock of a bit: the loads alone (slicer pin, deserialiser pin, 20 fF of wire, both
*     phases) take about 0.32 pJ/ns at 1.8 V and 1 GHz; the output stages' drains, the ck / ck_b
*     cross pair's contention and the trim units (0.30 pJ/ns from code 0 to 20) the rest.
*   ck's edge reaches 63.6 ps at slow_cold (52.7 ps at slow, the corner it was sized at).
*   The step walk's largest period change, 8.7 / 8.2 / 7.5 ps at slow / typical / fast, is 0.1..0.5
*     ps above the largest static step there (8.21 / 7.90 / 7.36 ps, every edge): a unit switched in
*     during an edge takes its charge from the node mid-swing. With the lines spread 0.4 ns apart,
*     two or three land in one period, and a period changes by up to 23.5 ps at slow (three
*     steps); no phase is shorter than 482.8 ps at slow, and no edge is lost or added.
*   The glitch rule: the shortest phase, 482.8 ps at slow, against the drawn slicer's slowest
*     clk->q plus 100 ps (358.0 + 100 ps at slow with a 30 ps clock ramp: benches/slicer_tb.sp,
*     extracted slicer, design-time run; ck's edge here is 52.7 ps at slow, and a slower edge
*     lengthens clk->q).
*   The step bench ran at typical, slow, fast; not at slow_cold (its 516 ns took about 20
*     minutes a corner, beyond the time of this work).
*   The spine in both benches is a stand-in (ramps behind a wire ladder with the other inputs); the
*     ck / ck_b skew read here is this block's own, with 0.7..0.9 ps from the stand-in.
.subckt clkbuf in in_b dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dt16 dt17 dt18 dt19 dt20 ck ck_b vdd vss
.param wn1_um=0.6 wp1_um=1.5 wn2_um=1.2 wp2_um=3.09 wn3_um=2.4 wp3_um=6 wn4_um=5.4 wp4_um=13.58
+ wsn_um=0.42 wsp_um=0.42 wu_um=0.42 lun1_um=0.49 lup1_um=0.36 lun2_um=2.5 lup2_um=2.0
+ wbn_um=0.42 wbp_um=0.84 wnx_um=0.6 wpx_um=1.4 wno_um=2.2 wpo_um=5.3
* code-line buffers, on this block's vdd: dn<k> = not dt<k>; de<k> = dt<k> (odd lines only,
*   which switch through nfets; even lines switch through pfets and take dn<k>)
xmbn1 dn1 dt1 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp1 dn1 dt1 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmen1 de1 dn1 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmep1 de1 dn1 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn2 dn2 dt2 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp2 dn2 dt2 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn3 dn3 dt3 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp3 dn3 dt3 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmen3 de3 dn3 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmep3 de3 dn3 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn4 dn4 dt4 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp4 dn4 dt4 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn5 dn5 dt5 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp5 dn5 dt5 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmen5 de5 dn5 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmep5 de5 dn5 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn6 dn6 dt6 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp6 dn6 dt6 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn7 dn7 dt7 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp7 dn7 dt7 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmen7 de7 dn7 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmep7 de7 dn7 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn8 dn8 dt8 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp8 dn8 dt8 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn9 dn9 dt9 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp9 dn9 dt9 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmen9 de9 dn9 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmep9 de9 dn9 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn10 dn10 dt10 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp10 dn10 dt10 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn11 dn11 dt11 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp11 dn11 dt11 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmen11 de11 dn11 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmep11 de11 dn11 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn12 dn12 dt12 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp12 dn12 dt12 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn13 dn13 dt13 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp13 dn13 dt13 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmen13 de13 dn13 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmep13 de13 dn13 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn14 dn14 dt14 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp14 dn14 dt14 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn15 dn15 dt15 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp15 dn15 dt15 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmen15 de15 dn15 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmep15 de15 dn15 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn16 dn16 dt16 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp16 dn16 dt16 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn17 dn17 dt17 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp17 dn17 dt17 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmen17 de17 dn17 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmep17 de17 dn17 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn18 dn18 dt18 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp18 dn18 dt18 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn19 dn19 dt19 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp19 dn19 dt19 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmen19 de19 dn19 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmep19 de19 dn19 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
xmbn20 dn20 dt20 vss vss sky130_fd_pr__nfet_01v8 w={wbn_um} l={0.15} ad={wbn_um*0.29} as={wbn_um*0.29} pd={2*(wbn_um+0.29)} ps={2*(wbn_um+0.29)}
xmbp20 dn20 dt20 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp_um} l={0.15} ad={wbp_um*0.29} as={wbp_um*0.29} pd={2*(wbp_um+0.29)} ps={2*(wbp_um+0.29)}
* the ck phase: in -> n1 -> n2 -> n3 -> ck
xmn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w={wn1_um} l={0.15} ad={wn1_um*0.29} as={wn1_um*0.29} pd={2*(wn1_um+0.29)} ps={2*(wn1_um+0.29)}
xmp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w={wp1_um} l={0.15} ad={wp1_um*0.29} as={wp1_um*0.29} pd={2*(wp1_um+0.29)} ps={2*(wp1_um+0.29)}
xmn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w={wn2_um} l={0.15} ad={wn2_um*0.29} as={wn2_um*0.29} pd={2*(wn2_um+0.29)} ps={2*(wn2_um+0.29)}
xmp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp2_um} l={0.15} ad={wp2_um*0.29} as={wp2_um*0.29} pd={2*(wp2_um+0.29)} ps={2*(wp2_um+0.29)}
xmn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w={wn3_um} l={0.15} ad={wn3_um*0.29} as={wn3_um*0.29} pd={2*(wn3_um+0.29)} ps={2*(wn3_um+0.29)}
xmp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp3_um} l={0.15} ad={wp3_um*0.29} as={wp3_um*0.29} pd={2*(wp3_um+0.29)} ps={2*(wp3_um+0.29)}
xmn4 ck n3 vss vss sky130_fd_pr__nfet_01v8 w={wn4_um} l={0.15} ad={wn4_um*0.29} as={wn4_um*0.29} pd={2*(wn4_um+0.29)} ps={2*(wn4_um+0.29)}
xmp4 ck n3 vdd vdd sky130_fd_pr__pfet_01v8 w={wp4_um} l={0.15} ad={wp4_um*0.29} as={wp4_um*0.29} pd={2*(wp4_um+0.29)} ps={2*(wp4_um+0.29)}
cw_n1 n1 vss 0.5f
cw_n2 n2 vss 0.5f
cw_n3 n3 vss 1f
cw_ck ck vss 20f
* the ck phase's trim units: line k on n1 (k mod 4 = 1, 2) or n2 (k mod 4 = 3, 0);
*   odd k through an nfet switch (gate de<k>), even k through a pfet switch (gate dn<k>)
xmsw1 n1 de1 u1 vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu1 vss u1 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw2 n1 dn2 u2 vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu2 vss u2 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw3 n2 de3 u3 vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu3 vss u3 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw4 n2 dn4 u4 vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu4 vss u4 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw5 n1 de5 u5 vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu5 vss u5 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw6 n1 dn6 u6 vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu6 vss u6 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw7 n2 de7 u7 vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu7 vss u7 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw8 n2 dn8 u8 vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu8 vss u8 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw9 n1 de9 u9 vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu9 vss u9 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw10 n1 dn10 u10 vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu10 vss u10 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw11 n2 de11 u11 vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu11 vss u11 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw12 n2 dn12 u12 vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu12 vss u12 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw13 n1 de13 u13 vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu13 vss u13 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw14 n1 dn14 u14 vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu14 vss u14 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw15 n2 de15 u15 vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu15 vss u15 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw16 n2 dn16 u16 vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu16 vss u16 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw17 n1 de17 u17 vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu17 vss u17 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw18 n1 dn18 u18 vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu18 vss u18 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw19 n2 de19 u19 vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu19 vss u19 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw20 n2 dn20 u20 vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu20 vss u20 vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
* the ck_b phase: in_b -> n1_b -> n2_b -> n3_b -> ck_b
xmn1_b n1_b in_b vss vss sky130_fd_pr__nfet_01v8 w={wn1_um} l={0.15} ad={wn1_um*0.29} as={wn1_um*0.29} pd={2*(wn1_um+0.29)} ps={2*(wn1_um+0.29)}
xmp1_b n1_b in_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp1_um} l={0.15} ad={wp1_um*0.29} as={wp1_um*0.29} pd={2*(wp1_um+0.29)} ps={2*(wp1_um+0.29)}
xmn2_b n2_b n1_b vss vss sky130_fd_pr__nfet_01v8 w={wn2_um} l={0.15} ad={wn2_um*0.29} as={wn2_um*0.29} pd={2*(wn2_um+0.29)} ps={2*(wn2_um+0.29)}
xmp2_b n2_b n1_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp2_um} l={0.15} ad={wp2_um*0.29} as={wp2_um*0.29} pd={2*(wp2_um+0.29)} ps={2*(wp2_um+0.29)}
xmn3_b n3_b n2_b vss vss sky130_fd_pr__nfet_01v8 w={wn3_um} l={0.15} ad={wn3_um*0.29} as={wn3_um*0.29} pd={2*(wn3_um+0.29)} ps={2*(wn3_um+0.29)}
xmp3_b n3_b n2_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp3_um} l={0.15} ad={wp3_um*0.29} as={wp3_um*0.29} pd={2*(wp3_um+0.29)} ps={2*(wp3_um+0.29)}
xmn4_b ck_b n3_b vss vss sky130_fd_pr__nfet_01v8 w={wn4_um} l={0.15} ad={wn4_um*0.29} as={wn4_um*0.29} pd={2*(wn4_um+0.29)} ps={2*(wn4_um+0.29)}
xmp4_b ck_b n3_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp4_um} l={0.15} ad={wp4_um*0.29} as={wp4_um*0.29} pd={2*(wp4_um+0.29)} ps={2*(wp4_um+0.29)}
cw_n1_b n1_b vss 0.5f
cw_n2_b n2_b vss 0.5f
cw_n3_b n3_b vss 1f
cw_ck_b ck_b vss 20f
* the ck_b phase's trim units: line k on n1_b (k mod 4 = 1, 2) or n2_b (k mod 4 = 3, 0);
*   odd k through an nfet switch (gate de<k>), even k through a pfet switch (gate dn<k>)
xmsw1_b n1_b de1 u1_b vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu1_b vss u1_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw2_b n1_b dn2 u2_b vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu2_b vss u2_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw3_b n2_b de3 u3_b vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu3_b vss u3_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw4_b n2_b dn4 u4_b vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu4_b vss u4_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw5_b n1_b de5 u5_b vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu5_b vss u5_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw6_b n1_b dn6 u6_b vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu6_b vss u6_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw7_b n2_b de7 u7_b vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu7_b vss u7_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw8_b n2_b dn8 u8_b vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu8_b vss u8_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw9_b n1_b de9 u9_b vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu9_b vss u9_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw10_b n1_b dn10 u10_b vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu10_b vss u10_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw11_b n2_b de11 u11_b vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu11_b vss u11_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw12_b n2_b dn12 u12_b vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu12_b vss u12_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw13_b n1_b de13 u13_b vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu13_b vss u13_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw14_b n1_b dn14 u14_b vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu14_b vss u14_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw15_b n2_b de15 u15_b vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu15_b vss u15_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw16_b n2_b dn16 u16_b vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu16_b vss u16_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw17_b n1_b de17 u17_b vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu17_b vss u17_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw18_b n1_b dn18 u18_b vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu18_b vss u18_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup1_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw19_b n2_b de19 u19_b vss sky130_fd_pr__nfet_01v8 w={wsn_um} l={0.15} ad={wsn_um*0.29} as={wsn_um*0.29} pd={2*(wsn_um+0.29)} ps={2*(wsn_um+0.29)}
xmcu19_b vss u19_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lun2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
xmsw20_b n2_b dn20 u20_b vdd sky130_fd_pr__pfet_01v8 w={wsp_um} l={0.15} ad={wsp_um*0.29} as={wsp_um*0.29} pd={2*(wsp_um+0.29)} ps={2*(wsp_um+0.29)}
xmcu20_b vss u20_b vss vss sky130_fd_pr__nfet_01v8 w={wu_um} l={lup2_um} ad={wu_um*0.29} as={wu_um*0.29} pd={2*(wu_um+0.29)} ps={2*(wu_um+0.29)}
* cross-coupled pairs: n3 / n3_b (weak) and ck / ck_b
xmnx n3 n3_b vss vss sky130_fd_pr__nfet_01v8 w={wnx_um} l={0.15} ad={wnx_um*0.29} as={wnx_um*0.29} pd={2*(wnx_um+0.29)} ps={2*(wnx_um+0.29)}
xmpx n3 n3_b vdd vdd sky130_fd_pr__pfet_01v8 w={wpx_um} l={0.15} ad={wpx_um*0.29} as={wpx_um*0.29} pd={2*(wpx_um+0.29)} ps={2*(wpx_um+0.29)}
xmnx_b n3_b n3 vss vss sky130_fd_pr__nfet_01v8 w={wnx_um} l={0.15} ad={wnx_um*0.29} as={wnx_um*0.29} pd={2*(wnx_um+0.29)} ps={2*(wnx_um+0.29)}
xmpx_b n3_b n3 vdd vdd sky130_fd_pr__pfet_01v8 w={wpx_um} l={0.15} ad={wpx_um*0.29} as={wpx_um*0.29} pd={2*(wpx_um+0.29)} ps={2*(wpx_um+0.29)}
xmno ck ck_b vss vss sky130_fd_pr__nfet_01v8 w={wno_um} l={0.15} ad={wno_um*0.29} as={wno_um*0.29} pd={2*(wno_um+0.29)} ps={2*(wno_um+0.29)}
xmpo ck ck_b vdd vdd sky130_fd_pr__pfet_01v8 w={wpo_um} l={0.15} ad={wpo_um*0.29} as={wpo_um*0.29} pd={2*(wpo_um+0.29)} ps={2*(wpo_um+0.29)}
xmno_b ck_b ck vss vss sky130_fd_pr__nfet_01v8 w={wno_um} l={0.15} ad={wno_um*0.29} as={wno_um*0.29} pd={2*(wno_um+0.29)} ps={2*(wno_um+0.29)}
xmpo_b ck_b ck vdd vdd sky130_fd_pr__pfet_01v8 w={wpo_um} l={0.15} ad={wpo_um*0.29} as={wpo_um*0.29} pd={2*(wpo_um+0.29)} ps={2*(wpo_um+0.29)}
.ends clkbuf
