deser1to4 bench: two bits' deserialisers on the spine's div4, words, latency and word-clock handover margins. Run: python -m gapcap.runbench benches/deser1to4_tb.sp --corner typical
* What is measured
*   The clock path of the forwarded-clock architecture from the spine on: a 1 GHz CMOS clock (pulse, 40 ps
*   ramps, behind 100 ohm; the stand-in for clkrx's out/out_b) drives clkspine, whose spine carries its
*   own load estimate; div4 takes the spine at the driver (spc/spc_b) and drives ck250/ck250_b with its
*   own estimate of the word clock's wire and the other deserialisers' pins; the four deserialisers here
*   sit at the far end of that wire (ck250/ck250_b), as the lane's own bit does.
*   Two bits, bit 0 and bit 1, each with an even (xdes_<n>e: bit clock ck<n>) and an odd (xdes_<n>o: bit
*   clock ck<n>_b) deserialiser. All four take ck250 on ck250 and ck250_b on ck250_b, as
*   spice/lane_rx.spice connects them: every instance takes the word clock's rising edge.
*   The bit clocks: each bit's ck<n>/ck<n>_b is the spine's far end (sp/sp_b) delayed by clkbuf's
*   in -> ck delay at the bench's corner, bit 0 at fine code 0 and bit 1 at fine code 20, the ends of
*   the fine range. The delays come from a per-corner table in this deck (run 0 picks the row from the
*   supply and the deck's temperature, and stops on any other point), copied from clkbuf's header
*   (benches/clkbuf_dly_tb.sp, design-time runs: the mean of ck and ck_b, rising and falling):
*   | corner | code 0 (bit 0) | code 20 (bit 1) |
*   | typical | 233.3 ps | 348.4 ps |
*   | slow | 294.0 ps | 421.6 ps |
*   | fast | 184.1 ps | 285.4 ps |
*   | slow_cold | 293.2 ps | 399.4 ps |
*   The bit clocks are ideal pulses, not clkbuf itself (two clkbufs with their code lines would add 328
*   devices to a deck whose run already takes minutes): each is timed from the clock source by the
*   spine's delay, which run 0 measures at the corner (tsp_est), so that its 50 % crossing comes the
*   table's delay after the spine's far end (bit<n>_clock_after_spine_ps checks it); its ramps are
*   75 ps (45 ps from 20 to 80 %, within clkbuf's 36..64 ps at code 0 over the corners).
*   The data inputs mimic the slicers' SR-latch outputs: PWL sources (40 ps ramps, behind 100 ohm) that
*   cross vdd/2 tdd_clk (285 ps: the drawn slicer's clk->q at typical, +-10 mV, slower edge,
*   spice/slicer.spice) after the instance's own clock rising edge at its pin; the even instances take
*   the even PRBS7 part, the odd ones the odd part (bits listed below), both bits the same streams.
*   Bit k of the even stream follows ck<n> rising k, bit k of the odd stream ck<n>_b rising k, so the
*   sent stream of a bit is e0, o0, e1, o1, ... The words load the logic's input flops as
*   spice/lane_rx.spice does (a dfrtp_1 D pin as a gate of kit devices, 8 fF of wire).
* Runs
*   0. the spine's delay (6 ns), and the corner's row of the table.
*   1. nominal (62 ns): 8 words per instance (32 bits each) at each instance's own word time (ld
*      rising + 3 ns + k 4 ns): the alignment (index in the source stream of the bit on q0 in the first
*      word checked) by the fewest wrong bits, and the wrong bits there (bad_bits_<inst>; the name
*      avoids the word "error", which the design-time runner reads as a simulator failure); then six
*      words per instance sampled at the same instants for all four, ck250's rising crossings at the
*      far end from 30 ns (the logic's edge): the lag there (lag_at_ck250_<inst>, the stream index of
*      the bit on q0 in the first of them) and the wrong bits at it (bad_bits_at_ck250_<inst>). A bit
*      whose even and odd words have the same lag and no wrong bits interleaves into the sent stream
*      (interleave_ok_bit<n> = 1, lag_odd_less_even_abs_bit<n> = 0). Also the latency, the words'
*      stable time around ck250's rising edge, tdiv, energies and the timing windows at the flops.
*   The earlier runs that moved both bit clocks 100 ps either way against the word clock and the data
*   (and the slowest slicer's run) are dropped: the two bits at fine codes 0 and 20 with clkbuf's
*   delays at each corner replace them, and the data windows at s0 are printed in run 1.
*   The windows (distances between the 50 % crossings of the sampled signal and of the sampling clock):
*   ld_setup_window_* / ld_hold_window_*: c250's rising crossing against r0's sampling edges (g0
*   rising): setup to the next edge, hold from the one before (they sum to the 1 ns bit period);
*   r0_to_r1_setup_* / r0_to_r1_hold_*: r0's output (r0_sb rising) against r1's sampling edges (ckwn
*   rising); d_setup_window_* / d_hold_window_*: the data at s0 (d_b) against ckn rising;
*   word_sample_delay_* / r0_sample_delay_*: ckwn's / g0's rising edge after ckn's.
*   For the same lag in a bit's two words, c250's edge must fall after the odd instance's sampling edge
*   and before the even one's (deser1to4's header, Word clock): the smallest of the eight windows is
*   the handover's margin, the odd instances' hold and the even instances' setup the ones that bound it.
*   master_float_change_*_mv: the largest change of s1's dynamic master node while it floats (50 ps
*   after ckn rising to 40 ps before ckd rising) over 12 bit periods.
*   tdiv_rise_ps / tdiv_fall_ps: the spine's rising (falling) crossing at the driver (spc) to ck250's
*   rising (falling) crossing at the far end; ck250_pair_skew_*: ck250_b's crossing against ck250's.
* Good: bad_bits_* = 0 and bad_bits_at_ck250_* = 0, interleave_ok_bit0 = interleave_ok_bit1 = 1, every
*   window well above 80 ps, master_float_change_* a few % of the supply.
* Last runs: spice/deser1to4.spice's header, Timing margins (figures per corner, with their runs).

* Even bits: 111111100000010000011000010100011110010001011001110101001111101000011100010010011011010110111101
* Odd bits:  100011010010111011100110010101011111110000001000001100001010001111001000101100111010100111110100

.include spice/clkspine.spice
.include spice/div4.spice
.include spice/deser1to4.spice

.param tsh=0 tr_d=40p tdd_clk=285p tsp_est=200p
* the bits' clock delays after the spine's far end (clkbuf at codes 0 and 20; run 0 sets them from the
*   corner's row of the table in the header; typical's here)
.param dly0=233.3p dly1=348.4p
* the deck's temperature, read in run 0 to pick the corner's row of the clkbuf table
btmon tmon 0 v=temper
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

* the bits' clocks: the spine's far end delayed by dly<n> - tsh (tsh = 0: no shift), as pulses timed from the source by the
*   spine's measured delay (run 0 sets tsp_est; bit<n>_clock_after_spine_ps checks it), with ramps of
*   tr_ck (75 ps, 45 ps from 20 to 80 %: near clkbuf's ck edge, see the header)
.param tr_ck=75p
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
xdes_0o d_0o ck0_b ck250 ck250_b q0_0o q1_0o q2_0o q3_0o vdd_0o 0 deser1to4
xdes_1e d_1e ck1 ck250 ck250_b q0_1e q1_1e q2_1e q3_1e vdd_1e 0 deser1to4
xdes_1o d_1o ck1_b ck250 ck250_b q0_1o q1_1o q2_1o q3_1o vdd_1o 0 deser1to4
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
let lag_0e = 0
let lag_0o = 0
let lag_1e = 0
let lag_1o = 0
let bad_0e = 0
let bad_0o = 0
let bad_1e = 0
let bad_1o = 0
let tr250 = vector(6)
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
$ the data's delay after the clock at the slicer pin: tdd_nom (the .param tdd_clk above holds the
$ same value)
set tdd_nom = 285p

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
$ the corner from the supply and the temperature, and clkbuf's in -> ck delay there at codes 0 and 20
$ (clkbuf's header, benches/clkbuf_dly_tb.sp, design-time runs); any other point stops the bench
let vsup = v(vdd)[0]
let tdeg = v(tmon)[0]
let d0 = 0
let d1 = 0
if abs(vsup - 1.8) < 1m
  if abs(tdeg - 27) < 0.5
    let d0 = 233.3p
    let d1 = 348.4p
    echo "corner_row = typical"
  end
end
if abs(vsup - 1.71) < 1m
  if abs(tdeg - 105) < 0.5
    let d0 = 294.0p
    let d1 = 421.6p
    echo "corner_row = slow"
  end
  if abs(tdeg + 40) < 0.5
    let d0 = 293.2p
    let d1 = 399.4p
    echo "corner_row = slow_cold"
  end
end
if abs(vsup - 1.89) < 1m
  if abs(tdeg + 40) < 0.5
    let d0 = 184.1p
    let d1 = 285.4p
    echo "corner_row = fast"
  end
end
if d0 = 0
  echo "error: no row of the clkbuf table for this supply and temperature"
  quit 1
end
alterparam dly0=$&d0
alterparam dly1=$&d1
let const.tclk_0e = tb0 + d0
let const.tclk_0o = tb0 + d0
let const.tclk_1e = tb0 + d1
let const.tclk_1o = tb0 + d1
let x = tb0*1e12
echo "spine_delay_from_source_ps = $&x"
alterparam tsp_est=$&tb0
alterparam tdd_clk=$tdd_nom
reset

$ ---------------------------------------------------------------- run 1: nominal
tran 4p 62n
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
$ energies per ns over 24 ns (6 words) of PRBS data
meas tran i_sp avg i(vdd_sp) from=30n to=54n
meas tran i_div avg i(vdd_div) from=30n to=54n
let x = -i_sp*const.vh*2*1e3
echo "e_clkspine_pj_per_ns = $&x"
let x = -i_div*const.vh*2*1e3
echo "e_div4_pj_per_ns = $&x"
foreach inst 0e 0o 1e 1o
  meas tran i_d avg i(vdd_$inst) from=30n to=54n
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
  let rsu = 1
  let rho = 1
  let k = 0
  while k < 3
    let t0 = 30n + k*4n
    meas tran t_w when v(xdes_$inst{}.c250)=$vhs rise=1 td=$&t0
    let t1 = t_w - 1n
    meas tran t_wp when v(xdes_$inst{}.g0)=$vhs rise=1 td=$&t1
    meas tran t_wn when v(xdes_$inst{}.g0)=$vhs rise=1 td=$&t_w
    if t_wn - t_w < wsu
      let wsu = t_wn - t_w
    end
    if t_w - t_wp < who
      let who = t_w - t_wp
    end
    $ r0 to r1: r0_sb's rising crossing against r1's sampling edges (ckwn rising)
    meas tran t_r0 when v(xdes_$inst{}.r0_sb)=$vhs rise=1 td=$&t_w
    let t1 = t_r0 - 1n
    meas tran t_rp when v(xdes_$inst{}.ckwn)=$vhs rise=1 td=$&t1
    meas tran t_rn when v(xdes_$inst{}.ckwn)=$vhs rise=1 td=$&t_r0
    if t_rn - t_r0 < rsu
      let rsu = t_rn - t_r0
    end
    if t_r0 - t_rp < rho
      let rho = t_r0 - t_rp
    end
    let k = k + 1
  end
  $ r1's sampling edge after the other flops' (ckn rising to ckwn rising)
  meas tran t_cn when v(xdes_$inst{}.ckn)=$vhs rise=1 td=30n
  meas tran t_cw when v(xdes_$inst{}.ckwn)=$vhs rise=1 td=$&t_cn
  let x = (t_cw - t_cn)*1e12
  echo "word_sample_delay_$inst{}_ps = $&x"
  meas tran t_g0 when v(xdes_$inst{}.g0)=$vhs rise=1 td=$&t_cn
  let x = (t_g0 - t_cn)*1e12
  echo "r0_sample_delay_$inst{}_ps = $&x"
  let x = rsu*1e12
  echo "r0_to_r1_setup_$inst{}_ps = $&x"
  let x = rho*1e12
  echo "r0_to_r1_hold_$inst{}_ps = $&x"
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
$ ck250's rising crossings at the far end from 30 ns (the logic's edge), on the transient's own plot
let tr250 = vector(6)
let k = 0
let t0 = 30n
while k < 6
  meas tran t_rr when v(ck250)=$vhs rise=1 td=$&t0
  let tr250[k] = t_rr
  let t0 = t_rr + 1n
  let k = k + 1
end
let const.tr250 = tr250
$ the words' stable time around ck250's rising edge: the earliest change after it and the latest
$ change before the next (all four instances, the three periods from 30 ns)
let wa = 4n
let wb = 0
foreach inst 0e 0o 1e 1o
  foreach q q0 q1 q2 q3
    let k = 0
    while k < 3
      let tq = tr250[k]
      meas tran t_qc when v($q{}_$inst)=$vhs cross=1 td=$&tq
      let x = t_qc - tq
      if x < 4n
        if x < wa
          let wa = x
        end
        if x > wb
          let wb = x
        end
      end
      let k = k + 1
    end
  end
end
let x = wa*1e12
echo "word_first_change_after_ck250_rise_ps = $&x"
let x = (4n - wb)*1e12
echo "word_last_change_before_ck250_rise_ps = $&x"
$ sample the words mid-window (ld rising + 3 ns + k*4 ns) and find the alignment
linearize v(q0_0e) v(q1_0e) v(q2_0e) v(q3_0e) v(q0_0o) v(q1_0o) v(q2_0o) v(q3_0o) v(q0_1e) v(q1_1e) v(q2_1e) v(q3_1e) v(q0_1o) v(q1_1o) v(q2_1o) v(q3_1o)
let dt = time[1] - time[0]
foreach inst 0e 0o 1e 1o
  let qs = vector(32)
  let k = 0
  while k < 8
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
  let best = 33
  let pbest = -1
  let p = 0
  while p < 48
    let m = 0
    let j = 0
    while j < 32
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
  echo "checked_bits_$inst = 32"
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

$ the words as the logic takes them: every instance's word sampled at the same instants, ck250's rising
$ crossings at the far end (the logic's edge), six words from 30 ns; the alignment there is the lag
$ of each instance in its own stream (bit k of either stream follows its bit clock's rising edge k);
$ a bit's even and odd words at the same lag interleave into the sent stream (e_k, o_k, e_k+1, ...)
let trl = const.tr250
foreach inst 0e 0o 1e 1o
  let qs = vector(24)
  let k = 0
  while k < 6
    let idx = floor((trl[k] - time[0])/dt + 0.5)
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
  let best = 25
  let pbest = -1
  let p = 0
  while p < 60
    let m = 0
    let j = 0
    while j < 24
      let m = m + abs(qs[j] - bb[p+j])
      let j = j + 1
    end
    if m < best
      let best = m
      let pbest = p
    end
    let p = p + 1
  end
  echo "bad_bits_at_ck250_$inst = $&best"
  echo "checked_bits_at_ck250_$inst = 24"
  echo "lag_at_ck250_$inst = $&pbest"
  let const.lag_$inst = pbest
  let const.bad_$inst = best
end
$ a bit interleaves into the sent stream when both its words are right at one lag
let ok = 0
if const.lag_0e = const.lag_0o
  if const.bad_0e + const.bad_0o = 0
    let ok = 1
  end
end
let x = abs(const.lag_0e - const.lag_0o)
echo "lag_odd_less_even_abs_bit0 = $&x"
echo "interleave_ok_bit0 = $&ok"
let ok = 0
if const.lag_1e = const.lag_1o
  if const.bad_1e + const.bad_1o = 0
    let ok = 1
  end
end
let x = abs(const.lag_1e - const.lag_1o)
echo "lag_odd_less_even_abs_bit1 = $&x"
echo "interleave_ok_bit1 = $&ok"
.endc
.end
