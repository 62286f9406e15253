* lane_tx -- transmit half of one data bit: CMOS 8:4 stage, 4:1 serialiser, predriver, capacitive driver
* Level (not a listed cell): the deck includes the leaf cells (ser8to4, mux4to1, predrv, capdrv).
* Ports: d0..d7 (CMOS words at 250 MHz, sampled on ck250 rising), bench clock phases ck250/ck500/ck1g
*   and complements, driver codes cs0..cs3 gm0..gm2 idle (static CMOS), the line pair tx_p/tx_n,
*   supplies: vdd_ser (8:4 stage, not part of the lane's energy), vdd_tx (4:1 stage, predriver,
*   driver: the lane's transmit energy), vss.
* Nets between the blocks carry the blocks' own names (q0..q3: the 500 Mb/s nibbles; ser/ser_b: the
*   2 Gb/s NRZ; pd_p/pd_n: the predriven pair).
.subckt lane_tx d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250_b ck500 ck500_b ck1g ck1g_b
+ cs0 cs1 cs2 cs3 gm0 gm1 gm2 idle tx_p tx_n vdd_ser vdd_tx vss
xser8to4 d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250_b q0 q1 q2 q3 vdd_ser vss ser8to4
xmux4to1 q0 q1 q2 q3 ck500 ck500_b ck1g ck1g_b ser ser_b vdd_tx vss mux4to1
xpredrv ser ser_b pd_p pd_n vdd_tx vss predrv
xcapdrv pd_p pd_n cs0 cs1 cs2 cs3 gm0 gm1 gm2 idle tx_p tx_n vdd_tx vss capdrv
.ends lane_tx
