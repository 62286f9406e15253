* driver_line_tb -- predrv + capdrv + pads + channel + pads + rxterm, long (8 mm) and short (2 mm) routes, PRBS with 32-bit runs: run with  python -m gapcap.runbench benches/driver_line_tb.sp --corner typical
* What is measured: the transmit chain of one data bit with both routes side by side (two copies
*   driven by the same pattern through their own sources): predrv -> capdrv -> tx pads -> channel ->
*   rx pads -> rxterm, each rxterm node loaded by a slicer input (5 fF a side). Pattern at 2 Gb/s
*   (UI = 500 ps, bits from t = 1 ns): 40 bits of PRBS7 (x^7 + x^6 + 1, seed 0x5A), a 0, 32 ones, a 0, 36 PRBS7
*   bits, a 1, 32 zeros, a 1, 24 PRBS7 bits; 168 bits (listed below in the compose line).
* Source: a PWL at {vdd} with 30 ps ramps behind 100 ohm into predrv in and its complement into in_b.
* Route: the project's channel (spice/channel.spice, len_mm = 8 and 2) between four pads
*   (spice/pad.spice, 150 fF each at the line's DC level, ESD rail vdd_pad) per pair. The
*   neighbouring pair of each route is quiet, held at the DC level by pads and a receiver load at
*   both ends. Cwire per side
*   (line C' 0.195 pF/mm at DC + 2 pads + slicer 5 fF + the blocks' wiring and devices, ~35 fF;
*   disabled Cs not included): long ~1.90 pF (n side +0.15 pF of coupling to the neighbour),
*   short ~0.74 pF (+0.04 pF).
* Codes (binary): long cs = 12, gm = 6, rl = 4; short cs = 6, gm = 5, rl = 3 (docs/driver.md).
* Printed (per route, _long / _short; differential = v(rx_p) - v(rx_n) at the rxterm node):
*   cid_mv        smaller |vdiff| at the centre of the 32nd bit of the two runs (after 32 equal bits)
*   level_mv      the same figure again (level_long_mv, level_short_mv), under the names of the
*                 specification's rows on the level after 32 equal bits
*   cid1_mv/cid0_mv  the same for the run of ones / for the run of zeros (each as a magnitude)
*   peak_mv       largest |vdiff| in the first bit of the two runs (the transition peak, ringing
*                 of the line included)
*   first_mv      smaller |vdiff| at the best phase in the first bit of the two runs (what a slicer
*                 sees right after the transition)
*   flat_pct      100 x cid_mv / first_mv (100 = flat; below 100 = droop: the DC level is lower than
*                 the level right after the edge, Gm*RL < Cs/Cwire; above 100 = Gm*RL too large;
*                 on the long route the first bit still carries some of the line's ringing)
*   delay_ps      source edge (50%) to the receiver's zero crossing, into the run of ones
*   eye_mv        eye height at the best sampling phase: min vdiff over ones - max vdiff over zeros
*                 (bits 4..167, phases -100..+495 ps around the crossing in 5 ps steps; the best
*                 phase is the middle of the phases within 5% of the largest eye)
*   vmin_mv       crude eye: min over bits of sign(bit) x vdiff at the best phase (half the eye)
*   phase_ps      that best phase, after the receiver's crossing
*   eye_w_ps      eye width at the zero threshold: 5 ps x the number of phases at which every one
*                 is > 0 and every zero < 0
*   cm_mv         common mode at the rxterm node (mean of rx_p, rx_n at the end of the run of ones)
*   energy_fj     energy per bit from the transmit supply (predrv + capdrv) over 36 PRBS bits (21
*                 transitions: transition density 0.58), fJ; etrans_fj the same per transition
*   prx_uw        rxterm static power (its own supply, mean over the run), uW
* Good: long eye_mv >= 200, cid_mv >= 100 and flat_pct near 100; short eye_mv >= 150.
.param cs_long=12 gm_long=6 rl_long=4 cs_short=6 gm_short=5 rl_short=3
.include spice/predrv.spice
.include spice/capdrv.spice
.include spice/rxterm.spice
.include spice/pad.spice
.include spice/channel.spice

* --- supplies: one per group so each current is read alone
vtx_l vdd_tx_l 0 {vdd}
vtx_s vdd_tx_s 0 {vdd}
vrx_l vdd_rx_l 0 {vdd}
vrx_s vdd_rx_s 0 {vdd}
vagg vdd_agg 0 {vdd}
vpad vdd_pad 0 {vdd}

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
vidle idle 0 0

* --- data: PWL with 30 ps ramps behind 100 ohm, true and complement
vdat dat_src 0 pwl(
+ 0p {vdd} 1985p {vdd} 2015p 0 2485p 0 2515p {vdd} 4485p {vdd} 4515p 0 4985p 0
+ 5015p {vdd} 5985p {vdd} 6015p 0 7485p 0 7515p {vdd} 8485p {vdd} 8515p 0 8985p 0
+ 9015p {vdd} 9485p {vdd} 9515p 0 10485p 0 10515p {vdd} 10985p {vdd} 11015p 0 11485p 0
+ 11515p {vdd} 12985p {vdd} 13015p 0 13485p 0 13515p {vdd} 14985p {vdd} 15015p 0 15985p 0
+ 16015p {vdd} 16985p {vdd} 17015p 0 17985p 0 18015p {vdd} 18485p {vdd} 18515p 0 18985p 0
+ 19015p {vdd} 19485p {vdd} 19515p 0 19985p 0 20015p {vdd} 20485p {vdd} 20515p 0 21485p 0
+ 21515p {vdd} 37485p {vdd} 37515p 0 37985p 0 38015p {vdd} 41485p {vdd} 41515p 0 44485p 0
+ 44515p {vdd} 44985p {vdd} 45015p 0 47485p 0 47515p {vdd} 48485p {vdd} 48515p 0 50485p 0
+ 50515p {vdd} 50985p {vdd} 51015p 0 51485p 0 51515p {vdd} 51985p {vdd} 52015p 0 53485p 0
+ 53515p {vdd} 55485p {vdd} 55515p 0 55985p 0 56015p {vdd} 56485p {vdd} 56515p 0 72485p 0
+ 72515p {vdd} 72985p {vdd} 73015p 0 73485p 0 73515p {vdd} 73985p {vdd} 74015p 0 75485p 0
+ 75515p {vdd} 75985p {vdd} 76015p 0 76485p 0 76515p {vdd} 77485p {vdd} 77515p 0 78485p 0
+ 78515p {vdd} 79985p {vdd} 80015p 0 80485p 0 80515p {vdd} 80985p {vdd} 81015p 0 81485p 0
+ 81515p {vdd} 81985p {vdd} 82015p 0 82985p 0 83015p {vdd}
+ )
vdatb datb_src 0 pwl(
+ 0p 0 1985p 0 2015p {vdd} 2485p {vdd} 2515p 0 4485p 0 4515p {vdd} 4985p {vdd}
+ 5015p 0 5985p 0 6015p {vdd} 7485p {vdd} 7515p 0 8485p 0 8515p {vdd} 8985p {vdd}
+ 9015p 0 9485p 0 9515p {vdd} 10485p {vdd} 10515p 0 10985p 0 11015p {vdd} 11485p {vdd}
+ 11515p 0 12985p 0 13015p {vdd} 13485p {vdd} 13515p 0 14985p 0 15015p {vdd} 15985p {vdd}
+ 16015p 0 16985p 0 17015p {vdd} 17985p {vdd} 18015p 0 18485p 0 18515p {vdd} 18985p {vdd}
+ 19015p 0 19485p 0 19515p {vdd} 19985p {vdd} 20015p 0 20485p 0 20515p {vdd} 21485p {vdd}
+ 21515p 0 37485p 0 37515p {vdd} 37985p {vdd} 38015p 0 41485p 0 41515p {vdd} 44485p {vdd}
+ 44515p 0 44985p 0 45015p {vdd} 47485p {vdd} 47515p 0 48485p 0 48515p {vdd} 50485p {vdd}
+ 50515p 0 50985p 0 51015p {vdd} 51485p {vdd} 51515p 0 51985p 0 52015p {vdd} 53485p {vdd}
+ 53515p 0 55485p 0 55515p {vdd} 55985p {vdd} 56015p 0 56485p 0 56515p {vdd} 72485p {vdd}
+ 72515p 0 72985p 0 73015p {vdd} 73485p {vdd} 73515p 0 73985p 0 74015p {vdd} 75485p {vdd}
+ 75515p 0 75985p 0 76015p {vdd} 76485p {vdd} 76515p 0 77485p 0 77515p {vdd} 78485p {vdd}
+ 78515p 0 79985p 0 80015p {vdd} 80485p {vdd} 80515p 0 80985p 0 81015p {vdd} 81485p {vdd}
+ 81515p 0 81985p 0 82015p {vdd} 82985p {vdd} 83015p 0
+ )
rs_l dat_src din_l 100
rsb_l datb_src dinb_l 100
rs_s dat_src din_s 100
rsb_s datb_src dinb_s 100

* --- long route (8 mm)
xpd_l din_l dinb_l pd_p_l pd_n_l vdd_tx_l 0 predrv
xdut_long pd_p_l pd_n_l cs0_l cs1_l cs2_l cs3_l gm0_l gm1_l gm2_l idle tx_p_l tx_n_l vdd_tx_l 0 capdrv
xpad_tp_l bump_tp_l tx_p_l vdd_pad 0 pad
xpad_tn_l bump_tn_l tx_n_l vdd_pad 0 pad
xch_l bump_tp_l bump_tn_l bump_rp_l bump_rn_l agg_a_p_l agg_a_n_l agg_b_p_l agg_b_n_l 0 channel len_mm=8
xpad_rp_l bump_rp_l rx_p_l vdd_pad 0 pad
xpad_rn_l bump_rn_l rx_n_l vdd_pad 0 pad
xrt_l rx_p_l rx_n_l rl0_l rl1_l rl2_l vdd_rx_l 0 rxterm
cslc_p_l rx_p_l 0 5f
cslc_n_l rx_n_l 0 5f
* quiet neighbour pair: pads and a receiver load at both ends (held at the DC level)
xpad_gtp_l agg_a_p_l agg_core_a_p_l vdd_pad 0 pad
xpad_gtn_l agg_a_n_l agg_core_a_n_l vdd_pad 0 pad
xpad_grp_l agg_b_p_l agg_core_b_p_l vdd_pad 0 pad
xpad_grn_l agg_b_n_l agg_core_b_n_l vdd_pad 0 pad
xrt_ga_l agg_core_a_p_l agg_core_a_n_l rl0_l rl1_l rl2_l vdd_agg 0 rxterm
xrt_gb_l agg_core_b_p_l agg_core_b_n_l rl0_l rl1_l rl2_l vdd_agg 0 rxterm

* --- short route (2 mm)
xpd_s din_s dinb_s pd_p_s pd_n_s vdd_tx_s 0 predrv
xdut_short pd_p_s pd_n_s cs0_s cs1_s cs2_s cs3_s gm0_s gm1_s gm2_s idle tx_p_s tx_n_s vdd_tx_s 0 capdrv
xpad_tp_s bump_tp_s tx_p_s vdd_pad 0 pad
xpad_tn_s bump_tn_s tx_n_s vdd_pad 0 pad
xch_s bump_tp_s bump_tn_s bump_rp_s bump_rn_s agg_a_p_s agg_a_n_s agg_b_p_s agg_b_n_s 0 channel len_mm=2
xpad_rp_s bump_rp_s rx_p_s vdd_pad 0 pad
xpad_rn_s bump_rn_s rx_n_s vdd_pad 0 pad
xrt_s rx_p_s rx_n_s rl0_s rl1_s rl2_s vdd_rx_s 0 rxterm
cslc_p_s rx_p_s 0 5f
cslc_n_s rx_n_s 0 5f
* quiet neighbour pair: pads and a receiver load at both ends (held at the DC level)
xpad_gtp_s agg_a_p_s agg_core_a_p_s vdd_pad 0 pad
xpad_gtn_s agg_a_n_s agg_core_a_n_s vdd_pad 0 pad
xpad_grp_s agg_b_p_s agg_core_b_p_s vdd_pad 0 pad
xpad_grn_s agg_b_n_s agg_core_b_n_s vdd_pad 0 pad
xrt_ga_s agg_core_a_p_s agg_core_a_n_s rl0_s rl1_s rl2_s vdd_agg 0 rxterm
xrt_gb_s agg_core_b_p_s agg_core_b_n_s rl0_s rl1_s rl2_s vdd_agg 0 rxterm

.options noinit
.tran 5p 86000p 0 5p

.control
set num_threads=1                                 $ one thread a run
run
$ --- energy and static power (before linearize; i(v) into the + node is negative when sourcing)
let ptx_l = -i(vtx_l)*v(vdd_tx_l)
let ptx_s = -i(vtx_s)*v(vdd_tx_s)
let prx_l = -i(vrx_l)*v(vdd_rx_l)
let prx_s = -i(vrx_s)*v(vdd_rx_s)
meas tran e_l integ ptx_l from=3000p to=21000p
meas tran e_s integ ptx_s from=3000p to=21000p
meas tran prxa_l avg prx_l from=3000p to=21000p
meas tran prxa_s avg prx_s from=3000p to=21000p
let energy_fj_long = e_l/36*1e15
let energy_fj_short = e_s/36*1e15
let etrans_fj_long = e_l/21*1e15
let etrans_fj_short = e_s/21*1e15
let prx_uw_long = prxa_l*1e6
let prx_uw_short = prxa_s*1e6
$ --- transition peaks: the first bit of each run (window at the receiver: +0..+1 UI after the delay)
let vd_l = v(rx_p_l) - v(rx_n_l)
let vd_s = v(rx_p_s) - v(rx_n_s)
let cm_l = (v(rx_p_l) + v(rx_n_l))/2
let cm_s = (v(rx_p_s) + v(rx_n_s))/2
meas tran pk1_l max vd_l from=21500p to=22150p
meas tran pk0_l min vd_l from=56500p to=57150p
meas tran pk1_s max vd_s from=21500p to=22150p
meas tran pk0_s min vd_s from=56500p to=57150p
meas tran cma_l find cm_l at=37250p
meas tran cma_s find cm_s at=37250p
let peak_mv_long = pk1_l*1e3
if -pk0_l*1e3 > peak_mv_long
  let peak_mv_long = -pk0_l*1e3
end
let peak_mv_short = pk1_s*1e3
if -pk0_s*1e3 > peak_mv_short
  let peak_mv_short = -pk0_s*1e3
end
let cm_mv_long = cma_l*1e3
let cm_mv_short = cma_s*1e3
echo "peak_mv_long = $&peak_mv_long"
echo "peak_mv_short = $&peak_mv_short"
echo "cm_mv_long = $&cm_mv_long"
echo "cm_mv_short = $&cm_mv_short"
echo "energy_fj_long = $&energy_fj_long"
echo "etrans_fj_long = $&etrans_fj_long"
echo "prx_uw_long = $&prx_uw_long"
echo "energy_fj_short = $&energy_fj_short"
echo "etrans_fj_short = $&etrans_fj_short"
echo "prx_uw_short = $&prx_uw_short"
$ --- delay: the receiver's zero crossing into the run of ones, after the source edge
meas tran tx1_l when vd_l=0 rise=1 from=21500p
meas tran tx1_s when vd_s=0 rise=1 from=21500p
let dly_l = tx1_l - 21500p
let dly_s = tx1_s - 21500p
let delay_ps_long = dly_l*1e12
let delay_ps_short = dly_s*1e12
echo "delay_ps_long = $&delay_ps_long"
echo "delay_ps_short = $&delay_ps_short"
$ --- bit-centre sampling on a uniform grid (5 ps): phases -100..+495 ps around the receiver's crossing
linearize vd_l vd_s
compose bits values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1
let dt = 5p
let nb = 168
let d0_l = tran1.dly_l - 100p
let d0_s = tran1.dly_s - 100p
let eyes_l = vector(120)
let eyes_s = vector(120)
let lo1v_l = vector(120)
let hi0v_l = vector(120)
let lo1v_s = vector(120)
let hi0v_s = vector(120)
let ph = 0
while ph < 120
  let lo1_l = 10
  let hi0_l = -10
  let lo1_s = 10
  let hi0_s = -10
  let k = 4                                       $ skip the first 4 bits
  while k < nb
    let vl = vd_l[floor((1n + k*500p + d0_l + ph*dt)/dt + 0.5)]
    let vs = vd_s[floor((1n + k*500p + d0_s + ph*dt)/dt + 0.5)]
    if bits[k] > 0.5
      if vl < lo1_l
        let lo1_l = vl
      end
      if vs < lo1_s
        let lo1_s = vs
      end
    else
      if vl > hi0_l
        let hi0_l = vl
      end
      if vs > hi0_s
        let hi0_s = vs
      end
    end
    let k = k + 1
  end
  let eyes_l[ph] = lo1_l - hi0_l
  let eyes_s[ph] = lo1_s - hi0_s
  let lo1v_l[ph] = lo1_l
  let hi0v_l[ph] = hi0_l
  let lo1v_s[ph] = lo1_s
  let hi0v_s[ph] = hi0_s
  let ph = ph + 1
end
$ best phase: the middle of the phases whose eye is within 5% of the largest; width: phases open at 0
let eye_best_l = vecmax(eyes_l)
let eye_best_s = vecmax(eyes_s)
let n_l = 0
let sum_l = 0
let n_s = 0
let sum_s = 0
let w_l = 0
let w_s = 0
let ph = 0
while ph < 120
  if eyes_l[ph] >= 0.95*eye_best_l
    let n_l = n_l + 1
    let sum_l = sum_l + ph
  end
  if eyes_s[ph] >= 0.95*eye_best_s
    let n_s = n_s + 1
    let sum_s = sum_s + ph
  end
  if lo1v_l[ph] > 0
    if hi0v_l[ph] < 0
      let w_l = w_l + 1
    end
  end
  if lo1v_s[ph] > 0
    if hi0v_s[ph] < 0
      let w_s = w_s + 1
    end
  end
  let ph = ph + 1
end
let ph_l = floor(sum_l/n_l + 0.5)
let ph_s = floor(sum_s/n_s + 0.5)
let eye_mv_long = eyes_l[ph_l]*1e3
let eye_mv_short = eyes_s[ph_s]*1e3
let vmin_mv_long = lo1v_l[ph_l]*1e3
if -hi0v_l[ph_l]*1e3 < vmin_mv_long
  let vmin_mv_long = -hi0v_l[ph_l]*1e3
end
let vmin_mv_short = lo1v_s[ph_s]*1e3
if -hi0v_s[ph_s]*1e3 < vmin_mv_short
  let vmin_mv_short = -hi0v_s[ph_s]*1e3
end
let eye_w_ps_long = w_l*5
let eye_w_ps_short = w_s*5
$ --- after 32 equal bits: the 32nd bit of each run at the best phase
let i1_l = floor((1n + 72*500p + d0_l + ph_l*dt)/dt + 0.5)
let i0_l = floor((1n + 142*500p + d0_l + ph_l*dt)/dt + 0.5)
let i1_s = floor((1n + 72*500p + d0_s + ph_s*dt)/dt + 0.5)
let i0_s = floor((1n + 142*500p + d0_s + ph_s*dt)/dt + 0.5)
let cid1_mv_long = vd_l[i1_l]*1e3
let cid0_mv_long = -vd_l[i0_l]*1e3
let cid1_mv_short = vd_s[i1_s]*1e3
let cid0_mv_short = -vd_s[i0_s]*1e3
let cid_mv_long = cid1_mv_long
if cid0_mv_long < cid_mv_long
  let cid_mv_long = cid0_mv_long
end
let cid_mv_short = cid1_mv_short
if cid0_mv_short < cid_mv_short
  let cid_mv_short = cid0_mv_short
end
let j1_l = floor((1n + 41*500p + d0_l + ph_l*dt)/dt + 0.5)
let j0_l = floor((1n + 111*500p + d0_l + ph_l*dt)/dt + 0.5)
let j1_s = floor((1n + 41*500p + d0_s + ph_s*dt)/dt + 0.5)
let j0_s = floor((1n + 111*500p + d0_s + ph_s*dt)/dt + 0.5)
let first_mv_long = vd_l[j1_l]*1e3
if -vd_l[j0_l]*1e3 < first_mv_long
  let first_mv_long = -vd_l[j0_l]*1e3
end
let first_mv_short = vd_s[j1_s]*1e3
if -vd_s[j0_s]*1e3 < first_mv_short
  let first_mv_short = -vd_s[j0_s]*1e3
end
let flat_pct_long = 100*cid_mv_long/first_mv_long
let flat_pct_short = 100*cid_mv_short/first_mv_short
let phase_ps_long = ph_l*5 - 100
let phase_ps_short = ph_s*5 - 100
echo "cid_mv_long = $&cid_mv_long"
echo "level_long_mv = $&cid_mv_long"
echo "cid1_mv_long = $&cid1_mv_long"
echo "cid0_mv_long = $&cid0_mv_long"
echo "first_mv_long = $&first_mv_long"
echo "flat_pct_long = $&flat_pct_long"
echo "eye_mv_long = $&eye_mv_long"
echo "vmin_mv_long = $&vmin_mv_long"
echo "phase_ps_long = $&phase_ps_long"
echo "eye_w_ps_long = $&eye_w_ps_long"
echo "cid_mv_short = $&cid_mv_short"
echo "level_short_mv = $&cid_mv_short"
echo "cid1_mv_short = $&cid1_mv_short"
echo "cid0_mv_short = $&cid0_mv_short"
echo "first_mv_short = $&first_mv_short"
echo "flat_pct_short = $&flat_pct_short"
echo "eye_mv_short = $&eye_mv_short"
echo "vmin_mv_short = $&vmin_mv_short"
echo "phase_ps_short = $&phase_ps_short"
echo "eye_w_ps_short = $&eye_w_ps_short"
.endc
.end
