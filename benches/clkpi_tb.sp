clkpi bench: the phase at every code (0..63 and the wrap back to 0), duty, out/out_b skew, supply sensitivity, energy. Run: python -m gapcap.runbench benches/clkpi_tb.sp --corner typical
* What is measured
*   clkpi (xdut) on its own supply vdd_pi, loaded as clk_tx loads it: predrv, and behind it capdrv on the
*   long route's codes (cs = 12, gm = 6) with each line side as its lumped equivalent (1.85 pF) and
*   rxterm (rl = 4) at the far end, as benches/driver_predrv_tb.sp loads predrv (predrv and capdrv on
*   vdd_cl). The four phases: an ideal 1 GHz generator each (40 ps ramps) into the transmit die's clock
*   distribution's last buffer, a kit inverter (1.0 / 2.5 um) on its own supply vdd_ck, and 10 fF of wire
*   to clkpi's pin; the i pin rises at 0.55 ns + k ns, q, i_b and q_b 250, 500 and 750 ps later.
*   The code lines: PWL sources (0 / vdd, 100 ps edges) behind 1 kOhm, as the code register's flip-flops
*   drive them, written by `python -m gapcap.clkpi write` from gapcap.clkpi's TB_CODES (the generated
*   block below). Window 0 is code 0 (read after 16 ns); window w (1..70) takes its code at t_first +
*   (w - 1) t_win (20 ns, 3.5 ns): codes 1, 2, .., 63, then 0 (the wrap 63 -> 0), then 0, 0, 21, 21, 42,
*   42 with vdd_pi at vdd + 20 mV and vdd - 20 mV in turn (windows 65..70; the other supplies stay).
*   Each window reads the first i rising crossing t_settle (200 ps) after its switch, so that the edge
*   it follows mixes wholly at the new code, then out rising from that crossing plus the code before's
*   delay less 150 ps, out falling after it, and out_b's falling and rising crossings from 200 ps before
*   out's. Transient to t_first + 70 t_win + 1 ns (266 ns).
* Printed
*   t_pi_ps_C    the i pin's rising crossing (vdd/2) to out rising (vdd/2), code C = 0..63: each code's delay,
*                read without a wrap (it grows by about one step a code, past 1 ns); t_pi_ps_0_end: code 0
*                after 63 -> 0, read against the same i edge as code 63 and printed less one period
*   t_pib_ps_C   the i pin's falling crossing to out_b rising (the other sampling edge); _0_end as above
*   step_ps_C    t_pi_ps_C - t_pi_ps_(C-1), C = 1..63; step_ps_wrap: 63 -> 0 (code 0 read against code 63's
*                i edge, less code 63's delay)
*   step_min_ps, step_max_ps  over the 64 steps (the wrap included); monotonic: 1 when every step > 0
*   step_mean_ps  (code 0 after the wrap, unwrapped, less code 0) / 64: one period / 64 when the wrap reads
*                one step on (15.625 ps)
*   duty_pct_C   out's high time over the source's period (1 ns); duty_min_pct, duty_max_pct over codes 0..63
*                and 0 after the wrap
*   skew_ps_C    the larger of |out rising - out_b falling| and |out falling - out_b rising| at vdd/2;
*                skew_max_ps over the same codes
*   dly_i_to_out_ps_c0  = t_pi_ps_0, the i source's crossing (at clkpi's pin) to out at code 0
*   sup_ps_per_mv_c0, _c21, _c42  (t_pi at vdd + 20 mV - t_pi at vdd - 20 mV) / 40 mV on vdd_pi alone, codes
*                0, 21, 42 (negative: out earlier at a higher vdd)
*   e_pi_pj_per_ns_c0, _c32  clkpi's supply energy per ns over two whole periods of the window, codes 0 and 32
* For a model: each code's delay is t_pi_ps_C (out rising) and t_pib_ps_C (out_b rising), C = 0..63, from the
*   i pin's crossings; code c's phase against code 0 is t_pi_ps_c - t_pi_ps_0 (about c x 15.6 ps).
* Pass rule: none here (block figures for the designer; the steps at most 20 ps and within +-20 % over the
*   corners, monotonic, duty 50 +- 1 %, skew under 5 ps, at most 0.25 ps/mV are the block's aims, stated in
*   spice/clkpi.spice).
.include spice/clkpi.spice
.include spice/predrv.spice
.include spice/capdrv.spice
.include spice/rxterm.spice

