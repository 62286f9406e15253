* clk_tx -- transmit half of the forwarded-clock lane (shared by the 16 bits of a slice)
* Level (not a listed cell): the same predriver and capacitive driver as the data bits, driven by the
*   bench's quadrature 1 GHz phase (ck_q, ck_qb: ck1g delayed 250 ps, 0.5 UI): the clock is launched
*   in quadrature with the data, through the same kind of driver and the same route. That alone does
*   not put the slicers' sampling instant mid-eye: the receive clock path (rxterm, clkrx, clkbuf) adds
*   a delay that the data path does not have, which clkbuf's delay code (dly0..dly3) compensates; the
*   training centres that code. Before the delay code, the first lane's instant lay 0.80 / 0.92 /
*   0.69 UI after the data crossing at typical / slow / fast (read on the first lane's waveforms:
*   lane bench, schematic, trained codes; clock crossing at each slicer pin plus the slicer's
*   sampling offset, against the slicer-input data crossings).
* Ports: ck_q ck_qb (CMOS 1 GHz), driver codes (the route's codes, as the data bits), line pair,
*   vdd_cl (the clock lane's transmit supply; 1/16 of it is charged to each bit), vss.
.subckt clk_tx ck_q ck_qb cs0 cs1 cs2 cs3 gm0 gm1 gm2 idle tx_p tx_n vdd_cl vss
xpredrv ck_q ck_qb pd_p pd_n vdd_cl vss predrv
xcapdrv pd_p pd_n cs0 cs1 cs2 cs3 gm0 gm1 gm2 idle tx_p tx_n vdd_cl vss capdrv
.ends clk_tx
