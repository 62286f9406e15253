* capdrv_tb -- capacitive driver step response (flatness), DC level, idle state and energy, lumped line: run with  python -m gapcap.runbench benches/capdrv_tb.sp --corner typical
* What is measured: capdrv (xdut_long, xdut_short) driven by its predriver from the bench data
*   (PWL at {vdd}, 30 ps ramps, behind 100 ohm), each side loaded by the route's capacitance as one
*   lumped capacitor (so that the line's ringing does not hide the driver's own response) and by
*   rxterm with a 5 fF slicer input:
*     long:  C = 1.86 pF a side (8 mm x 0.195 pF/mm + 2 x 150 fF), cs = 12, gm = 6, rl = 4
*     short: C = 0.69 pF a side (2 mm x 0.195 pF/mm + 2 x 150 fF), cs = 6, gm = 5, rl = 3
*   Data: 0 from the operating point, one rising edge at 2 ns, 1 for 100 ns (200 UI), falling
*   edge at 102 ns, 0 until 122 ns. A third copy (xdut_idle) has idle = 1 with every code bit on
*   (cs = 15, gm = 7) and gets a 1010 pattern at 2 Gb/s from 2 ns to 12 ns.
* Printed (differential vdiff = v(tx_p) - v(tx_n); _long / _short):
*   dc_mv      |vdiff| at the operating point (data static: the Gm/RL level, vdd*G*RL/(1+G*RL))
*   hf_mv      half the step of vdiff over the rising edge (from the operating point to 1 UI
*              after the edge): the charge-sharing level, vdd*Cs/(Cs+Cwire) per side, that an eye
*              of random data shows around its mean
*   first_mv   vdiff 1 UI after the rising edge (= 2 hf_mv - dc_mv: the first bit after a long run)
*   lvl32_mv   vdiff 32 UI after the rising edge (after 32 equal bits)
*   lvl200_mv  vdiff 199 UI after the rising edge
*   flat_pct   100 x dc_mv / hf_mv (100: Cs/Gm = RL*Cwire exactly; < 100: the DC level is lower than
*              the edge's, a droop after long runs; > 100: the level grows after the edge)
*   cm_mv      common mode at the operating point
*   ecd_fj / epd_fj  energy per transition (both sides) from capdrv's and predrv's supplies,
*              mean of the rising and the falling edge (windows of 1 ns from each edge)
*   istat_ua   capdrv's supply current with static data (the Gm's DC current, both sides)
*   idle_vpp_mv  peak-to-peak vdiff of the idle copy while its data toggles (should be ~0)
*   idle_cm_mv   its common mode (rxterm's level with no Gm)
*   idle_dev_mv  largest deviation of either idle line side from its rest level while the data
*              toggles (no charge reaches the line: glitches through the gate capacitances only)
* Good: flat_pct within ~10% of 100 at typical; idle_vpp_mv and idle_dev_mv < 1 (the line at rest
*   while the data toggles).
.param cs_long=12 gm_long=6 rl_long=4 cs_short=6 gm_short=5 rl_short=3
.param cw_long_pf=1.86 cw_short_pf=0.69
.include spice/predrv.spice
.include spice/capdrv.spice
.include spice/rxterm.spice
.options noinit
vcd_l vdd_cd_l 0 {vdd}
vpd_l vdd_pd_l 0 {vdd}
vcd_s vdd_cd_s 0 {vdd}
vpd_s vdd_pd_s 0 {vdd}
vcd_i vdd_cd_i 0 {vdd}
vpd_i vdd_pd_i 0 {vdd}
vrx vdd_rx 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
* --- codes (static), bit k of a code = floor(c/2^k) - 2 floor(c/2^(k+1))
vcs0_l cs0_l 0 {vdd*(floor(cs_long/1)-2*floor(cs_long/2))}
vcs1_l cs1_l 0 {vdd*(floor(cs_long/2)-2*floor(cs_long/4))}
vcs2_l cs2_l 0 {vdd*(floor(cs_long/4)-2*floor(cs_long/8))}
vcs3_l cs3_l 0 {vdd*(floor(cs_long/8)-2*floor(cs_long/16))}
vgm0_l gm0_l 0 {vdd*(floor(gm_long/1)-2*floor(gm_long/2))}
vgm1_l gm1_l 0 {vdd*(floor(gm_long/2)-2*floor(gm_long/4))}
vgm2_l gm2_l 0 {vdd*(floor(gm_long/4)-2*floor(gm_long/8))}
vrl0_l rl0_l 0 {vdd*(floor(rl_long/1)-2*floor(rl_long/2))}
vrl1_l rl1_l 0 {vdd*(floor(rl_long/2)-2*floor(rl_long/4))}
vrl2_l rl2_l 0 {vdd*(floor(rl_long/4)-2*floor(rl_long/8))}
vcs0_s cs0_s 0 {vdd*(floor(cs_short/1)-2*floor(cs_short/2))}
vcs1_s cs1_s 0 {vdd*(floor(cs_short/2)-2*floor(cs_short/4))}
vcs2_s cs2_s 0 {vdd*(floor(cs_short/4)-2*floor(cs_short/8))}
vcs3_s cs3_s 0 {vdd*(floor(cs_short/8)-2*floor(cs_short/16))}
vgm0_s gm0_s 0 {vdd*(floor(gm_short/1)-2*floor(gm_short/2))}
vgm1_s gm1_s 0 {vdd*(floor(gm_short/2)-2*floor(gm_short/4))}
vgm2_s gm2_s 0 {vdd*(floor(gm_short/4)-2*floor(gm_short/8))}
vrl0_s rl0_s 0 {vdd*(floor(rl_short/1)-2*floor(rl_short/2))}
vrl1_s rl1_s 0 {vdd*(floor(rl_short/2)-2*floor(rl_short/4))}
vrl2_s rl2_s 0 {vdd*(floor(rl_short/4)-2*floor(rl_short/8))}
* --- data: one step up at 2 ns and down at 102 ns; the idle copy gets 1010 from 2 ns to 12 ns
vdat dat_src 0 pwl(0 0 1985p 0 2015p {vdd} 101985p {vdd} 102015p 0)
vdatb datb_src 0 pwl(0 {vdd} 1985p {vdd} 2015p 0 101985p 0 102015p {vdd})
vclk clk_src 0 pulse(0 {vdd} 1985p 30p 30p 470p 1000p 10)
vclkb clkb_src 0 pulse({vdd} 0 1985p 30p 30p 470p 1000p 10)
rs_l dat_src din_l 100
rsb_l datb_src dinb_l 100
rs_s dat_src din_s 100
rsb_s datb_src dinb_s 100
rs_i clk_src din_i 100
rsb_i clkb_src dinb_i 100
* --- long route load
xpd_l din_l dinb_l pd_p_l pd_n_l vdd_pd_l 0 predrv
xdut_long pd_p_l pd_n_l cs0_l cs1_l cs2_l cs3_l gm0_l gm1_l gm2_l lo tx_p_l tx_n_l vdd_cd_l 0 capdrv
cw_p_l tx_p_l 0 {cw_long_pf*1p}
cw_n_l tx_n_l 0 {cw_long_pf*1p}
xrt_l tx_p_l tx_n_l rl0_l rl1_l rl2_l vdd_rx 0 rxterm
cslc_p_l tx_p_l 0 5f
cslc_n_l tx_n_l 0 5f
* --- short route load
xpd_s din_s dinb_s pd_p_s pd_n_s vdd_pd_s 0 predrv
xdut_short pd_p_s pd_n_s cs0_s cs1_s cs2_s cs3_s gm0_s gm1_s gm2_s lo tx_p_s tx_n_s vdd_cd_s 0 capdrv
cw_p_s tx_p_s 0 {cw_short_pf*1p}
cw_n_s tx_n_s 0 {cw_short_pf*1p}
xrt_s tx_p_s tx_n_s rl0_s rl1_s rl2_s vdd_rx 0 rxterm
cslc_p_s tx_p_s 0 5f
cslc_n_s tx_n_s 0 5f
* --- idle copy: every code bit on, idle = 1, long-route load
xpd_i din_i dinb_i pd_p_i pd_n_i vdd_pd_i 0 predrv
xdut_idle pd_p_i pd_n_i hi hi hi hi hi hi hi hi tx_p_i tx_n_i vdd_cd_i 0 capdrv
cw_p_i tx_p_i 0 {cw_long_pf*1p}
cw_n_i tx_n_i 0 {cw_long_pf*1p}
xrt_i tx_p_i tx_n_i lo lo hi vdd_rx 0 rxterm
.tran 5p 122n 0 20p
.control
set num_threads=1                                 $ one thread a run
op
let vd0_l = v(tx_p_l) - v(tx_n_l)
let vd0_s = v(tx_p_s) - v(tx_n_s)
let dc_mv_long = abs(v(tx_p_l) - v(tx_n_l))*1e3
let dc_mv_short = abs(v(tx_p_s) - v(tx_n_s))*1e3
let cm_mv_long = (v(tx_p_l) + v(tx_n_l))/2*1e3
let cm_mv_short = (v(tx_p_s) + v(tx_n_s))/2*1e3
let istat_ua_long = -i(vcd_l)*1e6
let istat_ua_short = -i(vcd_s)*1e6
let idle_cm_mv = (v(tx_p_i) + v(tx_n_i))/2*1e3
let rest_p = v(tx_p_i)
let rest_n = v(tx_n_i)
echo "dc_mv_long = $&dc_mv_long"
echo "dc_mv_short = $&dc_mv_short"
echo "cm_mv_long = $&cm_mv_long"
echo "cm_mv_short = $&cm_mv_short"
echo "istat_ua_long = $&istat_ua_long"
echo "istat_ua_short = $&istat_ua_short"
echo "idle_cm_mv = $&idle_cm_mv"
run
let vd_l = v(tx_p_l) - v(tx_n_l)
let vd_s = v(tx_p_s) - v(tx_n_s)
let vd_i = v(tx_p_i) - v(tx_n_i)
meas tran hf_l find vd_l at=2.5n
meas tran hf_s find vd_s at=2.5n
meas tran l32_l find vd_l at=18n
meas tran l32_s find vd_s at=18n
meas tran l200_l find vd_l at=101.5n
meas tran l200_s find vd_s at=101.5n
meas tran imax max vd_i from=2n to=12n
meas tran imin min vd_i from=2n to=12n
let pcd_l = -i(vcd_l)*v(vdd_cd_l)
let ppd_l = -i(vpd_l)*v(vdd_pd_l)
let pcd_s = -i(vcd_s)*v(vdd_cd_s)
let ppd_s = -i(vpd_s)*v(vdd_pd_s)
meas tran ecr_l integ pcd_l from=1.9n to=2.9n
meas tran ecf_l integ pcd_l from=101.9n to=102.9n
meas tran epr_l integ ppd_l from=1.9n to=2.9n
meas tran epf_l integ ppd_l from=101.9n to=102.9n
meas tran ecr_s integ pcd_s from=1.9n to=2.9n
meas tran ecf_s integ pcd_s from=101.9n to=102.9n
meas tran epr_s integ ppd_s from=1.9n to=2.9n
meas tran epf_s integ ppd_s from=101.9n to=102.9n
let dev_p = abs(v(tx_p_i) - op1.rest_p)
let dev_n = abs(v(tx_n_i) - op1.rest_n)
meas tran devp max dev_p from=2n to=12n
meas tran devn max dev_n from=2n to=12n
let first_mv_long = hf_l*1e3
let first_mv_short = hf_s*1e3
let hf_mv_long = (hf_l - op1.vd0_l)/2*1e3
let hf_mv_short = (hf_s - op1.vd0_s)/2*1e3
let lvl32_mv_long = l32_l*1e3
let lvl32_mv_short = l32_s*1e3
let lvl200_mv_long = l200_l*1e3
let lvl200_mv_short = l200_s*1e3
let flat_pct_long = 100*op1.dc_mv_long/hf_mv_long
let flat_pct_short = 100*op1.dc_mv_short/hf_mv_short
let ecd_fj_long = (ecr_l + ecf_l)/2*1e15
let epd_fj_long = (epr_l + epf_l)/2*1e15
let ecd_fj_short = (ecr_s + ecf_s)/2*1e15
let epd_fj_short = (epr_s + epf_s)/2*1e15
let idle_vpp_mv = (imax - imin)*1e3
let idle_dev_mv = devp*1e3
if devn > devp
  let idle_dev_mv = devn*1e3
end
echo "hf_mv_long = $&hf_mv_long"
echo "first_mv_long = $&first_mv_long"
echo "lvl32_mv_long = $&lvl32_mv_long"
echo "lvl200_mv_long = $&lvl200_mv_long"
echo "flat_pct_long = $&flat_pct_long"
echo "hf_mv_short = $&hf_mv_short"
echo "first_mv_short = $&first_mv_short"
echo "lvl32_mv_short = $&lvl32_mv_short"
echo "lvl200_mv_short = $&lvl200_mv_short"
echo "flat_pct_short = $&flat_pct_short"
echo "ecd_fj_long = $&ecd_fj_long"
echo "epd_fj_long = $&epd_fj_long"
echo "ecd_fj_short = $&ecd_fj_short"
echo "epd_fj_short = $&epd_fj_short"
echo "idle_vpp_mv = $&idle_vpp_mv"
echo "idle_dev_mv = $&idle_dev_mv"
.endc
.end