.param tr_ck=40p cw_ck=10f t_first=20n t_win=3.5n t_settle=200p dv_sup=0.02 last_win=70
.csparam t_first={t_first} t_win={t_win} t_settle={t_settle} vdd_c={vdd} dv_sup={dv_sup} last_win={last_win}

vck vdd_ck 0 {vdd}
vcl vdd_cl 0 {vdd}
vrx vdd_rx 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
* clkpi's own supply: vdd, then +-20 mV in the last six windows (65..70: codes 0, 0, 21, 21, 42, 42)
vpi vdd_pi 0 pwl(0 {vdd} {t_first+64*t_win} {vdd} {t_first+64*t_win+50p} {vdd+dv_sup}
+ {t_first+65*t_win} {vdd+dv_sup} {t_first+65*t_win+50p} {vdd-dv_sup}
+ {t_first+66*t_win} {vdd-dv_sup} {t_first+66*t_win+50p} {vdd+dv_sup}
+ {t_first+67*t_win} {vdd+dv_sup} {t_first+67*t_win+50p} {vdd-dv_sup}
+ {t_first+68*t_win} {vdd-dv_sup} {t_first+68*t_win+50p} {vdd+dv_sup}
+ {t_first+69*t_win} {vdd+dv_sup} {t_first+69*t_win+50p} {vdd-dv_sup})

* ---- the transmit die's quadrature 1 GHz clocks: each an ideal generator (40 ps ramps) into the clock
*      distribution's last buffer (a kit inverter, 1.0 / 2.5 um, on vdd_ck) and 10 fF of wire to the pin;
*      the i pin rises at 0.5 ns + k ns, q 250 ps later, i_b 500 ps, q_b 750 ps
vgi gi 0 pulse({vdd} 0 {480p} {tr_ck} {tr_ck} {500p-tr_ck} 1n)
vgq gq 0 pulse({vdd} 0 {730p} {tr_ck} {tr_ck} {500p-tr_ck} 1n)
vgib gib 0 pulse({vdd} 0 {980p} {tr_ck} {tr_ck} {500p-tr_ck} 1n)
vgqb gqb 0 pulse({vdd} 0 {1230p} {tr_ck} {tr_ck} {500p-tr_ck} 1n)
xmbi_n i gi 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbi_p i gi vdd_ck vdd_ck sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmbq_n q gq 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbq_p q gq vdd_ck vdd_ck sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmbib_n i_b gib 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbib_p i_b gib vdd_ck vdd_ck sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmbqb_n q_b gqb 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbqb_p q_b gqb vdd_ck vdd_ck sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
cw_i i 0 {cw_ck}
cw_q q 0 {cw_ck}
cw_ib i_b 0 {cw_ck}
cw_qb q_b 0 {cw_ck}

