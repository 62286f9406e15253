* clk_tx -- transmit half of the forwarded-clock lane (shared by the 16 bits of a slice)
* Level (not a listed cell): clkpi -> predrv -> capdrv. clkpi, the transmit-side phase interpolator, takes
*   the transmit die's quadrature 1 GHz clocks (i, i_b, q, q_b) and its 64 one-hot code lines u<j>p<p>
*   (the code register's outputs; code c puts the clock at c x T/64 after code 0, T = 1 ns, and wraps
*   63 -> 0 in one step), and gives the complementary clock out/out_b to the same predriver and
*   capacitive driver as the data bits, so the clock leaves the transmit die through the same kind of
*   driver and the same route as the data. The interpolator's code sets the sampling instant at the
*   receiver: the training moves it there instead of a receive-side delay line. clkpi's header has the
*   interpolator's figures (benches/clkpi_tb.sp and benches/clkpi_step_tb.sp, which load it with this
*   predrv and capdrv on the long route's codes).
* Ports: i i_b q q_b (CMOS 1 GHz, q 250 ps after i, i_b and q_b their complements); u0p0 .. u15p3 (the 64
*   code lines, static CMOS from the code register, which runs on vdd_cl, in clkpi's order: unit-major,
*   u<j>p0 .. u<j>p3); driver codes
*   cs0..cs3 gm0..gm2 idle (the route's codes, as the data bits); the line pair tx_p tx_n; vdd_cl (the
*   clock lane's transmit supply, clkpi's too; 1/16 of it is charged to each bit), vss.
.subckt clk_tx i i_b q q_b
+ u0p0 u0p1 u0p2 u0p3 u1p0 u1p1 u1p2 u1p3 u2p0 u2p1 u2p2 u2p3 u3p0 u3p1 u3p2 u3p3
+ u4p0 u4p1 u4p2 u4p3 u5p0 u5p1 u5p2 u5p3 u6p0 u6p1 u6p2 u6p3 u7p0 u7p1 u7p2 u7p3
+ u8p0 u8p1 u8p2 u8p3 u9p0 u9p1 u9p2 u9p3 u10p0 u10p1 u10p2 u10p3 u11p0 u11p1 u11p2 u11p3
+ u12p0 u12p1 u12p2 u12p3 u13p0 u13p1 u13p2 u13p3 u14p0 u14p1 u14p2 u14p3 u15p0 u15p1 u15p2 u15p3
+ cs0 cs1 cs2 cs3 gm0 gm1 gm2 idle tx_p tx_n vdd_cl vss
xpi i i_b q q_b
+ u0p0 u0p1 u0p2 u0p3 u1p0 u1p1 u1p2 u1p3 u2p0 u2p1 u2p2 u2p3 u3p0 u3p1 u3p2 u3p3
+ u4p0 u4p1 u4p2 u4p3 u5p0 u5p1 u5p2 u5p3 u6p0 u6p1 u6p2 u6p3 u7p0 u7p1 u7p2 u7p3
+ u8p0 u8p1 u8p2 u8p3 u9p0 u9p1 u9p2 u9p3 u10p0 u10p1 u10p2 u10p3 u11p0 u11p1 u11p2 u11p3
+ u12p0 u12p1 u12p2 u12p3 u13p0 u13p1 u13p2 u13p3 u14p0 u14p1 u14p2 u14p3 u15p0 u15p1 u15p2 u15p3
+ pi_p pi_n vdd_cl vss clkpi
xpredrv pi_p pi_n pd_p pd_n vdd_cl vss predrv
xcapdrv pd_p pd_n cs0 cs1 cs2 cs3 gm0 gm1 gm2 idle tx_p tx_n vdd_cl vss capdrv
.ends clk_tx
