deser1to4 bench: two bits' deserialisers on the spine's div4, words, latency and word-clock handover margins. Run: python -m gapcap.runbench benches/deser1to4_tb.sp --corner typical
* What is measured
*   The clock path of the forwarded-clock architecture from the spine on: a 1 GHz CMOS clock (pulse, 40 ps
*   ramps, behind 100 ohm; the stand-in for clkrx's out/out_b) drives clkspine, whose spine carries its
*   own load estimate; div4 takes the spine at the driver (spc/spc_b) and drives ck250/ck250_b with its
*   own estimate of the word clock's wire and the other deserialisers' pins; the four deserialisers here
*   sit at the far end of that wire (ck250/ck250_b), as the lane's own bit does.
*   Two bits, bit 0 and bit 1, each with an even (xdes_<n>e: bit clock ck<n>) and an odd (xdes_<n>o: bit
*   clock ck<n>_b) deserialiser. Each bit's ck<n>/ck<n>_b is the spine's far end (out/out_b) delayed by
*   dly0 = 110 ps (bit 0) and dly1 = 360 ps (bit 1) at every corner: BENCH STAND-INS for clkbuf at fine
*   codes 0 and 20 (clkbuf's delay at code 0, about 120..160 ps, and code 20, up to 200 ps more), to be
*   replaced by clkbuf's own figures. The delay is ideal: each bit clock is a pulse pair timed from the
*   clock source by the spine's delay, which run 0 measures at the corner (tsp_est), so that its 50 %
*   crossing comes dly<n> after the spine's far end; its ramps (110 ps, 66 ps from 20 to 80 %) are the
*   spine's far-end edge at typical. (A lossless line as the delay, tried first, cost several times the
*   simulation time.)
*   The odd deserialisers take the word clock with ck250 and ck250_b exchanged (pin ck250 on the net
*   ck250_b, pin ck250_b on ck250), as the lane connects them: div4's ck250 is high for 1.5 of its 4 ns
*   (div4's header), so the odd instance's word clock (c250 inside it, not ck250_b at its pin, hence ck250
*   inverted) rises 1.5 ns after ck250 does, i.e. half a bit-clock period after the even one's, and each
*   instance's handover has the same position against its own bit clock.
*   The data inputs mimic the slicers' SR-latch outputs: PWL sources (40 ps ramps, behind 100 ohm) that
*   cross vdd/2 tdd_clk (285 ps: the drawn slicer's clk->q at typical, +-10 mV, slower edge,
*   spice/slicer.spice) after the instance's own clock rising edge at its pin; the even instances take
*   the even PRBS7 part, the odd ones the odd part (bits listed below), both bits the same streams.
*   Run 0 measures the source-to-spine delay at the far end and sets tsp_est to it, so the data follow
*   each bit clock by tdd_clk at every corner (d_after_clock_*). The words load the logic's input flops
*   as spice/lane_rx.spice does (a dfrtp_1 D pin as a gate of kit devices, 8 fF of wire).
* Runs
*   1. nominal: 16 words per instance (64 bits each). The bench finds the alignment (index in the
*      source stream of the bit that comes out on q0 in the first word checked) by the fewest wrong
*      bits, and prints the wrong bits at that alignment (bad_bits_<inst>; the name avoids the word
*      "error", which the design-time runner reads as a simulator failure), the latency, the word
*      window, tdiv, energies and the timing windows at the flop pins.
*   2. late:  both bit clocks 100 ps earlier (tsh = 100 ps: the stand-in delays less 100 ps), so that
*      ck250 and the data come 100 ps late against the bit clocks.
*   3. early: both bit clocks 100 ps later (tsh = -100 ps): ck250 and the data 100 ps early.
*   4. slowest slicer: as run 2, with the data at the slicer's slowest clk->q plus a margin (tdd_slow,
*      400 ps: the drawn slicer's extraction takes 358 ps at slow, +-10 mV, common mode 1.1 V; 505 ps at
*      a 0.9 V common mode that the lane's line does not reach), so the data reach the pin 500 ps after
*      the clock.
*      Runs 2 to 4 check 5 words per instance at the nominal alignment: zero wrong bits in each shows
*      that the words stay right with the word clock and the data moved 100 ps either way against the
*      bit clock, for every instance, on the word-clock handover and on the data capture. That is a
*      margin as a shift; the windows the bench prints (ld_*_window, d_*_window) are the distances
*      between the 50 % crossings of the sampled signal and of the sampling clock at the flop.
*   word_sample_delay_*: r1's sampling edge (ckwn rising) after the other flops' (ckn rising);
*   ld_setup_window / ld_hold_window are taken against r1's edge: setup from c250's rising crossing to
*   the next ckwn rising crossing, hold from the ckwn rising crossing before it.
*   master_float_change_*_mv: the largest change of s1's dynamic master node while it floats (50 ps
*   after ckn rising to 40 ps before ckd rising) over 12 bit periods.
*   tdiv_rise_ps / tdiv_fall_ps: the spine's rising (falling) crossing at the driver (spc) to ck250's
*   rising (falling) crossing at the far end; ck250_pair_skew_*: ck250_b's crossing against ck250's.
* Good: bad_bits_* = 0 in every run, align_* the same in every run (runs 2 to 4 use run 1's), the
*   word-clock windows well above 100 ps, master_float_change_* a few % of the supply.
* Last runs (python -m gapcap.runbench benches/deser1to4_tb.sp --corner C, schematic; the word-clock
*   windows and the rest per corner are in spice/deser1to4.spice's header, Timing margins):
*   typical, the whole bench: wrong bits 0 of 64 per instance nominally and 0 of 20 in each of runs 2, 3
*     and 4, for all four instances; alignment 21 (even) / 22 (odd); smallest word-clock window 348.5 ps
*     (bit 1's hold; bit 0's setup 380.5 ps); tdiv 462.6 / 462.7 ps (rise / fall), ck250's duty 37.4 %,
*     pair skew 5.9 / 12.7 ps; run 4's data setup window at s0 162 ps; energy clkspine 3.18, div4 0.68,
*     each deserialiser 0.32 (even) / 0.31 (odd) pJ/ns. (This run printed bit<n>_clock_after_spine_ps
*     as 127 / 377 ps: it read them in run 0, before tsp_est was set; the bench now reads them in run
*     1, 110.01 / 360.01 ps at fast.)
*   fast, the whole bench: wrong bits 0 of 64 per instance nominally and 0 of 20 in each of runs 2, 3
*     and 4 for all four instances; alignment 21 / 22; bit clocks 110.01 / 360.01 ps after the spine;
*     smallest word-clock window 276.5 ps (bit 1's hold); run 4's data setup window 140.5 ps.
*   slow, the whole bench: wrong bits 0 in all four runs for all four instances; alignment 21 / 22;
*     bit clocks 110.06 / 360.06 ps after the spine; smallest window 279.3 ps (bit 0's setup); run 4's
*     data setup window 190.8 ps.
*   slow_cold: a design-time copy of this deck with runs 0 and 1 only: 0 wrong bits of 64 per
*     instance; smallest window 304.8 ps (bit 0's setup). Figures per corner in the block's header.

* Even bits: 111111100000010000011000010100011110010001011001110101001111101000011100010010011011010110111101
* Odd bits:  100011010010111011100110010101011111110000001000001100001010001111001000101100111010100111110100

.include spice/clkspine.spice
.include spice/div4.spice
.include spice/deser1to4.spice

.param tsh=0 tr_d=40p tdd_clk=285p tsp_est=200p
* the bits' clkbuf stand-ins: ideal delays from the spine's far end (codes 0 and 20; see the header)
.param dly0=110p dly1=360p
* tdd<n>: from a clock source edge to the start of bit n's data ramp, so that the data cross vdd/2
*   tdd_clk after bit n's clock at its pin (spine delay tsp_est; checked: d_after_clock_*)
.param tdd0={tsp_est+dly0+tdd_clk-tr_d/2} tdd1={tsp_est+dly1+tdd_clk-tr_d/2}

* supplies: one per block so that each energy can be read
vdd vdd 0 {vdd}
vdd_sp vdd_sp 0 {vdd}
vdd_div vdd_div 0 {vdd}
vdd_0e vdd_0e 0 {vdd}
vdd_0o vdd_0o 0 {vdd}
vdd_1e vdd_1e 0 {vdd}
vdd_1o vdd_1o 0 {vdd}

* 1 GHz CMOS clock behind 100 ohm into clkspine (source rising edges at 0.5 ns + k ns)
vck ck_src 0 pulse(0 {vdd} 0.5n 40p 40p 0.46n 1n)
vckb ck_src_b 0 pulse({vdd} 0 0.5n 40p 40p 0.46n 1n)
rck ck_src ck_in 100
rckb ck_src_b ck_in_b 100
xspine ck_in ck_in_b spc spc_b sp sp_b vdd_sp 0 clkspine
* the lane's own bit's clkbuf input at the far end (clkspine's c_cb_ff)
ccb sp 0 3f
ccb_b sp_b 0 3f

* the bits' clocks: the spine's far end delayed by dly<n> - tsh, as pulses timed from the source by the
*   spine's measured delay (run 0 sets tsp_est; bit<n>_clock_after_spine_ps checks it), with ramps of
*   tr_ck (110 ps, 66 ps from 20 to 80 %: the spine's far-end edge at typical, benches/clkspine_tb.sp)
.param tr_ck=110p
.param tck0={0.5n+tsp_est+dly0-tsh-tr_ck/2} tck1={0.5n+tsp_est+dly1-tsh-tr_ck/2}
vck0 ck0 0 pulse(0 {vdd} {tck0} {tr_ck} {tr_ck} {0.5n-tr_ck} 1n)
vck0_b ck0_b 0 pulse({vdd} 0 {tck0} {tr_ck} {tr_ck} {0.5n-tr_ck} 1n)
vck1 ck1 0 pulse(0 {vdd} {tck1} {tr_ck} {tr_ck} {0.5n-tr_ck} 1n)
vck1_b ck1_b 0 pulse({vdd} 0 {tck1} {tr_ck} {tr_ck} {0.5n-tr_ck} 1n)

* reset: high from 3.2 ns, released mid-way between two rising edges of the spine at div4 (they come
*   at 0.5 ns + tsp_est + k ns)
vrst rst 0 pwl(0 0 3.2n 0 3.23n {vdd} {8.985n+tsp_est} {vdd} {9.015n+tsp_est} 0)
xdut spc spc_b rst ck250 ck250_b vdd_div 0 div4

* slicer-output mimics: bit k of the even stream follows ck<n> rising k, of the odd stream ck<n>_b rising k
vd0e dsrc_0e 0 pwl(
+ 0 {vdd} {7.5n+tdd0} {vdd} {7.5n+tdd0+tr_d} 0 {13.5n+tdd0} 0 {13.5n+tdd0+tr_d} {vdd} {14.5n+tdd0} {vdd} {14.5n+tdd0+tr_d} 0 {19.5n+tdd0} 0 {19.5n+tdd0+tr_d} {vdd}
+ {21.5n+tdd0} {vdd} {21.5n+tdd0+tr_d} 0 {25.5n+tdd0} 0 {25.5n+tdd0+tr_d} {vdd} {26.5n+tdd0} {vdd} {26.5n+tdd0+tr_d} 0 {27.5n+tdd0} 0 {27.5n+tdd0+tr_d} {vdd} {28.5n+tdd0} {vdd} {28.5n+tdd0+tr_d} 0
+ {31.5n+tdd0} 0 {31.5n+tdd0+tr_d} {vdd} {35.5n+tdd0} {vdd} {35.5n+tdd0+tr_d} 0 {37.5n+tdd0} 0 {37.5n+tdd0+tr_d} {vdd} {38.5n+tdd0} {vdd} {38.5n+tdd0+tr_d} 0 {41.5n+tdd0} 0 {41.5n+tdd0+tr_d} {vdd}
+ {42.5n+tdd0} {vdd} {42.5n+tdd0+tr_d} 0 {43.5n+tdd0} 0 {43.5n+tdd0+tr_d} {vdd} {45.5n+tdd0} {vdd} {45.5n+tdd0+tr_d} 0 {47.5n+tdd0} 0 {47.5n+tdd0+tr_d} {vdd} {50.5n+tdd0} {vdd} {50.5n+tdd0+tr_d} 0
+ {51.5n+tdd0} 0 {51.5n+tdd0+tr_d} {vdd} {52.5n+tdd0} {vdd} {52.5n+tdd0+tr_d} 0 {53.5n+tdd0} 0 {53.5n+tdd0+tr_d} {vdd} {54.5n+tdd0} {vdd} {54.5n+tdd0+tr_d} 0 {56.5n+tdd0} 0 {56.5n+tdd0+tr_d} {vdd}
+ {61.5n+tdd0} {vdd} {61.5n+tdd0+tr_d} 0 {62.5n+tdd0} 0 {62.5n+tdd0+tr_d} {vdd} {63.5n+tdd0} {vdd} {63.5n+tdd0+tr_d} 0 {67.5n+tdd0} 0 {67.5n+tdd0+tr_d} {vdd} {70.5n+tdd0} {vdd} {70.5n+tdd0+tr_d} 0
+ {73.5n+tdd0} 0 {73.5n+tdd0+tr_d} {vdd} {74.5n+tdd0} {vdd} {74.5n+tdd0+tr_d} 0 {76.5n+tdd0} 0 {76.5n+tdd0+tr_d} {vdd} {77.5n+tdd0} {vdd} {77.5n+tdd0+tr_d} 0 {79.5n+tdd0} 0 {79.5n+tdd0+tr_d} {vdd}
+ {81.5n+tdd0} {vdd} {81.5n+tdd0+tr_d} 0 {82.5n+tdd0} 0 {82.5n+tdd0+tr_d} {vdd} {84.5n+tdd0} {vdd} {84.5n+tdd0+tr_d} 0 {85.5n+tdd0} 0 {85.5n+tdd0+tr_d} {vdd} {86.5n+tdd0} {vdd} {86.5n+tdd0+tr_d} 0
+ {87.5n+tdd0} 0 {87.5n+tdd0+tr_d} {vdd} {89.5n+tdd0} {vdd} {89.5n+tdd0+tr_d} 0 {90.5n+tdd0} 0 {90.5n+tdd0+tr_d} {vdd} {94.5n+tdd0} {vdd} {94.5n+tdd0+tr_d} 0 {95.5n+tdd0} 0 {95.5n+tdd0+tr_d} {vdd}
+ )
vd0o dsrc_0o 0 pwl(
+ 0 {vdd} {2n+tdd0} {vdd} {2n+tdd0+tr_d} 0 {5n+tdd0} 0 {5n+tdd0+tr_d} {vdd} {7n+tdd0} {vdd} {7n+tdd0+tr_d} 0 {8n+tdd0} 0 {8n+tdd0+tr_d} {vdd}
+ {9n+tdd0} {vdd} {9n+tdd0+tr_d} 0 {11n+tdd0} 0 {11n+tdd0+tr_d} {vdd} {12n+tdd0} {vdd} {12n+tdd0+tr_d} 0 {13n+tdd0} 0 {13n+tdd0+tr_d} {vdd} {16n+tdd0} {vdd} {16n+tdd0+tr_d} 0
+ {17n+tdd0} 0 {17n+tdd0+tr_d} {vdd} {20n+tdd0} {vdd} {20n+tdd0+tr_d} 0 {22n+tdd0} 0 {22n+tdd0+tr_d} {vdd} {24n+tdd0} {vdd} {24n+tdd0+tr_d} 0 {26n+tdd0} 0 {26n+tdd0+tr_d} {vdd}
+ {27n+tdd0} {vdd} {27n+tdd0+tr_d} 0 {28n+tdd0} 0 {28n+tdd0+tr_d} {vdd} {29n+tdd0} {vdd} {29n+tdd0+tr_d} 0 {30n+tdd0} 0 {30n+tdd0+tr_d} {vdd} {31n+tdd0} {vdd} {31n+tdd0+tr_d} 0
+ {32n+tdd0} 0 {32n+tdd0+tr_d} {vdd} {39n+tdd0} {vdd} {39n+tdd0+tr_d} 0 {45n+tdd0} 0 {45n+tdd0+tr_d} {vdd} {46n+tdd0} {vdd} {46n+tdd0+tr_d} 0 {51n+tdd0} 0 {51n+tdd0+tr_d} {vdd}
+ {53n+tdd0} {vdd} {53n+tdd0+tr_d} 0 {57n+tdd0} 0 {57n+tdd0+tr_d} {vdd} {58n+tdd0} {vdd} {58n+tdd0+tr_d} 0 {59n+tdd0} 0 {59n+tdd0+tr_d} {vdd} {60n+tdd0} {vdd} {60n+tdd0+tr_d} 0
+ {63n+tdd0} 0 {63n+tdd0+tr_d} {vdd} {67n+tdd0} {vdd} {67n+tdd0+tr_d} 0 {69n+tdd0} 0 {69n+tdd0+tr_d} {vdd} {70n+tdd0} {vdd} {70n+tdd0+tr_d} 0 {73n+tdd0} 0 {73n+tdd0+tr_d} {vdd}
+ {74n+tdd0} {vdd} {74n+tdd0+tr_d} 0 {75n+tdd0} 0 {75n+tdd0+tr_d} {vdd} {77n+tdd0} {vdd} {77n+tdd0+tr_d} 0 {79n+tdd0} 0 {79n+tdd0+tr_d} {vdd} {82n+tdd0} {vdd} {82n+tdd0+tr_d} 0
+ {83n+tdd0} 0 {83n+tdd0+tr_d} {vdd} {84n+tdd0} {vdd} {84n+tdd0+tr_d} 0 {85n+tdd0} 0 {85n+tdd0+tr_d} {vdd} {86n+tdd0} {vdd} {86n+tdd0+tr_d} 0 {88n+tdd0} 0 {88n+tdd0+tr_d} {vdd}
+ {93n+tdd0} {vdd} {93n+tdd0+tr_d} 0 {94n+tdd0} 0 {94n+tdd0+tr_d} {vdd} {95n+tdd0} {vdd} {95n+tdd0+tr_d} 0
+ )
vd1e dsrc_1e 0 pwl(
+ 0 {vdd} {7.5n+tdd1} {vdd} {7.5n+tdd1+tr_d} 0 {13.5n+tdd1} 0 {13.5n+tdd1+tr_d} {vdd} {14.5n+tdd1} {vdd} {14.5n+tdd1+tr_d} 0 {19.5n+tdd1} 0 {19.5n+tdd1+tr_d} {vdd}
+ {21.5n+tdd1} {vdd} {21.5n+tdd1+tr_d} 0 {25.5n+tdd1} 0 {25.5n+tdd1+tr_d} {vdd} {26.5n+tdd1} {vdd} {26.5n+tdd1+tr_d} 0 {27.5n+tdd1} 0 {27.5n+tdd1+tr_d} {vdd} {28.5n+tdd1} {vdd} {28.5n+tdd1+tr_d} 0
+ {31.5n+tdd1} 0 {31.5n+tdd1+tr_d} {vdd} {35.5n+tdd1} {vdd} {35.5n+tdd1+tr_d} 0 {37.5n+tdd1} 0 {37.5n+tdd1+tr_d} {vdd} {38.5n+tdd1} {vdd} {38.5n+tdd1+tr_d} 0 {41.5n+tdd1} 0 {41.5n+tdd1+tr_d} {vdd}
+ {42.5n+tdd1} {vdd} {42.5n+tdd1+tr_d} 0 {43.5n+tdd1} 0 {43.5n+tdd1+tr_d} {vdd} {45.5n+tdd1} {vdd} {45.5n+tdd1+tr_d} 0 {47.5n+tdd1} 0 {47.5n+tdd1+tr_d} {vdd} {50.5n+tdd1} {vdd} {50.5n+tdd1+tr_d} 0
+ {51.5n+tdd1} 0 {51.5n+tdd1+tr_d} {vdd} {52.5n+tdd1} {vdd} {52.5n+tdd1+tr_d} 0 {53.5n+tdd1} 0 {53.5n+tdd1+tr_d} {vdd} {54.5n+tdd1} {vdd} {54.5n+tdd1+tr_d} 0 {56.5n+tdd1} 0 {56.5n+tdd1+tr_d} {vdd}
+ {61.5n+tdd1} {vdd} {61.5n+tdd1+tr_d} 0 {62.5n+tdd1} 0 {62.5n+tdd1+tr_d} {vdd} {63.5n+tdd1} {vdd} {63.5n+tdd1+tr_d} 0 {67.5n+tdd1} 0 {67.5n+tdd1+tr_d} {vdd} {70.5n+tdd1} {vdd} {70.5n+tdd1+tr_d} 0
+ {73.5n+tdd1} 0 {73.5n+tdd1+tr_d} {vdd} {74.5n+tdd1} {vdd} {74.5n+tdd1+tr_d} 0 {76.5n+tdd1} 0 {76.5n+tdd1+tr_d} {vdd} {77.5n+tdd1} {vdd} {77.5n+tdd1+tr_d} 0 {79.5n+tdd1} 0 {79.5n+tdd1+tr_d} {vdd}
+ {81.5n+tdd1} {vdd} {81.5n+tdd1+tr_d} 0 {82.5n+tdd1} 0 {82.5n+tdd1+tr_d} {vdd} {84.5n+tdd1} {vdd} {84.5n+tdd1+tr_d} 0 {85.5n+tdd1} 0 {85.5n+tdd1+tr_d} {vdd} {86.5n+tdd1} {vdd} {86.5n+tdd1+tr_d} 0
+ {87.5n+tdd1} 0 {87.5n+tdd1+tr_d} {vdd} {89.5n+tdd1} {vdd} {89.5n+tdd1+tr_d} 0 {90.5n+tdd1} 0 {90.5n+tdd1+tr_d} {vdd} {94.5n+tdd1} {vdd} {94.5n+tdd1+tr_d} 0 {95.5n+tdd1} 0 {95.5n+tdd1+tr_d} {vdd}
+ )
vd1o dsrc_1o 0 pwl(
+ 0 {vdd} {2n+tdd1} {vdd} {2n+tdd1+tr_d} 0 {5n+tdd1} 0 {5n+tdd1+tr_d} {vdd} {7n+tdd1} {vdd} {7n+tdd1+tr_d} 0 {8n+tdd1} 0 {8n+tdd1+tr_d} {vdd}
+ {9n+tdd1} {vdd} {9n+tdd1+tr_d} 0 {11n+tdd1} 0 {11n+tdd1+tr_d} {vdd} {12n+tdd1} {vdd} {12n+tdd1+tr_d} 0 {13n+tdd1} 0 {13n+tdd1+tr_d} {vdd} {16n+tdd1} {vdd} {16n+tdd1+tr_d} 0
+ {17n+tdd1} 0 {17n+tdd1+tr_d} {vdd} {20n+tdd1} {vdd} {20n+tdd1+tr_d} 0 {22n+tdd1} 0 {22n+tdd1+tr_d} {vdd} {24n+tdd1} {vdd} {24n+tdd1+tr_d} 0 {26n+tdd1} 0 {26n+tdd1+tr_d} {vdd}
+ {27n+tdd1} {vdd} {27n+tdd1+tr_d} 0 {28n+tdd1} 0 {28n+tdd1+tr_d} {vdd} {29n+tdd1} {vdd} {29n+tdd1+tr_d} 0 {30n+tdd1} 0 {30n+tdd1+tr_d} {vdd} {31n+tdd1} {vdd} {31n+tdd1+tr_d} 0
+ {32n+tdd1} 0 {32n+tdd1+tr_d} {vdd} {39n+tdd1} {vdd} {39n+tdd1+tr_d} 0 {45n+tdd1} 0 {45n+tdd1+tr_d} {vdd} {46n+tdd1} {vdd} {46n+tdd1+tr_d} 0 {51n+tdd1} 0 {51n+tdd1+tr_d} {vdd}
+ {53n+tdd1} {vdd} {53n+tdd1+tr_d} 0 {57n+tdd1} 0 {57n+tdd1+tr_d} {vdd} {58n+tdd1} {vdd} {58n+tdd1+tr_d} 0 {59n+tdd1} 0 {59n+tdd1+tr_d} {vdd} {60n+tdd1} {vdd} {60n+tdd1+tr_d} 0
+ {63n+tdd1} 0 {63n+tdd1+tr_d} {vdd} {67n+tdd1} {vdd} {67n+tdd1+tr_d} 0 {69n+tdd1} 0 {69n+tdd1+tr_d} {vdd} {70n+tdd1} {vdd} {70n+tdd1+tr_d} 0 {73n+tdd1} 0 {73n+tdd1+tr_d} {vdd}
+ {74n+tdd1} {vdd} {74n+tdd1+tr_d} 0 {75n+tdd1} 0 {75n+tdd1+tr_d} {vdd} {77n+tdd1} {vdd} {77n+tdd1+tr_d} 0 {79n+tdd1} 0 {79n+tdd1+tr_d} {vdd} {82n+tdd1} {vdd} {82n+tdd1+tr_d} 0
+ {83n+tdd1} 0 {83n+tdd1+tr_d} {vdd} {84n+tdd1} {vdd} {84n+tdd1+tr_d} 0 {85n+tdd1} 0 {85n+tdd1+tr_d} {vdd} {86n+tdd1} {vdd} {86n+tdd1+tr_d} 0 {88n+tdd1} 0 {88n+tdd1+tr_d} {vdd}
+ {93n+tdd1} {vdd} {93n+tdd1+tr_d} 0 {94n+tdd1} 0 {94n+tdd1+tr_d} {vdd} {95n+tdd1} {vdd} {95n+tdd1+tr_d} 0
+ )
rd0e dsrc_0e d_0e 100
rd0o dsrc_0o d_0o 100
rd1e dsrc_1e d_1e 100
rd1o dsrc_1o d_1o 100

xdes_0e d_0e ck0 ck250 ck250_b q0_0e q1_0e q2_0e q3_0e vdd_0e 0 deser1to4
xdes_0o d_0o ck0_b ck250_b ck250 q0_0o q1_0o q2_0o q3_0o vdd_0o 0 deser1to4
xdes_1e d_1e ck1 ck250 ck250_b q0_1e q1_1e q2_1e q3_1e vdd_1e 0 deser1to4
xdes_1o d_1o ck1_b ck250_b ck250 q0_1o q1_1o q2_1o q3_1o vdd_1o 0 deser1to4
* zero-volt sources name each instance's bit clock
vckx_0e ck0 ckx_0e 0
vckx_0o ck0_b ckx_0o 0
vckx_1e ck1 ckx_1e 0
vckx_1o ck1_b ckx_1o 0
* the logic's input flops and their wires, as spice/lane_rx.spice has them: the D pin of a
* sky130_fd_sc_hd__dfrtp_1 (1.98 fF in the kit's Liberty at tt_025C_1v80) as an inverter of its input
* stage's devices (nfet_01v8 / pfet_01v8_hvt, 0.76/0.15 um: 1.97 fF) on the logic's supply vdd, and 8 fF of wire
xmld_q0_0e_n q0_0e_ld q0_0e 0 0 sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xmld_q0_0e_p q0_0e_ld q0_0e vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
cw_q0_0e q0_0e 0 8f
xmld_q1_0e_n q1_0e_ld q1_0e 0 0 sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xmld_q1_0e_p q1_0e_ld q1_0e vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
cw_q1_0e q1_0e 0 8f
xmld_q2_0e_n q2_0e_ld q2_0e 0 0 sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xmld_q2_0e_p q2_0e_ld q2_0e vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
cw_q2_0e q2_0e 0 8f
xmld_q3_0e_n q3_0e_ld q3_0e 0 0 sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xmld_q3_0e_p q3_0e_ld q3_0e vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
cw_q3_0e q3_0e 0 8f
xmld_q0_0o_n q0_0o_ld q0_0o 0 0 sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xmld_q0_0o_p q0_0o_ld q0_0o vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
cw_q0_0o q0_0o 0 8f
xmld_q1_0o_n q1_0o_ld q1_0o 0 0 sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xmld_q1_0o_p q1_0o_ld q1_0o vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
cw_q1_0o q1_0o 0 8f
xmld_q2_0o_n q2_0o_ld q2_0o 0 0 sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xmld_q2_0o_p q2_0o_ld q2_0o vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
cw_q2_0o q2_0o 0 8f
xmld_q3_0o_n q3_0o_ld q3_0o 0 0 sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xmld_q3_0o_p q3_0o_ld q3_0o vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
cw_q3_0o q3_0o 0 8f
xmld_q0_1e_n q0_1e_ld q0_1e 0 0 sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xmld_q0_1e_p q0_1e_ld q0_1e vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
cw_q0_1e q0_1e 0 8f
xmld_q1_1e_n q1_1e_ld q1_1e 0 0 sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xmld_q1_1e_p q1_1e_ld q1_1e vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
cw_q1_1e q1_1e 0 8f
xmld_q2_1e_n q2_1e_ld q2_1e 0 0 sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xmld_q2_1e_p q2_1e_ld q2_1e vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
cw_q2_1e q2_1e 0 8f
xmld_q3_1e_n q3_1e_ld q3_1e 0 0 sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xmld_q3_1e_p q3_1e_ld q3_1e vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
cw_q3_1e q3_1e 0 8f
xmld_q0_1o_n q0_1o_ld q0_1o 0 0 sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xmld_q0_1o_p q0_1o_ld q0_1o vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
cw_q0_1o q0_1o 0 8f
xmld_q1_1o_n q1_1o_ld q1_1o 0 0 sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xmld_q1_1o_p q1_1o_ld q1_1o vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
cw_q1_1o q1_1o 0 8f
xmld_q2_1o_n q2_1o_ld q2_1o 0 0 sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xmld_q2_1o_p q2_1o_ld q2_1o vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
cw_q2_1o q2_1o 0 8f
xmld_q3_1o_n q3_1o_ld q3_1o 0 0 sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xmld_q3_1o_p q3_1o_ld q3_1o vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.76 l=0.15 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
cw_q3_1o q3_1o 0 8f

.control
set num_threads=1
$ bit streams and values carried between runs live in the const plot
setplot const
compose bits_e values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1
compose bits_o values 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0
let bits_0e = bits_e
let bits_1e = bits_e
let bits_0o = bits_o
let bits_1o = bits_o
let tld_0e = 0
let tld_0o = 0
let tld_1e = 0
let tld_1o = 0
let align_0e = 0
let align_0o = 0
let align_1e = 0
let align_1o = 0
let toff_0e = 0
let toff_0o = 0.5n
let toff_1e = 0
let toff_1o = 0.5n
let vh = 0
let tsp = 0
let tclk_0e = 0
let tclk_0o = 0
let tclk_1e = 0
let tclk_1o = 0
$ the data's delay after the clock at the slicer pin: tdd_nom in runs 1 to 3 (the .param tdd_clk
$ above holds the same value), tdd_slow in run 4 (see the header)
set tdd_nom = 285p
set tdd_slow = 400p

$ ---------------------------------------------------------------- run 0: the spine's delay
$ from the clock source to the spine's far end at this corner, so that the data mimics cross vdd/2
$ tdd_clk after each bit's clock at its pin (tsp_est is set to it for every later run)
tran 4p 6n
let x = v(vdd)[0]/2
set vh0 = "$&x"
meas tran t_src0 when v(ck_src)=$vh0 rise=3
meas tran t_sp0 when v(sp)=$vh0 rise=1 td=$&t_src0
$ from the source's ramp start (its 50 % point less half its 40 ps ramp), as tdd counts
let tb0 = t_sp0 - t_src0 + 20p
let const.tsp = tb0
let const.tclk_0e = tb0 + 110p
let const.tclk_0o = tb0 + 110p
let const.tclk_1e = tb0 + 360p
let const.tclk_1o = tb0 + 360p
let x = tb0*1e12
echo "spine_delay_from_source_ps = $&x"
alterparam tsp_est=$&tb0
alterparam tdd_clk=$tdd_nom
reset

$ ---------------------------------------------------------------- run 1: nominal
tran 4p 90n
set tp = $curplot
let const.vh = v(vdd)[0]/2
let x = const.vh
set vhs = "$&x"
$ the bits' clocks after the spine's far end (the stand-ins' delays, dly0 and dly1)
meas tran t_sp1 when v(sp)=$vhs rise=1 td=30n
meas tran t_ck01 when v(ck0)=$vhs rise=1 td=$&t_sp1
meas tran t_ck11 when v(ck1)=$vhs rise=1 td=$&t_sp1
let x = (t_ck01 - t_sp1)*1e12
echo "bit0_clock_after_spine_ps = $&x"
let x = (t_ck11 - t_sp1)*1e12
echo "bit1_clock_after_spine_ps = $&x"
$ tdiv: ck250's edges at the far end after the spine's at the driver (spc)
meas tran t_250r when v(ck250)=$vhs rise=1 td=30n
meas tran t_250f when v(ck250)=$vhs fall=1 td=$&t_250r
meas tran t_250r2 when v(ck250)=$vhs rise=1 td=$&t_250f
meas tran t_250bf when v(ck250_b)=$vhs fall=1 td=30n
meas tran t_250br when v(ck250_b)=$vhs rise=1 td=$&t_250bf
let t0 = t_250r - 0.9n
meas tran t_ckr when v(spc)=$vhs rise=1 td=$&t0
let t0 = t_250f - 0.9n
meas tran t_ckf when v(spc)=$vhs fall=1 td=$&t0
let x = (t_250r - t_ckr)*1e12
echo "tdiv_rise_ps = $&x"
let x = (t_250f - t_ckf)*1e12
echo "tdiv_fall_ps = $&x"
let x = (t_250f - t_250r)/(t_250r2 - t_250r)*100
echo "ck250_duty_pct = $&x"
let x = abs(t_250bf - t_250r)*1e12
echo "ck250_pair_skew_rise_ps = $&x"
let x = abs(t_250br - t_250f)*1e12
echo "ck250_pair_skew_fall_ps = $&x"
$ energies per ns over 48 ns (12 words) of PRBS data
meas tran i_sp avg i(vdd_sp) from=40n to=88n
meas tran i_div avg i(vdd_div) from=40n to=88n
let x = -i_sp*const.vh*2*1e3
echo "e_clkspine_pj_per_ns = $&x"
let x = -i_div*const.vh*2*1e3
echo "e_div4_pj_per_ns = $&x"
foreach inst 0e 0o 1e 1o
  meas tran i_d avg i(vdd_$inst) from=40n to=88n
  let x = -i_d*const.vh*2*1e3
  echo "e_deser_$inst{}_pj_per_ns = $&x"
  $ data at the pin: delay after the instance's clock rising edge
  meas tran t_d when v(d_$inst)=$vhs cross=1 td=30n
  let t0 = t_d - 0.9n
  meas tran t_c when v(ckx_$inst)=$vhs rise=1 td=$&t0
  let x = (t_d - t_c)*1e12
  echo "d_after_clock_$inst{}_ps = $&x"
  $ local clock delay: the instance's clock falling at its pin to ckn rising
  meas tran t_kf when v(ckx_$inst)=$vhs fall=1 td=30n
  meas tran t_kn when v(xdes_$inst{}.ckn)=$vhs rise=1 td=$&t_kf
  let x = (t_kn - t_kf)*1e12
  echo "local_clock_delay_$inst{}_ps = $&x"
  $ data-capture window at the first flop: its data (d_b) against its capture edge (ckn rising)
  meas tran t_db when v(xdes_$inst{}.d_b)=$vhs cross=1 td=30n
  let t0 = t_db - 1n
  meas tran t_sp when v(xdes_$inst{}.ckn)=$vhs rise=1 td=$&t0
  meas tran t_sn when v(xdes_$inst{}.ckn)=$vhs rise=1 td=$&t_db
  let x = (t_sn - t_db)*1e12
  echo "d_setup_window_$inst{}_ps = $&x"
  let x = (t_db - t_sp)*1e12
  echo "d_hold_window_$inst{}_ps = $&x"
  $ clock to q of the first flop (ckn rising to s0_sb)
  meas tran t_s0 when v(xdes_$inst{}.s0_sb)=$vhs cross=1 td=$&t_sn
  let x = (t_s0 - t_sn)*1e12
  echo "flop_tcq_$inst{}_ps = $&x"
  $ floating master: s1's master node from 50 ps after ckn rising to 40 ps before ckd rising, the
  $ largest change of 12 periods
  let dmax = 0
  let k = 0
  while k < 12
    let t0 = 40n + k*1n
    meas tran t_fc when v(xdes_$inst{}.ckn)=$vhs rise=1 td=$&t0
    meas tran t_fo when v(xdes_$inst{}.ckd)=$vhs rise=1 td=$&t_fc
    let t1 = t_fc + 50p
    let t2 = t_fo - 40p
    meas tran v_fa find v(xdes_$inst{}.s1_m) at=$&t1
    meas tran v_fb find v(xdes_$inst{}.s1_m) at=$&t2
    let dv = abs(v_fb - v_fa)
    if dv > dmax
      let dmax = dv
    end
    let k = k + 1
  end
  let x = dmax*1e3
  echo "master_float_change_$inst{}_mv = $&x"
  $ word-clock window at r1: c250 rising against r1's sampling edge (ckwn rising), the smallest of
  $ three word-clock periods
  let wsu = 1
  let who = 1
  let k = 0
  while k < 3
    let t0 = 30n + k*4n
    meas tran t_w when v(xdes_$inst{}.c250)=$vhs rise=1 td=$&t0
    let t1 = t_w - 1n
    meas tran t_wp when v(xdes_$inst{}.ckwn)=$vhs rise=1 td=$&t1
    meas tran t_wn when v(xdes_$inst{}.ckwn)=$vhs rise=1 td=$&t_w
    if t_wn - t_w < wsu
      let wsu = t_wn - t_w
    end
    if t_w - t_wp < who
      let who = t_w - t_wp
    end
    let k = k + 1
  end
  $ r1's sampling edge after the other flops' (ckn rising to ckwn rising)
  meas tran t_cn when v(xdes_$inst{}.ckn)=$vhs rise=1 td=30n
  meas tran t_cw when v(xdes_$inst{}.ckwn)=$vhs rise=1 td=$&t_cn
  let x = (t_cw - t_cn)*1e12
  echo "word_sample_delay_$inst{}_ps = $&x"
  let x = wsu*1e12
  echo "ld_setup_window_$inst{}_ps = $&x"
  let x = who*1e12
  echo "ld_hold_window_$inst{}_ps = $&x"
  $ load enable and the word change after it
  meas tran t_ld when v(xdes_$inst{}.ld)=$vhs rise=1 td=24n
  let const.tld_$inst = t_ld
  meas tran t_q0 when v(q0_$inst)=$vhs cross=1 td=$&t_ld
  meas tran t_q1 when v(q1_$inst)=$vhs cross=1 td=$&t_ld
  meas tran t_q2 when v(q2_$inst)=$vhs cross=1 td=$&t_ld
  meas tran t_q3 when v(q3_$inst)=$vhs cross=1 td=$&t_ld
  let t_w0 = t_q0
  if t_q1 < t_w0
    let t_w0 = t_q1
  end
  if t_q2 < t_w0
    let t_w0 = t_q2
  end
  if t_q3 < t_w0
    let t_w0 = t_q3
  end
  if t_w0 > t_ld + 2n
    let t_w0 = t_w0 - 4n
  end
  let x = (t_w0 - t_ld)*1e12
  echo "word_after_ld_$inst{}_ps = $&x"
  let t0 = t_w0 - 4n
  meas tran t_r when v(ck250)=$vhs rise=1 td=$&t0
  let x = (t_w0 - t_r)*1e12
  echo "word_change_after_ck250_rise_$inst{}_ps = $&x"
  let const.align_$inst = t_w0
end
$ sample the words mid-window (ld rising + 3 ns + k*4 ns) and find the alignment
linearize v(q0_0e) v(q1_0e) v(q2_0e) v(q3_0e) v(q0_0o) v(q1_0o) v(q2_0o) v(q3_0o) v(q0_1e) v(q1_1e) v(q2_1e) v(q3_1e) v(q0_1o) v(q1_1o) v(q2_1o) v(q3_1o)
let dt = time[1] - time[0]
foreach inst 0e 0o 1e 1o
  let qs = vector(64)
  let k = 0
  while k < 16
    let ts = const.tld_$inst + 3n + k*4n
    let idx = floor((ts - time[0])/dt + 0.5)
    let j = 4*k
    let qs[j] = 0
    if v(q0_$inst)[idx] > const.vh
      let qs[j] = 1
    end
    let qs[j+1] = 0
    if v(q1_$inst)[idx] > const.vh
      let qs[j+1] = 1
    end
    let qs[j+2] = 0
    if v(q2_$inst)[idx] > const.vh
      let qs[j+2] = 1
    end
    let qs[j+3] = 0
    if v(q3_$inst)[idx] > const.vh
      let qs[j+3] = 1
    end
    let k = k + 1
  end
  let bb = const.bits_$inst
  let best = 65
  let pbest = -1
  let p = 0
  while p < 32
    let m = 0
    let j = 0
    while j < 64
      let m = m + abs(qs[j] - bb[p+j])
      let j = j + 1
    end
    if m < best
      let best = m
      let pbest = p
    end
    let p = p + 1
  end
  echo "bad_bits_$inst = $&best"
  echo "checked_bits_$inst = 64"
  echo "align_$inst = $&pbest"
  $ latency: from q0's bit arriving at d (bit pbest) to the word at q0..q3; bit k of the even stream
  $ reaches d at 0.5 ns + k ns + the bit clock's delay + tdd_nom, of the odd stream 0.5 ns later
  let tw = const.align_$inst
  let const.align_$inst = pbest
  let t_bit = 0.5n + pbest*1n + const.tclk_$inst + $tdd_nom
  let t_bit = t_bit + const.toff_$inst
  let x = (tw - t_bit)*1e12
  echo "latency_first_bit_$inst{}_ps = $&x"
end

$ ---------------------------------------------------------------- runs 2, 3 and 4: shifted
$ 2: bit clocks 100 ps early (ck250 and data late); 3: bit clocks 100 ps late (both early); 4: as 2
$ with the data at the slicer's slowest clk->q (tdd_clk = tdd_slow)
foreach run 2 3 4
  set shs = 100p
  if $run = 3
    set shs = -100p
  end
  alterparam tsh=$shs
  if $run = 4
    alterparam tdd_clk=$tdd_slow
  end
  reset
  tran 4p 50n
  if $run = 4
    $ the data-capture window at the first flop with the slowest slicer (as in run 1)
    foreach inst 0e 0o 1e 1o
      meas tran t_db when v(xdes_$inst{}.d_b)=$vhs cross=1 td=30n
      meas tran t_sn when v(xdes_$inst{}.ckn)=$vhs rise=1 td=$&t_db
      let x = (t_sn - t_db)*1e12
      echo "d_setup_window_slowq_late100_$inst{}_ps = $&x"
    end
  end
  linearize v(q0_0e) v(q1_0e) v(q2_0e) v(q3_0e) v(q0_0o) v(q1_0o) v(q2_0o) v(q3_0o) v(q0_1e) v(q1_1e) v(q2_1e) v(q3_1e) v(q0_1o) v(q1_1o) v(q2_1o) v(q3_1o)
  let shv = $shs
  let dt = time[1] - time[0]
  foreach inst 0e 0o 1e 1o
    $ the same words as run 1 (the word, in the bit clock's domain, moves with it by -tsh)
    let bb = const.bits_$inst
    let m = 0
    let k = 0
    while k < 5
      let ts = const.tld_$inst + 3n + k*4n - shv
      let idx = floor((ts - time[0])/dt + 0.5)
      let j = const.align_$inst + 4*k
      let b = 0
      if v(q0_$inst)[idx] > const.vh
        let b = 1
      end
      let m = m + abs(b - bb[j])
      let b = 0
      if v(q1_$inst)[idx] > const.vh
        let b = 1
      end
      let m = m + abs(b - bb[j+1])
      let b = 0
      if v(q2_$inst)[idx] > const.vh
        let b = 1
      end
      let m = m + abs(b - bb[j+2])
      let b = 0
      if v(q3_$inst)[idx] > const.vh
        let b = 1
      end
      let m = m + abs(b - bb[j+3])
      let k = k + 1
    end
    if $run = 2
      echo "bad_bits_late100_$inst = $&m"
      echo "checked_bits_late100_$inst = 20"
    end
    if $run = 3
      echo "bad_bits_early100_$inst = $&m"
      echo "checked_bits_early100_$inst = 20"
    end
    if $run = 4
      echo "bad_bits_slowq_late100_$inst = $&m"
      echo "checked_bits_slowq_late100_$inst = 20"
    end
  end
end
.endc
.end