* ---- the code lines (the code register's flip-flops, 100 ps edges, behind 1 kOhm): code 0 until
*      t_first, then the code of window w (1..70) from t_first + (w - 1) t_win
* >>> generated by python -m gapcap.clkpi write (do not edit by hand)
vu0p0 u0p0_s 0 pwl(0 {vdd} 72.5000n {vdd} 72.6000n 0 240.5000n 0 240.6000n {vdd} 251.0000n {vdd} 251.1000n 0)
ru0p0 u0p0_s u0p0 1000
vu0p1 u0p1_s 0 pwl(0 0 72.5000n 0 72.6000n {vdd} 128.5000n {vdd} 128.6000n 0 251.0000n 0 251.1000n {vdd} 258.0000n {vdd} 258.1000n 0)
ru0p1 u0p1_s u0p1 1000
vu0p2 u0p2_s 0 pwl(0 0 128.5000n 0 128.6000n {vdd} 184.5000n {vdd} 184.6000n 0 258.0000n 0 258.1000n {vdd})
ru0p2 u0p2_s u0p2 1000
vu0p3 u0p3_s 0 pwl(0 0 184.5000n 0 184.6000n {vdd} 240.5000n {vdd} 240.6000n 0)
ru0p3 u0p3_s u0p3 1000
vu1p0 u1p0_s 0 pwl(0 {vdd} 69.0000n {vdd} 69.1000n 0 237.0000n 0 237.1000n {vdd} 251.0000n {vdd} 251.1000n 0)
ru1p0 u1p0_s u1p0 1000
vu1p1 u1p1_s 0 pwl(0 0 69.0000n 0 69.1000n {vdd} 125.0000n {vdd} 125.1000n 0 251.0000n 0 251.1000n {vdd} 258.0000n {vdd} 258.1000n 0)
ru1p1 u1p1_s u1p1 1000
vu1p2 u1p2_s 0 pwl(0 0 125.0000n 0 125.1000n {vdd} 181.0000n {vdd} 181.1000n 0 258.0000n 0 258.1000n {vdd})
ru1p2 u1p2_s u1p2 1000
vu1p3 u1p3_s 0 pwl(0 0 181.0000n 0 181.1000n {vdd} 237.0000n {vdd} 237.1000n 0)
ru1p3 u1p3_s u1p3 1000
vu2p0 u2p0_s 0 pwl(0 {vdd} 65.5000n {vdd} 65.6000n 0 233.5000n 0 233.6000n {vdd} 251.0000n {vdd} 251.1000n 0)
ru2p0 u2p0_s u2p0 1000
vu2p1 u2p1_s 0 pwl(0 0 65.5000n 0 65.6000n {vdd} 121.5000n {vdd} 121.6000n 0 251.0000n 0 251.1000n {vdd} 258.0000n {vdd} 258.1000n 0)
ru2p1 u2p1_s u2p1 1000
vu2p2 u2p2_s 0 pwl(0 0 121.5000n 0 121.6000n {vdd} 177.5000n {vdd} 177.6000n 0 258.0000n 0 258.1000n {vdd})
ru2p2 u2p2_s u2p2 1000
vu2p3 u2p3_s 0 pwl(0 0 177.5000n 0 177.6000n {vdd} 233.5000n {vdd} 233.6000n 0)
ru2p3 u2p3_s u2p3 1000
vu3p0 u3p0_s 0 pwl(0 {vdd} 62.0000n {vdd} 62.1000n 0 230.0000n 0 230.1000n {vdd} 251.0000n {vdd} 251.1000n 0)
ru3p0 u3p0_s u3p0 1000
vu3p1 u3p1_s 0 pwl(0 0 62.0000n 0 62.1000n {vdd} 118.0000n {vdd} 118.1000n 0 251.0000n 0 251.1000n {vdd} 258.0000n {vdd} 258.1000n 0)
ru3p1 u3p1_s u3p1 1000
vu3p2 u3p2_s 0 pwl(0 0 118.0000n 0 118.1000n {vdd} 174.0000n {vdd} 174.1000n 0 258.0000n 0 258.1000n {vdd})
ru3p2 u3p2_s u3p2 1000
vu3p3 u3p3_s 0 pwl(0 0 174.0000n 0 174.1000n {vdd} 230.0000n {vdd} 230.1000n 0)
ru3p3 u3p3_s u3p3 1000
vu4p0 u4p0_s 0 pwl(0 {vdd} 58.5000n {vdd} 58.6000n 0 226.5000n 0 226.6000n {vdd} 251.0000n {vdd} 251.1000n 0)
ru4p0 u4p0_s u4p0 1000
vu4p1 u4p1_s 0 pwl(0 0 58.5000n 0 58.6000n {vdd} 114.5000n {vdd} 114.6000n 0 251.0000n 0 251.1000n {vdd} 258.0000n {vdd} 258.1000n 0)
ru4p1 u4p1_s u4p1 1000
vu4p2 u4p2_s 0 pwl(0 0 114.5000n 0 114.6000n {vdd} 170.5000n {vdd} 170.6000n 0 258.0000n 0 258.1000n {vdd})
ru4p2 u4p2_s u4p2 1000
vu4p3 u4p3_s 0 pwl(0 0 170.5000n 0 170.6000n {vdd} 226.5000n {vdd} 226.6000n 0)
ru4p3 u4p3_s u4p3 1000
vu5p0 u5p0_s 0 pwl(0 {vdd} 55.0000n {vdd} 55.1000n 0 223.0000n 0 223.1000n {vdd} 251.0000n {vdd} 251.1000n 0)
ru5p0 u5p0_s u5p0 1000
vu5p1 u5p1_s 0 pwl(0 0 55.0000n 0 55.1000n {vdd} 111.0000n {vdd} 111.1000n 0 251.0000n 0 251.1000n {vdd} 258.0000n {vdd} 258.1000n 0)
ru5p1 u5p1_s u5p1 1000
vu5p2 u5p2_s 0 pwl(0 0 111.0000n 0 111.1000n {vdd} 167.0000n {vdd} 167.1000n 0 258.0000n 0 258.1000n {vdd})
ru5p2 u5p2_s u5p2 1000
vu5p3 u5p3_s 0 pwl(0 0 167.0000n 0 167.1000n {vdd} 223.0000n {vdd} 223.1000n 0)
ru5p3 u5p3_s u5p3 1000
vu6p0 u6p0_s 0 pwl(0 {vdd} 51.5000n {vdd} 51.6000n 0 219.5000n 0 219.6000n {vdd} 251.0000n {vdd} 251.1000n 0)
ru6p0 u6p0_s u6p0 1000
vu6p1 u6p1_s 0 pwl(0 0 51.5000n 0 51.6000n {vdd} 107.5000n {vdd} 107.6000n 0 251.0000n 0 251.1000n {vdd} 258.0000n {vdd} 258.1000n 0)
ru6p1 u6p1_s u6p1 1000
vu6p2 u6p2_s 0 pwl(0 0 107.5000n 0 107.6000n {vdd} 163.5000n {vdd} 163.6000n 0)
ru6p2 u6p2_s u6p2 1000
vu6p3 u6p3_s 0 pwl(0 0 163.5000n 0 163.6000n {vdd} 219.5000n {vdd} 219.6000n 0 258.0000n 0 258.1000n {vdd})
ru6p3 u6p3_s u6p3 1000
vu7p0 u7p0_s 0 pwl(0 {vdd} 48.0000n {vdd} 48.1000n 0 216.0000n 0 216.1000n {vdd} 251.0000n {vdd} 251.1000n 0)
ru7p0 u7p0_s u7p0 1000
vu7p1 u7p1_s 0 pwl(0 0 48.0000n 0 48.1000n {vdd} 104.0000n {vdd} 104.1000n 0 251.0000n 0 251.1000n {vdd} 258.0000n {vdd} 258.1000n 0)
ru7p1 u7p1_s u7p1 1000
vu7p2 u7p2_s 0 pwl(0 0 104.0000n 0 104.1000n {vdd} 160.0000n {vdd} 160.1000n 0)
ru7p2 u7p2_s u7p2 1000
vu7p3 u7p3_s 0 pwl(0 0 160.0000n 0 160.1000n {vdd} 216.0000n {vdd} 216.1000n 0 258.0000n 0 258.1000n {vdd})
ru7p3 u7p3_s u7p3 1000
vu8p0 u8p0_s 0 pwl(0 {vdd} 44.5000n {vdd} 44.6000n 0 212.5000n 0 212.6000n {vdd} 251.0000n {vdd} 251.1000n 0)
ru8p0 u8p0_s u8p0 1000
vu8p1 u8p1_s 0 pwl(0 0 44.5000n 0 44.6000n {vdd} 100.5000n {vdd} 100.6000n 0 251.0000n 0 251.1000n {vdd} 258.0000n {vdd} 258.1000n 0)
ru8p1 u8p1_s u8p1 1000
vu8p2 u8p2_s 0 pwl(0 0 100.5000n 0 100.6000n {vdd} 156.5000n {vdd} 156.6000n 0)
ru8p2 u8p2_s u8p2 1000
vu8p3 u8p3_s 0 pwl(0 0 156.5000n 0 156.6000n {vdd} 212.5000n {vdd} 212.6000n 0 258.0000n 0 258.1000n {vdd})
ru8p3 u8p3_s u8p3 1000
vu9p0 u9p0_s 0 pwl(0 {vdd} 41.0000n {vdd} 41.1000n 0 209.0000n 0 209.1000n {vdd} 251.0000n {vdd} 251.1000n 0)
ru9p0 u9p0_s u9p0 1000
vu9p1 u9p1_s 0 pwl(0 0 41.0000n 0 41.1000n {vdd} 97.0000n {vdd} 97.1000n 0 251.0000n 0 251.1000n {vdd} 258.0000n {vdd} 258.1000n 0)
ru9p1 u9p1_s u9p1 1000
vu9p2 u9p2_s 0 pwl(0 0 97.0000n 0 97.1000n {vdd} 153.0000n {vdd} 153.1000n 0)
ru9p2 u9p2_s u9p2 1000
vu9p3 u9p3_s 0 pwl(0 0 153.0000n 0 153.1000n {vdd} 209.0000n {vdd} 209.1000n 0 258.0000n 0 258.1000n {vdd})
ru9p3 u9p3_s u9p3 1000
vu10p0 u10p0_s 0 pwl(0 {vdd} 37.5000n {vdd} 37.6000n 0 205.5000n 0 205.6000n {vdd} 251.0000n {vdd} 251.1000n 0)
ru10p0 u10p0_s u10p0 1000
vu10p1 u10p1_s 0 pwl(0 0 37.5000n 0 37.6000n {vdd} 93.5000n {vdd} 93.6000n 0 251.0000n 0 251.1000n {vdd} 258.0000n {vdd} 258.1000n 0)
ru10p1 u10p1_s u10p1 1000
vu10p2 u10p2_s 0 pwl(0 0 93.5000n 0 93.6000n {vdd} 149.5000n {vdd} 149.6000n 0)
ru10p2 u10p2_s u10p2 1000
vu10p3 u10p3_s 0 pwl(0 0 149.5000n 0 149.6000n {vdd} 205.5000n {vdd} 205.6000n 0 258.0000n 0 258.1000n {vdd})
ru10p3 u10p3_s u10p3 1000
vu11p0 u11p0_s 0 pwl(0 {vdd} 34.0000n {vdd} 34.1000n 0 202.0000n 0 202.1000n {vdd} 251.0000n {vdd} 251.1000n 0)
ru11p0 u11p0_s u11p0 1000
vu11p1 u11p1_s 0 pwl(0 0 34.0000n 0 34.1000n {vdd} 90.0000n {vdd} 90.1000n 0)
ru11p1 u11p1_s u11p1 1000
vu11p2 u11p2_s 0 pwl(0 0 90.0000n 0 90.1000n {vdd} 146.0000n {vdd} 146.1000n 0 251.0000n 0 251.1000n {vdd} 258.0000n {vdd} 258.1000n 0)
ru11p2 u11p2_s u11p2 1000
vu11p3 u11p3_s 0 pwl(0 0 146.0000n 0 146.1000n {vdd} 202.0000n {vdd} 202.1000n 0 258.0000n 0 258.1000n {vdd})
ru11p3 u11p3_s u11p3 1000
vu12p0 u12p0_s 0 pwl(0 {vdd} 30.5000n {vdd} 30.6000n 0 198.5000n 0 198.6000n {vdd} 251.0000n {vdd} 251.1000n 0)
ru12p0 u12p0_s u12p0 1000
vu12p1 u12p1_s 0 pwl(0 0 30.5000n 0 30.6000n {vdd} 86.5000n {vdd} 86.6000n 0)
ru12p1 u12p1_s u12p1 1000
vu12p2 u12p2_s 0 pwl(0 0 86.5000n 0 86.6000n {vdd} 142.5000n {vdd} 142.6000n 0 251.0000n 0 251.1000n {vdd} 258.0000n {vdd} 258.1000n 0)
ru12p2 u12p2_s u12p2 1000
vu12p3 u12p3_s 0 pwl(0 0 142.5000n 0 142.6000n {vdd} 198.5000n {vdd} 198.6000n 0 258.0000n 0 258.1000n {vdd})
ru12p3 u12p3_s u12p3 1000
vu13p0 u13p0_s 0 pwl(0 {vdd} 27.0000n {vdd} 27.1000n 0 195.0000n 0 195.1000n {vdd} 251.0000n {vdd} 251.1000n 0)
ru13p0 u13p0_s u13p0 1000
vu13p1 u13p1_s 0 pwl(0 0 27.0000n 0 27.1000n {vdd} 83.0000n {vdd} 83.1000n 0)
ru13p1 u13p1_s u13p1 1000
vu13p2 u13p2_s 0 pwl(0 0 83.0000n 0 83.1000n {vdd} 139.0000n {vdd} 139.1000n 0 251.0000n 0 251.1000n {vdd} 258.0000n {vdd} 258.1000n 0)
ru13p2 u13p2_s u13p2 1000
vu13p3 u13p3_s 0 pwl(0 0 139.0000n 0 139.1000n {vdd} 195.0000n {vdd} 195.1000n 0 258.0000n 0 258.1000n {vdd})
ru13p3 u13p3_s u13p3 1000
vu14p0 u14p0_s 0 pwl(0 {vdd} 23.5000n {vdd} 23.6000n 0 191.5000n 0 191.6000n {vdd} 251.0000n {vdd} 251.1000n 0)
ru14p0 u14p0_s u14p0 1000
vu14p1 u14p1_s 0 pwl(0 0 23.5000n 0 23.6000n {vdd} 79.5000n {vdd} 79.6000n 0)
ru14p1 u14p1_s u14p1 1000
vu14p2 u14p2_s 0 pwl(0 0 79.5000n 0 79.6000n {vdd} 135.5000n {vdd} 135.6000n 0 251.0000n 0 251.1000n {vdd} 258.0000n {vdd} 258.1000n 0)
ru14p2 u14p2_s u14p2 1000
vu14p3 u14p3_s 0 pwl(0 0 135.5000n 0 135.6000n {vdd} 191.5000n {vdd} 191.6000n 0 258.0000n 0 258.1000n {vdd})
ru14p3 u14p3_s u14p3 1000
vu15p0 u15p0_s 0 pwl(0 {vdd} 20.0000n {vdd} 20.1000n 0 188.0000n 0 188.1000n {vdd} 251.0000n {vdd} 251.1000n 0)
ru15p0 u15p0_s u15p0 1000
vu15p1 u15p1_s 0 pwl(0 0 20.0000n 0 20.1000n {vdd} 76.0000n {vdd} 76.1000n 0)
ru15p1 u15p1_s u15p1 1000
vu15p2 u15p2_s 0 pwl(0 0 76.0000n 0 76.1000n {vdd} 132.0000n {vdd} 132.1000n 0 251.0000n 0 251.1000n {vdd} 258.0000n {vdd} 258.1000n 0)
ru15p2 u15p2_s u15p2 1000
vu15p3 u15p3_s 0 pwl(0 0 132.0000n 0 132.1000n {vdd} 188.0000n {vdd} 188.1000n 0 258.0000n 0 258.1000n {vdd})
ru15p3 u15p3_s u15p3 1000
* <<< generated

xdut i i_b q q_b
+ u0p0 u0p1 u0p2 u0p3 u1p0 u1p1 u1p2 u1p3 u2p0 u2p1 u2p2 u2p3 u3p0 u3p1 u3p2 u3p3
+ u4p0 u4p1 u4p2 u4p3 u5p0 u5p1 u5p2 u5p3 u6p0 u6p1 u6p2 u6p3 u7p0 u7p1 u7p2 u7p3
+ u8p0 u8p1 u8p2 u8p3 u9p0 u9p1 u9p2 u9p3 u10p0 u10p1 u10p2 u10p3 u11p0 u11p1 u11p2 u11p3
+ u12p0 u12p1 u12p2 u12p3 u13p0 u13p1 u13p2 u13p3 u14p0 u14p1 u14p2 u14p3 u15p0 u15p1 u15p2 u15p3
+ out out_b vdd_pi 0 clkpi
* ---- its load as clk_tx has it: predrv, capdrv on the long route's codes (cs = 12, gm = 6), each line
*      side as its lumped equivalent (1.85 pF), rxterm (rl = 4) at the far end
xpd out out_b pd_p pd_n vdd_cl 0 predrv
xcd pd_p pd_n lo lo hi hi lo hi hi lo tx_p tx_n vdd_cl 0 capdrv
cl_p tx_p 0 1.85p
cl_n tx_n 0 1.85p
xrt tx_p tx_n lo lo hi vdd_rx 0 rxterm
.options reltol=5e-3 abstol=1e-12 vntol=1e-6 method=trap

.control
set num_threads=1                                  $ one thread a run
save i out out_b i(vpi)
let tstop = t_first + last_win*t_win + 1n
set tst = "$&tstop"
tran 2p $tst 0 20p
let vh = vdd_c/2
let dsum = 0
let w = 0
let dprev = 0
let dp0 = 0
let smin = 1
let smax = -1
let mono = 1
let dutmin = 1
let dutmax = 0
let skmax = 0
while w le last_win
  if w eq 0
    let tsw = 16n
  else
    let tsw = t_first + (w - 1)*t_win
  end
  $ the first i rising crossing t_settle after the switch (its edge mixes wholly at the new code), then
  $ out rising from that crossing plus the code before's delay less 150 ps (code 0: plus 200 ps)
  let t0 = tsw + t_settle
  meas tran tir when v(i)=$&vh rise=1 td=$&t0
  meas tran tif when v(i)=$&vh fall=1 td=$&tir
  if w eq 0
    let to0 = tir + 200p
  else
    let to0 = tir + dprev - 150p
  end
  meas tran tor when v(out)=$&vh rise=1 td=$&to0
  meas tran tof when v(out)=$&vh fall=1 td=$&tor
  let tb0 = tor - 200p
  meas tran tobf when v(out_b)=$&vh fall=1 td=$&tb0
  let tb1 = tof - 200p
  meas tran tobr when v(out_b)=$&vh rise=1 td=$&tb1
  let d = tor - tir
  let db = tobr - tif
  $ duty: out's high time over the clock's period (1 ns, the source's)
  let duty = (tof - tor)/1n
  let sk = abs(tor - tobf)
  if abs(tof - tobr) gt sk
    let sk = abs(tof - tobr)
  end
  let dps = d*1e12
  let dbps = db*1e12
  let skps = sk*1e12
  let dutp = duty*100
  $ the code of this window (as gapcap.clkpi's TB_CODES)
  let code = w
  if w gt 63
    let code = 0
  end
  if w eq 67 or w eq 68
    let code = 21
  end
  if w eq 69 or w eq 70
    let code = 42
  end
  set cl = "$&code"
  if w lt 64
    echo "t_pi_ps_$cl = $&dps"
    echo "t_pib_ps_$cl = $&dbps"
    echo "duty_pct_$cl = $&dutp"
    echo "skew_ps_$cl = $&skps"
    if w gt 0
      let st = d - dprev
      let stps = st*1e12
      echo "step_ps_$cl = $&stps"
      if st lt smin
        let smin = st
      end
      if st gt smax
        let smax = st
      end
      if st le 0
        let mono = 0
      end
    end
    if w eq 21
      let d21 = d
    end
    if w eq 42
      let d42 = d
    end
  end
  if w eq 64
    $ 63 -> 0: the phase moves one step on, into the next period
    $ read against the same i edge as code 63's: code 0 one period on (printed less that period)
    let dm = dps - 1000
    let dbm = dbps - 1000
    echo "t_pi_ps_0_end = $&dm"
    echo "t_pib_ps_0_end = $&dbm"
    let st = d - dprev
    let stps = st*1e12
    echo "step_ps_wrap = $&stps"
    if st lt smin
      let smin = st
    end
    if st gt smax
      let smax = st
    end
    if st le 0
      let mono = 0
    end
    let d_last = d
  end
  if w lt 65
    if duty lt dutmin
      let dutmin = duty
    end
    if duty gt dutmax
      let dutmax = duty
    end
    if sk gt skmax
      let skmax = sk
    end
  end
  if w eq 0
    let dp0 = d
  end
  if w eq 65
    let dsp0 = d
  end
  if w eq 66
    let sens = (dsp0 - d)/(2*dv_sup)*1e9
    echo "sup_ps_per_mv_c0 = $&sens"
  end
  if w eq 67
    let dsp0 = d
  end
  if w eq 68
    let sens = (dsp0 - d)/(2*dv_sup)*1e9
    echo "sup_ps_per_mv_c21 = $&sens"
  end
  if w eq 69
    let dsp0 = d
  end
  if w eq 70
    let sens = (dsp0 - d)/(2*dv_sup)*1e9
    echo "sup_ps_per_mv_c42 = $&sens"
  end
  $ clkpi's energy over two whole periods of the window, at codes 0 and 32
  if w eq 0 or w eq 32
    let te0 = tsw + 1n
    if w eq 0
      let te0 = 17n
    end
    let te1 = te0 + 2n
    meas tran qpi integ i(vpi) from=$&te0 to=$&te1
    let epi = -qpi*vdd_c/2*1e12
    if w eq 0
      echo "e_pi_pj_per_ns_c0 = $&epi"
    else
      echo "e_pi_pj_per_ns_c32 = $&epi"
    end
    unlet qpi
  end
  $ the next window's edge is searched from this code's delay (windows 65.. from code 0, 21, 42's)
  let dprev = d
  if w eq 64 or w eq 66
    let dprev = dp0
  end
  if w eq 66
    let dprev = d21
  end
  if w eq 68
    let dprev = d42
  end
  unlet tor tir tif tof tobf tobr
  let w = w + 1
end
let sminps = smin*1e12
let smaxps = smax*1e12
let smean = (d_last - dp0)/64*1e12
let dp0ps = dp0*1e12
let dutminp = dutmin*100
let dutmaxp = dutmax*100
let skmaxps = skmax*1e12
echo "step_min_ps = $&sminps"
echo "step_max_ps = $&smaxps"
echo "step_mean_ps = $&smean"
echo "monotonic = $&mono"
echo "dly_i_to_out_ps_c0 = $&dp0ps"
echo "duty_min_pct = $&dutminp"
echo "duty_max_pct = $&dutmaxp"
echo "skew_max_ps = $&skmaxps"
rusage all
echo "clkpi_tb_done = 1"
.endc
.end
