* clk_tx -- transmit half of the forwarded-clock lane (shared by the 16 bits of a slice)
* Level (not a listed cell): the same predriver and capacitive driver as the data bits, driven by the
*   bench's quadrature 1 GHz phase (ck_q, ck_qb: ck1g delayed 250 ps, 0.5 UI), so the clock edges
*   arrive at the receiver in the middle of the data eye.
* Ports: ck_q ck_qb (CMOS 1 GHz), driver codes (the route's codes, as the data bits), line pair,
*   vdd_cl (the clock lane's transmit supply; 1/16 of it is charged to each bit), vss.
.subckt clk_tx ck_q ck_qb cs0 cs1 cs2 cs3 gm0 gm1 gm2 idle tx_p tx_n vdd_cl vss
xpredrv ck_q ck_qb pd_p pd_n vdd_cl vss predrv
xcapdrv pd_p pd_n cs0 cs1 cs2 cs3 gm0 gm1 gm2 idle tx_p tx_n vdd_cl vss capdrv
.ends clk_tx
