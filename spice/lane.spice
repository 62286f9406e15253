* lane -- one data bit of gapcap end to end, with the forwarded-clock lane and a neighbouring pair
* Level (not a listed cell): includes of lane_tx, clk_tx, lane_rx, clk_rx and the bench models pad and
*   channel are made by the deck.
* Topology:
*   data:  lane_tx ==tx pads== channel (len_mm) ==rx pads== lane_rx
*   clock: clk_tx  ==tx pads== channel (its own instance, same route) ==rx pads== clk_rx -> ck, ck_b, ck250
*   aggressor: the neighbouring pair of the data route, its pads at both ends here; its four core
*     ends are ports (agg_core_tx_p/n, agg_core_rx_p/n), where the bench drives it from an
*     uncorrelated PRBS through the capacitive driver's source impedance and loads its far end
*     with the receiver load's (gapcap/aggressor.py; bench sources, not IP); the clock route's
*     neighbour is a quiet pair whose four ends are ports (cq_*), held by the bench's terminations.
*   the logic's clk250 pin: the word clock ck250r (div4) also clocks the logic's 8:16 stage
*     (des8to16, outside this level); cl_clk250 stands in for that pin and its wire, 10 fF as
*     div4's header and its block benches (benches/div4_tb.sp, benches/deser1to4_tb.sp) assume
*     (an estimate: the logic's clock-tree input after its own synthesis is not built yet).
* Ports: d0..d7, bench clock phases, ck_q/ck_qb (quadrature 1 GHz for the forwarded clock), the data
*   bit's codes (cs, gm, idle, rl: trained per bit; the aggressor pair's bench source, another data
*   bit's driver, runs the same codes), the clock lane's own codes (ccs, cgm, cidle,
*   crl: the forwarded clock serves all 16 bits, so its driver and load keep their route preset while
*   each bit trains its own; a data bit's lower cs must not shrink the clock's swing and move the
*   clock receiver's delay), the delay codes (ct1..ct31: clkdly's shared code in the clock lane, its
*   thermometer unit lines;
*   dly0..dly3: this bit's clkbuf fine code), trim codes te*/to*, rst (div4),
*   the received words qe0..qe3, qo0..qo3, the core ends of the aggressor pair (agg_core_tx_p,
*   agg_core_tx_n at the transmit end, agg_core_rx_p, agg_core_rx_n at the receive end: the bench
*   drives and loads them), the ends of the clock route's quiet neighbour (cq_tx_p,
*   cq_tx_n at the transmit end, cq_rx_p, cq_rx_n at the receive end: the bench terminates them);
*   supplies per energy group: vdd_ser (8:4 stage), vdd_tx (4:1, predriver, driver), vdd_rx (load,
*   slicers, deserialisers), vdd_cb (slicer clock buffers), vdd_ck (clock receive: load, clkrx, div4),
*   vdd_cd (clkdly, the clock lane's shared delay trim, with the spine it drives),
*   vdd_cl (clock transmit), vdd_pad (the pads' ESD rail), vss.
* Slicer inputs are rx_p/rx_n inside this level (v(xlane.rx_p)); the clock pins of the slicers are ck/ck_b.
.subckt lane d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250_b ck500 ck500_b ck1g ck1g_b ck_q ck_qb
+ cs0 cs1 cs2 cs3 gm0 gm1 gm2 idle rl0 rl1 rl2
+ ccs0 ccs1 ccs2 ccs3 cgm0 cgm1 cgm2 cidle crl0 crl1 crl2 dly0 dly1 dly2 dly3
+ ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15 ct16 ct17 ct18 ct19 ct20 ct21 ct22 ct23 ct24 ct25 ct26 ct27 ct28 ct29 ct30 ct31
+ te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5 rst
+ qe0 qe1 qe2 qe3 qo0 qo1 qo2 qo3 agg_core_tx_p agg_core_tx_n agg_core_rx_p agg_core_rx_n
+ cq_tx_p cq_tx_n cq_rx_p cq_rx_n vdd_ser vdd_tx vdd_rx vdd_cb vdd_ck vdd_cd vdd_cl vdd_pad vss params: len_mm=8
* --- data bit
xtx d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250_b ck500 ck500_b ck1g ck1g_b
+ cs0 cs1 cs2 cs3 gm0 gm1 gm2 idle tx_p tx_n vdd_ser vdd_tx vss lane_tx
xpad_txp bump_tx_p tx_p vdd_pad vss pad
xpad_txn bump_tx_n tx_n vdd_pad vss pad
xch bump_tx_p bump_tx_n bump_rx_p bump_rx_n agg_tx_p agg_tx_n agg_rx_p agg_rx_n vss channel len_mm={len_mm}
xpad_rxp bump_rx_p rx_p vdd_pad vss pad
xpad_rxn bump_rx_n rx_n vdd_pad vss pad
xrx rx_p rx_n ck ck_b ck250r ck250r_b rl0 rl1 rl2
+ te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5
+ qe0 qe1 qe2 qe3 qo0 qo1 qo2 qo3 vdd_rx vss lane_rx
* --- aggressor pair beside the data route: its pads; the bench drives and loads its core ends
xpad_atp agg_tx_p agg_core_tx_p vdd_pad vss pad
xpad_atn agg_tx_n agg_core_tx_n vdd_pad vss pad
xpad_arp agg_rx_p agg_core_rx_p vdd_pad vss pad
xpad_arn agg_rx_n agg_core_rx_n vdd_pad vss pad
* --- forwarded clock
xctx ck_q ck_qb ccs0 ccs1 ccs2 ccs3 cgm0 cgm1 cgm2 cidle ctx_p ctx_n vdd_cl vss clk_tx
xpad_ctp cbump_tx_p ctx_p vdd_pad vss pad
xpad_ctn cbump_tx_n ctx_n vdd_pad vss pad
xcch cbump_tx_p cbump_tx_n cbump_rx_p cbump_rx_n cq_tx_p cq_tx_n cq_rx_p cq_rx_n vss channel len_mm={len_mm}
xpad_crp cbump_rx_p crx_p vdd_pad vss pad
xpad_crn cbump_rx_n crx_n vdd_pad vss pad
xcrx crx_p crx_n crl0 crl1 crl2
+ ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15 ct16 ct17 ct18 ct19 ct20 ct21 ct22 ct23 ct24 ct25 ct26 ct27 ct28 ct29 ct30 ct31
+ dly0 dly1 dly2 dly3 rst ck ck_b ck250r ck250r_b vdd_ck vdd_cd vdd_cb vss clk_rx
* --- the logic's clk250 pin on the word clock (see the header)
cl_clk250 ck250r vss 10f
.ends lane
