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
*   the logic's clk250 pin: the word clock ck250r comes from div4 on the spine in the clock lane,
*     whose header models the port's load on it (the 32 deserialisers, the logic's clock input and
*     the wire along the port) inside the block.
* Ports: d0..d7, bench clock phases (ck1g/ck1g_b and the quadrature ck_q/ck_qb are also the forwarded
*   clock's interpolator phases i, i_b, q, q_b), the data
*   bit's codes (cs, gm, idle, rl: trained per bit; the aggressor pair's bench source, another data
*   bit's driver, runs the same codes), the clock lane's own codes (ccs, cgm, cidle,
*   crl: the forwarded clock serves all 16 bits, so its driver and load keep their route preset while
*   each bit trains its own; a data bit's lower cs must not shrink the clock's swing and move the
*   clock receiver's delay), the clock codes (dt1..dt20: this bit's clkbuf fine code, a thermometer;
*   u0p0..u15p3: the clock lane's interpolator code, the transmit die's code register's one-hot
*   lines, clkpi's header), trim codes te*/to*, rst (div4),
*   the received words qe0..qe3, qo0..qo3, the core ends of the aggressor pair (agg_core_tx_p,
*   agg_core_tx_n at the transmit end, agg_core_rx_p, agg_core_rx_n at the receive end: the bench
*   drives and loads them), the ends of the clock route's quiet neighbour (cq_tx_p,
*   cq_tx_n at the transmit end, cq_rx_p, cq_rx_n at the receive end: the bench terminates them);
*   supplies per energy group: vdd_ser (8:4 stage), vdd_tx (4:1, predriver, driver), vdd_rx (load,
*   slicers, deserialisers), vdd_cb (slicer clock buffers), vdd_ck (clock receive: load, clkrx),
*   vdd_cd (the clock lane's distribution: clkspine with the spine's wire, and div4 on the spine),
*   vdd_cl (clock transmit: clkpi, predriver, driver), vdd_pad (the pads' ESD rail), vss.
* Slicer inputs are rx_p/rx_n inside this level (v(xlane.rx_p)); the clock pins of the slicers are ck/ck_b.
.subckt lane d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250_b ck500 ck500_b ck1g ck1g_b ck_q ck_qb
+ cs0 cs1 cs2 cs3 gm0 gm1 gm2 idle rl0 rl1 rl2
+ ccs0 ccs1 ccs2 ccs3 cgm0 cgm1 cgm2 cidle crl0 crl1 crl2
+ dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dt16 dt17 dt18 dt19 dt20
+ u0p0 u0p1 u0p2 u0p3 u1p0 u1p1 u1p2 u1p3 u2p0 u2p1 u2p2 u2p3 u3p0 u3p1 u3p2 u3p3 u4p0 u4p1 u4p2 u4p3 u5p0 u5p1 u5p2 u5p3 u6p0 u6p1 u6p2 u6p3 u7p0 u7p1 u7p2 u7p3 u8p0 u8p1 u8p2 u8p3 u9p0 u9p1 u9p2 u9p3 u10p0 u10p1 u10p2 u10p3 u11p0 u11p1 u11p2 u11p3 u12p0 u12p1 u12p2 u12p3 u13p0 u13p1 u13p2 u13p3 u14p0 u14p1 u14p2 u14p3 u15p0 u15p1 u15p2 u15p3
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
xctx ck1g ck1g_b ck_q ck_qb
+ u0p0 u0p1 u0p2 u0p3 u1p0 u1p1 u1p2 u1p3 u2p0 u2p1 u2p2 u2p3 u3p0 u3p1 u3p2 u3p3 u4p0 u4p1 u4p2 u4p3 u5p0 u5p1 u5p2 u5p3 u6p0 u6p1 u6p2 u6p3 u7p0 u7p1 u7p2 u7p3 u8p0 u8p1 u8p2 u8p3 u9p0 u9p1 u9p2 u9p3 u10p0 u10p1 u10p2 u10p3 u11p0 u11p1 u11p2 u11p3 u12p0 u12p1 u12p2 u12p3 u13p0 u13p1 u13p2 u13p3 u14p0 u14p1 u14p2 u14p3 u15p0 u15p1 u15p2 u15p3
+ ccs0 ccs1 ccs2 ccs3 cgm0 cgm1 cgm2 cidle ctx_p ctx_n vdd_cl vss clk_tx
xpad_ctp cbump_tx_p ctx_p vdd_pad vss pad
xpad_ctn cbump_tx_n ctx_n vdd_pad vss pad
xcch cbump_tx_p cbump_tx_n cbump_rx_p cbump_rx_n cq_tx_p cq_tx_n cq_rx_p cq_rx_n vss channel len_mm={len_mm}
xpad_crp cbump_rx_p crx_p vdd_pad vss pad
xpad_crn cbump_rx_n crx_n vdd_pad vss pad
xcrx crx_p crx_n crl0 crl1 crl2
+ dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dt16 dt17 dt18 dt19 dt20
+ rst ck ck_b ck250r ck250r_b vdd_ck vdd_cd vdd_cb vss clk_rx
.ends lane
