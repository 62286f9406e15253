* deser1to4 -- 1:4 deserialiser after one slicer: its 1 Gb/s half-rate stream to a 4-bit word at 250 MHz
*
* NOTE on ports: this block adds the port ck (after d) to the port list of gapcap blocks and
*   ports (Receiver table). A 1:4 deserialiser of a 1 Gb/s stream cannot be clocked by 250 MHz
*   phases alone: it takes its own slicer's 1 GHz clock for the bit-rate capture (even
*   instance: ck, odd instance: ck_b) and ck250/ck250_b for the word.
* Topology:
*   Local bit clock: ck -> ck_i -> ckd (ck delayed) -> ckn (not ck). All flops are master-slave
*     transmission-gate flops capturing on ckn rising, i.e. after the falling edge of the
*     slicer's clock, 500 ps plus the local clock delay (218 ps at slow) after its rising edge:
*     inside the 1 ns for which the slicer's output holds a bit. The drawn slicer's q changes
*     186 to 358 ps after the clock's rising edge (its extraction, fast at 200 mV to slow at
*     +-10 mV, common mode 1.1 V; 505 ps at slow at a 0.9 V common mode, which the lane's line
*     does not reach; spice/slicer.spice), so the capture comes before the middle of that time
*     (at slow, s0's window for data 285 ps after the clock is setup 403 / hold 596 ps, Timing
*     margins below; for data 500 ps after it setup 187 ps, the bench's former slowest-slicer run). Each flop's master latch is
*     dynamic (no feedback): its
*     node floats only while ck is low, 0.5 ns of every bit period, and is written again in every
*     period, since the forwarded clock runs whenever the link does. Each slave latch is static
*     (clocked feedback). With the clock stopped high every flop holds; with the clock running,
*     the word register holds each word for its 4 ns by rewriting it through the load mux.
*   Why dynamic masters: the static first cut carried 204 devices and put 80 clocked gates on
*     the 1 GHz local clock; dropping the ten masters' feedback (an inverter and a clocked
*     transmission gate each) leaves 164 devices and 60 clocked gates (168 devices with r1's
*     own clock, below), and cuts the block's energy by 14 % at typical (0.35 to 0.30 pJ/ns) with the
*     same alignment and word-clock windows within 17 ps at every corner. The cost: a master node
*     that floats for 0.5 ns (the bench's largest change of one while floating, leakage and the
*     coupling of its input's change together: 51 / 60 / 40 mV at typical / slow / fast in the
*     runs below, 2 to 4 % of the supply), and a clock stopped low would lose the bits in flight, which the link
*     does not need.
*   Data: d -> inverter -> four-bit shift register s0..s3 (s0 the newest bit, s3 the oldest;
*     the register holds the bits' complements).
*   Word clock: ck250_b -> inverter (c250, ck250's polarity) -> flop r0 -> flop r1 -> flop r2, on the
*     bit clock (a synchronous word load, no flop clocked by ck250). ld = r1 and not r2 is high for
*     exactly one bit cycle after each ck250 rising edge that r0 has seen. r1 runs on ckwd/ckwn, ckn
*     through two minimum inverters (ckwn rises 93 ps after ckn at typical, 128..133 ps at slow), so
*     that its input changes while r2's master is closed and ld, the load and the word timing stay on
*     the bit clock. r0, the flop that decides where the word-clock edge falls, runs on its own clock
*     g0/g0b: ckn through a minimum inverter, an inverter with a 1.3 um long nfet and a minimum one
*     (g0, ckd's polarity), g0b after it. g0 rises 0.73 ns after ckn at typical (0.84 at slow): half a
*     bit period, which does not change with the corner, plus about 0.23 ns of CMOS. r0's output then
*     reaches r1 0.15 ns (slow) to 0.33 ns (fast) before r1's edge (Timing margins).
*   Where the handover must fall: every instance samples c250 once a bit period at r0's edge, the even
*     instance of a bit 500 ps before the odd one in each bit period (the odd one's bit clock is ck_b).
*     The logic takes the two words of a bit on one ck250 rising edge, and they hold one stretch of the
*     sent stream (e_k, o_k, e_k+1, ...) only when c250's edge falls after the odd instance's r0 edge
*     and before the even one's, 500 ps later: an edge in the other half of the period gives the odd
*     word the odd bits one word-bit later (failure note "deser1to4: the exchanged word clock made the
*     odd word hold the odd bits one word-bit late"). A bit's fine code moves both its instances'
*     edges together; over the port's codes 0..20 they spread over clkbuf's range (101..128 ps over
*     the corners), which leaves 500 ps less that range for the edge. With r1 as the first flop, 93 ps
*     after ckn, c250 fell 10.9 ps before the odd instance's edge of bit 0 at typical, on the wrong
*     side; r0's later clock moves the handover by the half period plus 0.14 ns to between the odd
*     instances' edges at code 20 and the even ones' at code 0 (Timing margins).
*   Output register o0..o3 on the bit clock with a transmission-gate load mux: at the capture
*     edge where ld is high, o_k takes s_(3-k), otherwise holds. q0 = s3, the earliest of the
*     four bits. q_k = inverter(o_k_sb). ck250 drives one dummy inverter, equal to ck250_b's, so
*     that div4's two outputs carry equal loads.
*   Connection on the forwarded-clock path (div4 on the spine, each bit's ck/ck_b from its own clkbuf):
*     both instances of a bit take ck250 on ck250 and ck250_b on ck250_b (spice/lane_rx.spice), so
*     every instance takes the word clock's rising edge.
* Ports: d: CMOS from the slicer's SR latch (q); ck: CMOS 1 GHz, the slicer's own clock;
*   ck250, ck250_b: CMOS 250 MHz from div4, in order on both instances; q0..q3: CMOS word
*   to the logic, q0 the earliest bit; vdd, vss.
* Word timing (benches/deser1to4_tb.sp, the runs of Timing margins): the word changes once every 4 ns;
*   at typical 1.61 / 1.72 ns (even, bit 0 at code 0 / bit 1 at code 20) and 2.09 / 2.20 ns (odd)
*   after ck250's rising edge at the far bit, so every word is stable from 1.78 ns before to 1.59 ns
*   after each ck250 rising edge (1.74 / 1.61 ns at slow, 1.82 / 1.56 ns at fast, 1.77 / 1.61 ns at slow_cold): the logic captures
*   both on ck250 rising (its clock insertion delay must stay under the hold side). Word alignment
*   (which stream bit lands on q0) is set by div4's reset and found by the lane; at ck250 rising all
*   four copies held lag 25 at every corner run, so each bit's even and odd words interleave
*   into the sent stream. Latency from q0's bit at d to the word at q0..q3 is 4.55 ns (even) and
*   4.53 ns (odd) at typical with the data 285 ps after the clock.
* Sizing (typical unless stated):
*   Flops, gates and input inverters at minimum devices (transmission gates 0.42/0.42 um, forward
*     inverters 0.42/0.84, slave feedback 0.42/0.42, NOR2 0.42 / 1.26 um series pfets): every
*     flop-to-flop path has a whole bit period, 1 ns, for ck-to-q 60..70 ps (measured on s0) plus a
*     mux; the input inverter keeps the slicer's latch off the transmission gate.
*   Local clock: ckd and ckn each drive 30 transmission-gate gates of 10 flops (about 19 fF) plus
*     8 fF of wire (estimate); 1.5/3 um inverters give about 175 ps from the pin's falling edge to
*     ckn rising (218 ps at slow). The delay only moves the capture later inside the data's
*     stable window (data setup/hold windows at s0: 518 / 482 ps for data 138 ps after the clock
*     at typical, the 15 fF runs) and is allowed for by div4's tdiv; larger buffers
*     would cost energy at 1 GHz. First inverter 0.6/1.2 um: 2.2 fF on the ck pin (AC at 1 GHz).
*   Word-clock sampling clock: two 0.42/0.84 um inverters (ckwd, ckwn), each driving r1's three
*     transmission gates and 1 fF of wire (estimate): 93 ps at typical. They add 4 devices (168
*     a copy before r0) and about 0.02 pJ/ns.
*   r0's clock: 0.42/0.84 um inverters, the second with a 1.3 um long nfet (l_r0d_um), each of g0 and
*     g0b driving r0's three transmission gates and 1 fF of wire (estimate). The length sets r0's
*     edge: g0 rises 0.73 ns after ckn at typical (a design-time chain deck gave 187 ps at 1.1 um
*     and 0.42/0.84 um devices and about 20 ps more per 0.2 um at typical; 1.3 um was chosen to
*     put the edge 0.78 ns after ckn, the middle of the handover window from the former netlist's
*     typical run; with both devices long it came at 0.79 ns, with the short pfet below at 0.73). Only g0a's falling edge sets r0's edge, so the pfet is short (0.15 um): with a
*     1.3 um pfet too, g0a rose so slowly that g0 stayed high for about 0.8 ns of each 1 ns at
*     slow_cold, r0's master was open for only 196 ps, c250 came 16 ps after it opened, r0_m reached
*     1.19 V of 1.71 V when it closed, and bit 0's even copy loaded some words one bit period late
*     (benches/deser1to4_tb.sp at slow_cold with that netlist, its g0 and r0_m written out;
*     design-time run). r0 (12 devices) and its clock (8) make 188 devices a copy. The clock runs at
*     1 GHz: with both devices long the deserialiser's energy rose from 0.32 / 0.30 (even / odd) to
*     0.40 / 0.38 pJ/ns at typical (benches/deser1to4_tb.sp, the former netlist and that one).
*   Output drivers 0.84/1.68 um into the logic's input flop (a dfrtp_1 D pin, 1.98 fF in the
*     kit's Liberty) and 8 fF of wire, as spice/lane_rx.spice loads them.
* Timing margins (benches/deser1to4_tb.sp: clkspine from a CMOS clock source, div4 on the spine with its
*   word-clock wire, four deserialisers at its far end wired in order as in the lane, two bits whose
*   clocks are the spine's far end delayed by clkbuf's in -> ck delay at fine code 0 (bit 0) and code
*   20 (bit 1) at the corner, from clkbuf's header, as ideal pulses; the data 285 ps after each bit
*   clock; run 1 of the bench, 62 ns; schematic; one run a corner, design-time runs of this netlist):
*   word-clock windows at r0 (c250's rising crossing against r0's sampling edges, g0 rising, both at
*   vdd/2; setup to the next edge, hold from the one before; the two sum to the 1 ns bit period). The
*   handover's margin is the even instances' setup and the odd instances' hold (Word clock above):
*   | | typical | slow | fast | slow_cold |
*   | even, bit 0 (code 0): setup / hold | 145.0 / 857.9 ps | 182.2 / 821.9 ps | 121.9 / 880.0 ps | 142.8 / 859.8 ps |
*   | odd, bit 0 (code 0): setup / hold | 666.0 / 337.7 ps | 706.1 / 298.7 ps | 639.9 / 363.0 ps | 665.8 / 338.1 ps |
*   | even, bit 1 (code 20): setup / hold | 260.6 / 742.8 ps | 310.0 / 694.2 ps | 223.9 / 778.7 ps | 249.1 / 753.5 ps |
*   | odd, bit 1 (code 20): setup / hold | 781.1 / 222.6 ps | 833.5 / 171.3 ps | 741.2 / 261.7 ps | 772.0 / 231.9 ps |
*   | smallest window | 145.0 ps (setup, even bit 0) | 171.3 ps (hold, odd bit 1) | 121.9 ps (setup, even bit 0) | 142.8 ps (setup, even bit 0) |
*   | r0 to r1, smallest setup / hold | 256.0 / 742.9 ps | 145.0 / 855.4 ps | 330.6 / 668.5 ps | 194.9 / 794.8 ps |
*   | r0's / r1's edge after ckn rising | 731..733 / 93..94 ps | 834..836 / 128..132 ps | 661..664 / 70..71 ps | 782..784 / 130..131 ps |
*   | wrong bits: own word time (32 a copy) / at ck250 (24 a copy) | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
*   | lag at ck250, even / odd, bit 0; bit 1 | 25 / 25; 25 / 25 | 25 / 25; 25 / 25 | 25 / 25; 25 / 25 | 25 / 25; 25 / 25 |
*   | interleaves into the sent stream, bit 0 / bit 1 | yes / yes | yes / yes | yes / yes | yes / yes |
*   | alignment at each copy's own word time | 21/21/21/21 | 21/21/21/21 | 21/21/21/21 | 21/21/21/21 |
*   | tdiv rise / fall (spine at div4 to ck250 at the far bit) | 462.6 / 462.7 ps | 597.0 / 620.3 ps | 378.5 / 349.9 ps | 608.7 / 611.3 ps |
*   | local clock delay | 181..181 ps | 220..221 ps | 154..154 ps | 228..229 ps |
*   | data windows at s0 (data 285 ps after the clock) setup / hold | 372 / 627 ps | 403 / 596 ps | 351 / 649 ps | 416 / 583 ps |
*   | word change after ck250 rising, even / odd, bit 0 .. bit 1 | 1.61..1.72 / 2.09..2.20 ns | 1.63..1.76 / 2.11..2.24 ns | 1.58..1.68 / 2.06..2.16 ns | 1.63..1.73 / 2.11..2.22 ns |
*   | words stable before / after ck250 rising | 1.78 / 1.59 ns | 1.74 / 1.61 ns | 1.82 / 1.56 ns | 1.77 / 1.61 ns |
*   | latency, q0's bit at d to the word, even / odd | 4.55 / 4.53 ns | 4.64 / 4.63 ns | 4.48 / 4.46 ns | 4.65 / 4.64 ns |
*   | largest master float change | 51 mV | 60 mV | 40 mV | 58 mV |
*   | energy per deserialiser (even / odd) | 0.393 / 0.375 pJ/ns | 0.360 / 0.344 pJ/ns | 0.427 / 0.407 pJ/ns | 0.344 / 0.328 pJ/ns |
*   | bit clocks after the spine, bit 0 / bit 1 | 233.4 / 348.5 ps | 294.1 / 421.7 ps | 184.2 / 285.5 ps | 293.3 / 399.5 ps |
*   The first netlist with r0 (its long inverter's pfet 1.3 um long too, r0's edge 0.79 ns after ckn at
*   typical) gave no wrong bits at typical, slow and fast (smallest window 133.9 ps, at slow) and
*   failed at slow_cold: bit 0's even
*   copy loaded some words one bit period late (6 wrong bits of 32; Sizing, r0's clock). The former
*   netlist (r1 as the first word-clock flop, 93 ps after ckn) at typical gave c250 10.9 ps before the
*   odd bit 0's edge and 112.4 ps before the odd bit 1's, and bit 1's odd word at lag 24 against its
*   even word's 25 (bit 0 at 25 / 25, 10.9 ps from the wrong side). All design-time runs.
*   The runs that moved the word clock 100 ps either way against the bit clocks are dropped: the two
*   fine-code ends at each corner replace them.
* Earlier runs of the former clock path (one bit, its own clkbuf and div4; the figures of this header
*   before the spine) are in the failure notes "deser1to4: the odd instance's word-clock hold window is
*   under 100 ps at fast" and "deser1to4: word-clock setup margin under 100 ps at the slow corner".
* Known limits: the handover's place rests on div4's tdiv against this block's local clock and r0's
*   clock, CMOS delays that move with the corner by different amounts, and on clkbuf's delays at codes
*   0 and 20 as clkbuf's header gives them (the bench's bit clocks are ideal pulses at those delays, not
*   clkbuf itself). The margins are for corners without mismatch. r0's 1 GHz clock with its long nfet
*   costs energy: 0.393 / 0.375 pJ/ns (even / odd) at typical against 0.321 / 0.303 with the
*   former netlist (the same bench; 32 copies in the port). r0's dynamic master floats while g0 is high, about
*   0.3 ns of each bit period.
.subckt deser1to4 d ck ck250 ck250_b q0 q1 q2 q3 vdd vss
* flops, gates and input inverters: minimum devices (see Sizing)
.param w_tg_um=0.42 wn_ff_um=0.42 wp_ff_um=0.84 wn_fb_um=0.42 wp_fb_um=0.42 wn_nor_um=0.42 wp_nor_um=1.26
* local clock buffer and output drivers
.param wn_ck1_um=0.6 wp_ck1_um=1.2 wn_ck2_um=1.5 wp_ck2_um=3 wn_q_um=0.84 wp_q_um=1.68
* the word-clock sampling clock: r1's own copy of the bit clock, later by two small inverters
.param wn_ckw_um=0.42 wp_ckw_um=0.84 l_ckw_um=0.15
* r0's sampling clock: the length of its long-device inverter sets r0's edge (see Word clock)
.param l_r0d_um=1.3
* local bit clock: ck -> ck_i -> ckd (= ck, delayed) -> ckn (= not ck); the flops capture on ckn rising (ck falling)
xmick1_n ck_i ck vss vss sky130_fd_pr__nfet_01v8 w={wn_ck1_um} l=0.15 ad={wn_ck1_um*0.29} as={wn_ck1_um*0.29} pd={2*(wn_ck1_um+0.29)} ps={2*(wn_ck1_um+0.29)}
xmick1_p ck_i ck vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ck1_um} l=0.15 ad={wp_ck1_um*0.29} as={wp_ck1_um*0.29} pd={2*(wp_ck1_um+0.29)} ps={2*(wp_ck1_um+0.29)}
xmick2_n ckd ck_i vss vss sky130_fd_pr__nfet_01v8 w={wn_ck2_um} l=0.15 ad={wn_ck2_um*0.29} as={wn_ck2_um*0.29} pd={2*(wn_ck2_um+0.29)} ps={2*(wn_ck2_um+0.29)}
xmick2_p ckd ck_i vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ck2_um} l=0.15 ad={wp_ck2_um*0.29} as={wp_ck2_um*0.29} pd={2*(wp_ck2_um+0.29)} ps={2*(wp_ck2_um+0.29)}
xmick3_n ckn ckd vss vss sky130_fd_pr__nfet_01v8 w={wn_ck2_um} l=0.15 ad={wn_ck2_um*0.29} as={wn_ck2_um*0.29} pd={2*(wn_ck2_um+0.29)} ps={2*(wn_ck2_um+0.29)}
xmick3_p ckn ckd vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ck2_um} l=0.15 ad={wp_ck2_um*0.29} as={wp_ck2_um*0.29} pd={2*(wp_ck2_um+0.29)} ps={2*(wp_ck2_um+0.29)}
* word-clock sampling clock: ckn -> ckwd (ckd's polarity) -> ckwn (ckn's polarity), r1's clocks alone, so that
* r1 samples c250 later than the other flops sample their data (see Word clock)
xmickw1_n ckwd ckn vss vss sky130_fd_pr__nfet_01v8 w={wn_ckw_um} l={l_ckw_um} ad={wn_ckw_um*0.29} as={wn_ckw_um*0.29} pd={2*(wn_ckw_um+0.29)} ps={2*(wn_ckw_um+0.29)}
xmickw1_p ckwd ckn vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ckw_um} l={l_ckw_um} ad={wp_ckw_um*0.29} as={wp_ckw_um*0.29} pd={2*(wp_ckw_um+0.29)} ps={2*(wp_ckw_um+0.29)}
xmickw2_n ckwn ckwd vss vss sky130_fd_pr__nfet_01v8 w={wn_ckw_um} l={l_ckw_um} ad={wn_ckw_um*0.29} as={wn_ckw_um*0.29} pd={2*(wn_ckw_um+0.29)} ps={2*(wn_ckw_um+0.29)}
xmickw2_p ckwn ckwd vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ckw_um} l={l_ckw_um} ad={wp_ckw_um*0.29} as={wp_ckw_um*0.29} pd={2*(wp_ckw_um+0.29)} ps={2*(wp_ckw_um+0.29)}
* data input buffer: the shift register holds the complement of the bits (d_b)
xmidb_n d_b d vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xmidb_p d_b d vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
* four-bit shift register on the bit clock: s0 takes the newest bit, s3 holds the oldest
* flop s0: d=d_b, clocked on ckn rising; q = s0_sb, q_b = s0_s (dynamic master, static slave)
xms0_tm_n s0_m ckd d_b vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xms0_tm_p s0_m ckn d_b vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xms0_im_n s0_mb s0_m vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xms0_im_p s0_mb s0_m vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xms0_ts_n s0_s ckn s0_mb vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xms0_ts_p s0_s ckd s0_mb vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xms0_is_n s0_sb s0_s vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xms0_is_p s0_sb s0_s vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xms0_fs_n s0_sf s0_sb vss vss sky130_fd_pr__nfet_01v8 w={wn_fb_um} l=0.15 ad={wn_fb_um*0.29} as={wn_fb_um*0.29} pd={2*(wn_fb_um+0.29)} ps={2*(wn_fb_um+0.29)}
xms0_fs_p s0_sf s0_sb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_fb_um} l=0.15 ad={wp_fb_um*0.29} as={wp_fb_um*0.29} pd={2*(wp_fb_um+0.29)} ps={2*(wp_fb_um+0.29)}
xms0_tsf_n s0_s ckd s0_sf vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xms0_tsf_p s0_s ckn s0_sf vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
* flop s1: d=s0_sb, clocked on ckn rising; q = s1_sb, q_b = s1_s (dynamic master, static slave)
xms1_tm_n s1_m ckd s0_sb vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xms1_tm_p s1_m ckn s0_sb vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xms1_im_n s1_mb s1_m vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xms1_im_p s1_mb s1_m vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xms1_ts_n s1_s ckn s1_mb vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xms1_ts_p s1_s ckd s1_mb vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xms1_is_n s1_sb s1_s vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xms1_is_p s1_sb s1_s vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xms1_fs_n s1_sf s1_sb vss vss sky130_fd_pr__nfet_01v8 w={wn_fb_um} l=0.15 ad={wn_fb_um*0.29} as={wn_fb_um*0.29} pd={2*(wn_fb_um+0.29)} ps={2*(wn_fb_um+0.29)}
xms1_fs_p s1_sf s1_sb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_fb_um} l=0.15 ad={wp_fb_um*0.29} as={wp_fb_um*0.29} pd={2*(wp_fb_um+0.29)} ps={2*(wp_fb_um+0.29)}
xms1_tsf_n s1_s ckd s1_sf vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xms1_tsf_p s1_s ckn s1_sf vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
* flop s2: d=s1_sb, clocked on ckn rising; q = s2_sb, q_b = s2_s (dynamic master, static slave)
xms2_tm_n s2_m ckd s1_sb vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xms2_tm_p s2_m ckn s1_sb vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xms2_im_n s2_mb s2_m vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xms2_im_p s2_mb s2_m vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xms2_ts_n s2_s ckn s2_mb vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xms2_ts_p s2_s ckd s2_mb vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xms2_is_n s2_sb s2_s vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xms2_is_p s2_sb s2_s vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xms2_fs_n s2_sf s2_sb vss vss sky130_fd_pr__nfet_01v8 w={wn_fb_um} l=0.15 ad={wn_fb_um*0.29} as={wn_fb_um*0.29} pd={2*(wn_fb_um+0.29)} ps={2*(wn_fb_um+0.29)}
xms2_fs_p s2_sf s2_sb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_fb_um} l=0.15 ad={wp_fb_um*0.29} as={wp_fb_um*0.29} pd={2*(wp_fb_um+0.29)} ps={2*(wp_fb_um+0.29)}
xms2_tsf_n s2_s ckd s2_sf vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xms2_tsf_p s2_s ckn s2_sf vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
* flop s3: d=s2_sb, clocked on ckn rising; q = s3_sb, q_b = s3_s (dynamic master, static slave)
xms3_tm_n s3_m ckd s2_sb vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xms3_tm_p s3_m ckn s2_sb vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xms3_im_n s3_mb s3_m vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xms3_im_p s3_mb s3_m vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xms3_ts_n s3_s ckn s3_mb vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xms3_ts_p s3_s ckd s3_mb vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xms3_is_n s3_sb s3_s vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xms3_is_p s3_sb s3_s vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xms3_fs_n s3_sf s3_sb vss vss sky130_fd_pr__nfet_01v8 w={wn_fb_um} l=0.15 ad={wn_fb_um*0.29} as={wn_fb_um*0.29} pd={2*(wn_fb_um+0.29)} ps={2*(wn_fb_um+0.29)}
xms3_fs_p s3_sf s3_sb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_fb_um} l=0.15 ad={wp_fb_um*0.29} as={wp_fb_um*0.29} pd={2*(wp_fb_um+0.29)} ps={2*(wp_fb_um+0.29)}
xms3_tsf_n s3_s ckd s3_sf vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xms3_tsf_p s3_s ckn s3_sf vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
* word clock into the bit-clock domain: c250 = not ck250_b (ck250's polarity), sampled by r1, delayed by r2
xmi250_n c250 ck250_b vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xmi250_p c250 ck250_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
* ck250 sees the same load as ck250_b so that the div4 pair stays balanced
xmi250d_n c250_load ck250 vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xmi250d_p c250_load ck250 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
* the word clock's first sampling clock: ckn -> g0x (ckd's polarity) -> g0a (long devices) -> g0 (ckd's
*   polarity, rising about 0.23 ns after ckn falls at typical) -> g0b; r0 alone runs on g0/g0b (see Word clock)
xmig0x_n g0x ckn vss vss sky130_fd_pr__nfet_01v8 w={wn_ckw_um} l={l_ckw_um} ad={wn_ckw_um*0.29} as={wn_ckw_um*0.29} pd={2*(wn_ckw_um+0.29)} ps={2*(wn_ckw_um+0.29)}
xmig0x_p g0x ckn vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ckw_um} l={l_ckw_um} ad={wp_ckw_um*0.29} as={wp_ckw_um*0.29} pd={2*(wp_ckw_um+0.29)} ps={2*(wp_ckw_um+0.29)}
xmig0a_n g0a g0x vss vss sky130_fd_pr__nfet_01v8 w={wn_ckw_um} l={l_r0d_um} ad={wn_ckw_um*0.29} as={wn_ckw_um*0.29} pd={2*(wn_ckw_um+0.29)} ps={2*(wn_ckw_um+0.29)}
xmig0a_p g0a g0x vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ckw_um} l={l_ckw_um} ad={wp_ckw_um*0.29} as={wp_ckw_um*0.29} pd={2*(wp_ckw_um+0.29)} ps={2*(wp_ckw_um+0.29)}
xmig0_n g0 g0a vss vss sky130_fd_pr__nfet_01v8 w={wn_ckw_um} l={l_ckw_um} ad={wn_ckw_um*0.29} as={wn_ckw_um*0.29} pd={2*(wn_ckw_um+0.29)} ps={2*(wn_ckw_um+0.29)}
xmig0_p g0 g0a vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ckw_um} l={l_ckw_um} ad={wp_ckw_um*0.29} as={wp_ckw_um*0.29} pd={2*(wp_ckw_um+0.29)} ps={2*(wp_ckw_um+0.29)}
xmig0b_n g0b g0 vss vss sky130_fd_pr__nfet_01v8 w={wn_ckw_um} l={l_ckw_um} ad={wn_ckw_um*0.29} as={wn_ckw_um*0.29} pd={2*(wn_ckw_um+0.29)} ps={2*(wn_ckw_um+0.29)}
xmig0b_p g0b g0 vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ckw_um} l={l_ckw_um} ad={wp_ckw_um*0.29} as={wp_ckw_um*0.29} pd={2*(wp_ckw_um+0.29)} ps={2*(wp_ckw_um+0.29)}
* flop r0: d=c250, clocked on g0 rising (half a bit period and about 0.14 ns after r1's edge at typical);
*   q = r0_sb, q_b = r0_s (dynamic master, static slave)
xmr0_tm_n r0_m g0b c250 vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmr0_tm_p r0_m g0 c250 vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmr0_im_n r0_mb r0_m vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xmr0_im_p r0_mb r0_m vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xmr0_ts_n r0_s g0 r0_mb vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmr0_ts_p r0_s g0b r0_mb vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmr0_is_n r0_sb r0_s vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xmr0_is_p r0_sb r0_s vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xmr0_fs_n r0_sf r0_sb vss vss sky130_fd_pr__nfet_01v8 w={wn_fb_um} l=0.15 ad={wn_fb_um*0.29} as={wn_fb_um*0.29} pd={2*(wn_fb_um+0.29)} ps={2*(wn_fb_um+0.29)}
xmr0_fs_p r0_sf r0_sb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_fb_um} l=0.15 ad={wp_fb_um*0.29} as={wp_fb_um*0.29} pd={2*(wp_fb_um+0.29)} ps={2*(wp_fb_um+0.29)}
xmr0_tsf_n r0_s g0b r0_sf vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmr0_tsf_p r0_s g0 r0_sf vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
* flop r1: d=r0_sb, clocked on ckwn rising (ckn delayed); q = r1_sb, q_b = r1_s (dynamic master, static slave)
xmr1_tm_n r1_m ckwd r0_sb vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmr1_tm_p r1_m ckwn r0_sb vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmr1_im_n r1_mb r1_m vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xmr1_im_p r1_mb r1_m vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xmr1_ts_n r1_s ckwn r1_mb vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmr1_ts_p r1_s ckwd r1_mb vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmr1_is_n r1_sb r1_s vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xmr1_is_p r1_sb r1_s vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xmr1_fs_n r1_sf r1_sb vss vss sky130_fd_pr__nfet_01v8 w={wn_fb_um} l=0.15 ad={wn_fb_um*0.29} as={wn_fb_um*0.29} pd={2*(wn_fb_um+0.29)} ps={2*(wn_fb_um+0.29)}
xmr1_fs_p r1_sf r1_sb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_fb_um} l=0.15 ad={wp_fb_um*0.29} as={wp_fb_um*0.29} pd={2*(wp_fb_um+0.29)} ps={2*(wp_fb_um+0.29)}
xmr1_tsf_n r1_s ckwd r1_sf vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmr1_tsf_p r1_s ckwn r1_sf vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
* flop r2: d=r1_sb, clocked on ckn rising; q = r2_sb, q_b = r2_s (dynamic master, static slave)
xmr2_tm_n r2_m ckd r1_sb vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmr2_tm_p r2_m ckn r1_sb vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmr2_im_n r2_mb r2_m vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xmr2_im_p r2_mb r2_m vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xmr2_ts_n r2_s ckn r2_mb vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmr2_ts_p r2_s ckd r2_mb vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmr2_is_n r2_sb r2_s vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xmr2_is_p r2_sb r2_s vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xmr2_fs_n r2_sf r2_sb vss vss sky130_fd_pr__nfet_01v8 w={wn_fb_um} l=0.15 ad={wn_fb_um*0.29} as={wn_fb_um*0.29} pd={2*(wn_fb_um+0.29)} ps={2*(wn_fb_um+0.29)}
xmr2_fs_p r2_sf r2_sb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_fb_um} l=0.15 ad={wp_fb_um*0.29} as={wp_fb_um*0.29} pd={2*(wp_fb_um+0.29)} ps={2*(wp_fb_um+0.29)}
xmr2_tsf_n r2_s ckd r2_sf vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmr2_tsf_p r2_s ckn r2_sf vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
* load enable: ld = r1 and not r2, high for one bit cycle after each ck250 rising edge
xmir1b_n r1_qb r1_sb vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xmir1b_p r1_qb r1_sb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xmnorld_na ld r1_qb vss vss sky130_fd_pr__nfet_01v8 w={wn_nor_um} l=0.15 ad={wn_nor_um*0.29} as={wn_nor_um*0.29} pd={2*(wn_nor_um+0.29)} ps={2*(wn_nor_um+0.29)}
xmnorld_nb ld r2_sb vss vss sky130_fd_pr__nfet_01v8 w={wn_nor_um} l=0.15 ad={wn_nor_um*0.29} as={wn_nor_um*0.29} pd={2*(wn_nor_um+0.29)} ps={2*(wn_nor_um+0.29)}
xmnorld_pa norld_mid r1_qb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_nor_um} l=0.15 ad={wp_nor_um*0.29} as={wp_nor_um*0.29} pd={2*(wp_nor_um+0.29)} ps={2*(wp_nor_um+0.29)}
xmnorld_pb ld r2_sb norld_mid vdd sky130_fd_pr__pfet_01v8 w={wp_nor_um} l=0.15 ad={wp_nor_um*0.29} as={wp_nor_um*0.29} pd={2*(wp_nor_um+0.29)} ps={2*(wp_nor_um+0.29)}
xmildb_n ld_b ld vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xmildb_p ld_b ld vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
* output word register with load mux (ld: take the shift register, ld_b: hold); q_k = not o_k_sb
xmmx0l_n o0_d ld s3_sb vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmmx0l_p o0_d ld_b s3_sb vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmmx0h_n o0_d ld_b o0_sb vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmmx0h_p o0_d ld o0_sb vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
* flop o0: d=o0_d, clocked on ckn rising; q = o0_sb, q_b = o0_s (dynamic master, static slave)
xmo0_tm_n o0_m ckd o0_d vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmo0_tm_p o0_m ckn o0_d vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmo0_im_n o0_mb o0_m vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xmo0_im_p o0_mb o0_m vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xmo0_ts_n o0_s ckn o0_mb vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmo0_ts_p o0_s ckd o0_mb vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmo0_is_n o0_sb o0_s vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xmo0_is_p o0_sb o0_s vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xmo0_fs_n o0_sf o0_sb vss vss sky130_fd_pr__nfet_01v8 w={wn_fb_um} l=0.15 ad={wn_fb_um*0.29} as={wn_fb_um*0.29} pd={2*(wn_fb_um+0.29)} ps={2*(wn_fb_um+0.29)}
xmo0_fs_p o0_sf o0_sb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_fb_um} l=0.15 ad={wp_fb_um*0.29} as={wp_fb_um*0.29} pd={2*(wp_fb_um+0.29)} ps={2*(wp_fb_um+0.29)}
xmo0_tsf_n o0_s ckd o0_sf vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmo0_tsf_p o0_s ckn o0_sf vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmiq0_n q0 o0_sb vss vss sky130_fd_pr__nfet_01v8 w={wn_q_um} l=0.15 ad={wn_q_um*0.29} as={wn_q_um*0.29} pd={2*(wn_q_um+0.29)} ps={2*(wn_q_um+0.29)}
xmiq0_p q0 o0_sb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_q_um} l=0.15 ad={wp_q_um*0.29} as={wp_q_um*0.29} pd={2*(wp_q_um+0.29)} ps={2*(wp_q_um+0.29)}
xmmx1l_n o1_d ld s2_sb vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmmx1l_p o1_d ld_b s2_sb vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmmx1h_n o1_d ld_b o1_sb vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmmx1h_p o1_d ld o1_sb vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
* flop o1: d=o1_d, clocked on ckn rising; q = o1_sb, q_b = o1_s (dynamic master, static slave)
xmo1_tm_n o1_m ckd o1_d vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmo1_tm_p o1_m ckn o1_d vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmo1_im_n o1_mb o1_m vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xmo1_im_p o1_mb o1_m vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xmo1_ts_n o1_s ckn o1_mb vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmo1_ts_p o1_s ckd o1_mb vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmo1_is_n o1_sb o1_s vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xmo1_is_p o1_sb o1_s vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xmo1_fs_n o1_sf o1_sb vss vss sky130_fd_pr__nfet_01v8 w={wn_fb_um} l=0.15 ad={wn_fb_um*0.29} as={wn_fb_um*0.29} pd={2*(wn_fb_um+0.29)} ps={2*(wn_fb_um+0.29)}
xmo1_fs_p o1_sf o1_sb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_fb_um} l=0.15 ad={wp_fb_um*0.29} as={wp_fb_um*0.29} pd={2*(wp_fb_um+0.29)} ps={2*(wp_fb_um+0.29)}
xmo1_tsf_n o1_s ckd o1_sf vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmo1_tsf_p o1_s ckn o1_sf vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmiq1_n q1 o1_sb vss vss sky130_fd_pr__nfet_01v8 w={wn_q_um} l=0.15 ad={wn_q_um*0.29} as={wn_q_um*0.29} pd={2*(wn_q_um+0.29)} ps={2*(wn_q_um+0.29)}
xmiq1_p q1 o1_sb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_q_um} l=0.15 ad={wp_q_um*0.29} as={wp_q_um*0.29} pd={2*(wp_q_um+0.29)} ps={2*(wp_q_um+0.29)}
xmmx2l_n o2_d ld s1_sb vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmmx2l_p o2_d ld_b s1_sb vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmmx2h_n o2_d ld_b o2_sb vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmmx2h_p o2_d ld o2_sb vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
* flop o2: d=o2_d, clocked on ckn rising; q = o2_sb, q_b = o2_s (dynamic master, static slave)
xmo2_tm_n o2_m ckd o2_d vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmo2_tm_p o2_m ckn o2_d vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmo2_im_n o2_mb o2_m vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xmo2_im_p o2_mb o2_m vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xmo2_ts_n o2_s ckn o2_mb vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmo2_ts_p o2_s ckd o2_mb vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmo2_is_n o2_sb o2_s vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xmo2_is_p o2_sb o2_s vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xmo2_fs_n o2_sf o2_sb vss vss sky130_fd_pr__nfet_01v8 w={wn_fb_um} l=0.15 ad={wn_fb_um*0.29} as={wn_fb_um*0.29} pd={2*(wn_fb_um+0.29)} ps={2*(wn_fb_um+0.29)}
xmo2_fs_p o2_sf o2_sb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_fb_um} l=0.15 ad={wp_fb_um*0.29} as={wp_fb_um*0.29} pd={2*(wp_fb_um+0.29)} ps={2*(wp_fb_um+0.29)}
xmo2_tsf_n o2_s ckd o2_sf vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmo2_tsf_p o2_s ckn o2_sf vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmiq2_n q2 o2_sb vss vss sky130_fd_pr__nfet_01v8 w={wn_q_um} l=0.15 ad={wn_q_um*0.29} as={wn_q_um*0.29} pd={2*(wn_q_um+0.29)} ps={2*(wn_q_um+0.29)}
xmiq2_p q2 o2_sb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_q_um} l=0.15 ad={wp_q_um*0.29} as={wp_q_um*0.29} pd={2*(wp_q_um+0.29)} ps={2*(wp_q_um+0.29)}
xmmx3l_n o3_d ld s0_sb vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmmx3l_p o3_d ld_b s0_sb vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmmx3h_n o3_d ld_b o3_sb vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmmx3h_p o3_d ld o3_sb vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
* flop o3: d=o3_d, clocked on ckn rising; q = o3_sb, q_b = o3_s (dynamic master, static slave)
xmo3_tm_n o3_m ckd o3_d vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmo3_tm_p o3_m ckn o3_d vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmo3_im_n o3_mb o3_m vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xmo3_im_p o3_mb o3_m vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xmo3_ts_n o3_s ckn o3_mb vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmo3_ts_p o3_s ckd o3_mb vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmo3_is_n o3_sb o3_s vss vss sky130_fd_pr__nfet_01v8 w={wn_ff_um} l=0.15 ad={wn_ff_um*0.29} as={wn_ff_um*0.29} pd={2*(wn_ff_um+0.29)} ps={2*(wn_ff_um+0.29)}
xmo3_is_p o3_sb o3_s vdd vdd sky130_fd_pr__pfet_01v8 w={wp_ff_um} l=0.15 ad={wp_ff_um*0.29} as={wp_ff_um*0.29} pd={2*(wp_ff_um+0.29)} ps={2*(wp_ff_um+0.29)}
xmo3_fs_n o3_sf o3_sb vss vss sky130_fd_pr__nfet_01v8 w={wn_fb_um} l=0.15 ad={wn_fb_um*0.29} as={wn_fb_um*0.29} pd={2*(wn_fb_um+0.29)} ps={2*(wn_fb_um+0.29)}
xmo3_fs_p o3_sf o3_sb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_fb_um} l=0.15 ad={wp_fb_um*0.29} as={wp_fb_um*0.29} pd={2*(wp_fb_um+0.29)} ps={2*(wp_fb_um+0.29)}
xmo3_tsf_n o3_s ckd o3_sf vss sky130_fd_pr__nfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmo3_tsf_p o3_s ckn o3_sf vdd sky130_fd_pr__pfet_01v8 w={w_tg_um} l=0.15 ad={w_tg_um*0.29} as={w_tg_um*0.29} pd={2*(w_tg_um+0.29)} ps={2*(w_tg_um+0.29)}
xmiq3_n q3 o3_sb vss vss sky130_fd_pr__nfet_01v8 w={wn_q_um} l=0.15 ad={wn_q_um*0.29} as={wn_q_um*0.29} pd={2*(wn_q_um+0.29)} ps={2*(wn_q_um+0.29)}
xmiq3_p q3 o3_sb vdd vdd sky130_fd_pr__pfet_01v8 w={wp_q_um} l=0.15 ad={wp_q_um*0.29} as={wp_q_um*0.29} pd={2*(wp_q_um+0.29)} ps={2*(wp_q_um+0.29)}
* estimated wire loads: the local clock runs past ten flops
cw_ckd ckd vss 8f
cw_ckn ckn vss 8f
* r1's clock pair runs beside r1 alone
cw_ckwd ckwd vss 1f
cw_ckwn ckwn vss 1f
* r0's clock pair runs beside r0 alone
cw_g0 g0 vss 1f
cw_g0b g0b vss 1f
.ends deser1to4
