* model_tx -- the capacitive driver for the link model: Cs switched per cs code, energy per transition per cs code, the idle line's DC level, the slicer-input noise
* Run: `python -m gapcap.blocks --corner typical --out build/blocks_tx/typical` (gapcap.blocks.driver puts signoff's
*   header and netlist, or the design-time ones, and the pad and channel models ahead of this body; the .param
*   values below are the long route's and are set from gapcap.codes). The launch delay through mux4to1 and the
*   plates' edges are benches/model_txmux.sp's, G and C_tx benches/model_gm.sp's.
* One transient sweeps every cs code, 2 ns a code, on three copies that share one code sweep and one data pair
*   (so each slot has three events, not five): code k set at 2k + 4.3 ns with the data low (in h the p side's
*   plates stay at vss; the n side's enabled plates follow in_n, high, and step with the code: capdrv's static
*   code gates take about 0.4 ns, so 0.6 ns are left before the window), data high from 2k + 5.0 to 2k + 5.8 ns.
* Instance h (held): predrv from the bench data pair (dat/datb, 0..{vdd}, 30 ps ramps, behind 50 ohm) -> capdrv
*   (hcs from the sweep, gm = 0), both tx pins held by bench sources at the line's DC level (v_hold = 0.611 vdd, rxterm's
*   level with the Gm on: 1.10 V at typical).
*   cs_on_ff_K  (K = 0..15) the charge into the held tx pins (qp, qn below) over the rising edge (2k + 4.9 ..
*               5.75 ns) and the falling edge (2k + 5.75 .. 6.25 ns) over the move of the highest plate the code enables in
*               the same window (the MIM is linear and the pin held, so the plate need not have settled):
*               mean of both edges and both sides; code 0 (no plate moves) over vdd
*   bot_swing_min_v  the smallest of those plate moves (a plate that did not move shows here)
* Instance l (line): predrv from the same data pair (behind its own 50 ohm) -> capdrv (the route's gm, hcs from
*   the sweep) -> tx pads -> channel (len_mm; its quiet neighbour terminated as in the lane) -> rx pads -> rxterm
*   (rl_code), with the two slicers' inputs as their measured capacitance (6.7 fF each per side: the mean of
*   precharge and decided in the slicer cell's header).
*   e_tr_fj_K   energy per data transition of predrv and capdrv, per cs code: their supplies' charge (qx below)
*               over the slot (2k + 4.25 .. 6.25 ns: the code change, the two transitions, the static current)
*               less that of instance c (below) over the same slot, over the two transitions: the data's share
*               alone (predrv's static draw, leakage, is in the line instance's share). The line's response
*               after 0.45 ns past the falling edge is 0.2 % of a slot's charge (typical, this deck before).
*   v_idle_mv   the line's DC level at the rx pads' core side with idle = 1 (mean of both sides)
*   vn_rms_uv   .noise of v(rx_p) - v(rx_n) there (the slicer inputs), driver idle (its Gm off, so the Gm's own
*               noise, about a tenth of RL's conductance, is left out), integrated over noise_f_lo .. noise_f_hi
* Instance c: a capdrv with the line instance's codes and its data static low (bench sources behind 50 ohm), each
*   tx pin on the route's lumped capacitance and the lane's bench termination: what a code change and the Gm's
*   static current cost, without the data.
* Charges: each from a copy of its current integrated on 1 pF by the transient itself (a window's charge is the
*   difference of two readings), not by `meas integ` over the saved points: that trapezoid of the currents does not
*   follow the transient's own integration at the steps after a breakpoint. With the shared sweep and `meas integ`,
*   e_tr read 2.2 % under a 20-ps run of the deck before at cs 0 (3.8 % at cs 5 with the data one UI wide); with
*   the integrators, within 0.8 % (trtol at its default; docs/model.md, "The block benches' cost").
* Steps: largest step 100 ps (the points are the events', not the step's: 200 ps gave 1453 points against 1473),
*   trtol = 14 (twice ngspice's default): 3995 Newton iterations and 1050 time points against 5740 and 1473 for
*   the deck before (typical, design-time runs). Against that deck e_tx_transition (e_tr + model_txmux's e_mux)
*   is within 0.6 % (e_tr within 0.83 %) and Cs_on within 0.43 %; against its 20-ps run within 0.77 % (e_tr
*   1.1 %) and 0.54 % (the deck before: 0.89 % and 0.89 %). trtol 20 and 30 (3587 and 3326 iterations) moved
*   e_tx by up to 1.46 % and 1.4 % from the deck before.
* Pass rule: none here (the link model's parameters; gapcap.blocks checks them for sanity).
.param gm_code=6 rl_code=4 len_mm=8
.param v_hold={0.611*vdd} c_slicer_in=6.7f
.param noise_f_lo=1e4 noise_f_hi=1e10
.csparam vdd_param={vdd} noise_f_lo={noise_f_lo} noise_f_hi={noise_f_hi}
* --- supplies: each group its own source, so each current can be integrated
vsup_h vdd_h 0 {vdd}
vsup_pd vdd_pd 0 {vdd}
vsup_cd vdd_cd 0 {vdd}
vsup_rx vdd_rx 0 {vdd}
vsup_pad vdd_pad 0 {vdd}
* --- the cs code sweep of all three instances, 30 ps ramps, bit b a square wave: code k from 2k + 4.3 ns (hcs*)
vhcs0 hcs0 0 dc 0 pulse(0 {vdd} 6.285n 30p 30p 1.97n 4n)
vhcs1 hcs1 0 dc 0 pulse(0 {vdd} 8.285n 30p 30p 3.97n 8n)
vhcs2 hcs2 0 dc 0 pulse(0 {vdd} 12.285n 30p 30p 7.97n 16n)
vhcs3 hcs3 0 dc 0 pulse(0 {vdd} 20.285n 30p 30p 15.97n 32n)
* --- other static codes: h* for the held instance (altered by the gm loop), l* for the line instance
vlgm0 lgm0 0 dc {vdd*(floor(gm_code/1)-2*floor(gm_code/2))}
vlgm1 lgm1 0 dc {vdd*(floor(gm_code/2)-2*floor(gm_code/4))}
vlgm2 lgm2 0 dc {vdd*(floor(gm_code/4)-2*floor(gm_code/8))}
vlidle lidle 0 dc 0
vrl0 rl0 0 dc {vdd*(floor(rl_code/1)-2*floor(rl_code/2))}
vrl1 rl1 0 dc {vdd*(floor(rl_code/2)-2*floor(rl_code/4))}
vrl2 rl2 0 dc {vdd*(floor(rl_code/4)-2*floor(rl_code/8))}
vlo lo 0 dc 0
* --- instance h: the bench data pair behind 50 ohm -> predrv -> capdrv (gm = 0), tx pins held at the line's DC level
vdat dat_src 0 dc 0 pulse(0 {vdd} 4.985n 30p 30p 770p 2n)
vdatb datb_src 0 dc {vdd} pulse({vdd} 0 4.985n 30p 30p 770p 2n)
rdat dat_src din 50
rdatb datb_src din_b 50
xpd_h din din_b pdp_h pdn_h vdd_h 0 predrv
xdrv_h pdp_h pdn_h hcs0 hcs1 hcs2 hcs3 lo lo lo lo tx_p_h tx_n_h vdd_h 0 capdrv
vhold_p tx_p_h 0 dc {v_hold}
vhold_n tx_n_h 0 dc {v_hold}
* --- instance l: predrv from the same data pair (its own 50 ohm; high from 2k + 5.0 to 2k + 5.8 ns) -> capdrv ->
*     pads -> channel -> pads -> rxterm, slicer inputs
rdl dat_src dinl 50
rdlb datb_src dinl_b 50
xpd_l dinl dinl_b pdp_l pdn_l vdd_pd 0 predrv
xdrv_l pdp_l pdn_l hcs0 hcs1 hcs2 hcs3 lgm0 lgm1 lgm2 lidle tx_p tx_n vdd_cd 0 capdrv
xpad_tp bump_tx_p tx_p vdd_pad 0 pad
xpad_tn bump_tx_n tx_n vdd_pad 0 pad
xch bump_tx_p bump_tx_n bump_rx_p bump_rx_n agg_tx_p agg_tx_n agg_rx_p agg_rx_n 0 channel len_mm={len_mm}
xpad_rp bump_rx_p rx_p vdd_pad 0 pad
xpad_rn bump_rx_n rx_n vdd_pad 0 pad
xrt rx_p rx_n rl0 rl1 rl2 vdd_rx 0 rxterm
cslc_p rx_p 0 {2*c_slicer_in}
cslc_n rx_n 0 {2*c_slicer_in}
* --- instance c (code changes only): capdrv (hcs, the route's gm) with its data static low (bench sources behind
*     50 ohm at its inputs; a predriver with a static input draws nothing), each tx pin loaded by the long route's
*     lumped capacitance (8 mm x 0.195 pF/mm + two 150 fF pads = 1.86 pF) and the lane's bench termination
*     (Thevenin 15.9 kOhm at 1.12 V): its supply takes what a code change costs the line instance, and the Gm's
*     static current, and nothing of the data
vdc dc_src 0 dc 0
vdcb dcb_src 0 dc {vdd}
rdc dc_src pdp_c 50
rdcb dcb_src pdn_c 50
vsup_cdc vdd_cdc 0 {vdd}
xdrv_c pdp_c pdn_c hcs0 hcs1 hcs2 hcs3 lgm0 lgm1 lgm2 lidle tx_p_c tx_n_c vdd_cdc 0 capdrv
cl_p_c tx_p_c 0 1.86p
cl_n_c tx_n_c 0 1.86p
rt_pu_c vdd_pad tx_p_c 25.5k
rt_pd_c tx_p_c 0 42.3k
rt_nu_c vdd_pad tx_n_c 25.5k
rt_nd_c tx_n_c 0 42.3k
* the route's quiet neighbour: the lane's bench terminations (150 fF, Thevenin 15.9 kOhm at 1.12 V)
rq_tp_up vdd_pad agg_tx_p 25.5k
rq_tp_dn agg_tx_p 0 42.3k
cq_tp agg_tx_p 0 150f
rq_tn_up vdd_pad agg_tx_n 25.5k
rq_tn_dn agg_tx_n 0 42.3k
cq_tn agg_tx_n 0 150f
rq_rp_up vdd_pad agg_rx_p 25.5k
rq_rp_dn agg_rx_p 0 42.3k
cq_rp agg_rx_p 0 150f
rq_rn_up vdd_pad agg_rx_n 25.5k
rq_rn_dn agg_rx_n 0 42.3k
cq_rn agg_rx_n 0 150f
* --- charges integrated by the simulator (each a current copied into 1 pF, so 1 V is 1 pC): the held pins' current
*     into their holding sources (qp, qn), and the predriver's and driver's supplies less instance c's (qx). The
*     capacitor is integrated by the transient's own method at each step, so a window's charge is the difference of
*     two readings; 1 GOhm gives each a DC path (a 1 ms leak, 4e-5 of a reading over the run)
fq_p 0 qp vhold_p 1
fq_n 0 qn vhold_n 1
cqp qp 0 1p
cqn qn 0 1p
rqp qp 0 1g
rqn qn 0 1g
fq_pd 0 qx vsup_pd 1
fq_cd 0 qx vsup_cd 1
fq_cdc qx 0 vsup_cdc 1
cqx qx 0 1p
rqx qx 0 1g
.ic v(qp)=0 v(qn)=0 v(qx)=0
* --- the noise analysis's input (its output noise is what is read; nothing else connects here)
vnin nin 0 dc 0 ac 1
rnin nin 0 1k
* --- start the operating-point search with the Gm chains and the line at the line's level: the kit's
*     poly resistor model has a false solution far below ground (capdrv-open-chain-op in docs/failures)
.nodeset v(xdrv_h.gmo_p)=1.1 v(xdrv_h.gmr0_1_p)=1.1 v(xdrv_h.gmr0_2_p)=1.1 v(xdrv_h.gmr0_3_p)=1.1
+ v(xdrv_h.gmr1_1_p)=1.1 v(xdrv_h.gmsw0_p)=1.1 v(xdrv_h.gmsw1_p)=1.1 v(xdrv_h.gmsw2_p)=1.1
+ v(xdrv_h.gmo_n)=1.1 v(xdrv_h.gmr0_1_n)=1.1 v(xdrv_h.gmr0_2_n)=1.1 v(xdrv_h.gmr0_3_n)=1.1
+ v(xdrv_h.gmr1_1_n)=1.1 v(xdrv_h.gmsw0_n)=1.1 v(xdrv_h.gmsw1_n)=1.1 v(xdrv_h.gmsw2_n)=1.1
.nodeset v(xdrv_l.gmo_p)=1.1 v(xdrv_l.gmr0_1_p)=1.1 v(xdrv_l.gmr0_2_p)=1.1 v(xdrv_l.gmr0_3_p)=1.1
+ v(xdrv_l.gmr1_1_p)=1.1 v(xdrv_l.gmsw0_p)=1.1 v(xdrv_l.gmsw1_p)=1.1 v(xdrv_l.gmsw2_p)=1.1
+ v(xdrv_l.gmo_n)=1.1 v(xdrv_l.gmr0_1_n)=1.1 v(xdrv_l.gmr0_2_n)=1.1 v(xdrv_l.gmr0_3_n)=1.1
+ v(xdrv_l.gmr1_1_n)=1.1 v(xdrv_l.gmsw0_n)=1.1 v(xdrv_l.gmsw1_n)=1.1 v(xdrv_l.gmsw2_n)=1.1
.nodeset v(xdrv_c.gmo_p)=1.1 v(xdrv_c.gmr0_1_p)=1.1 v(xdrv_c.gmr0_2_p)=1.1 v(xdrv_c.gmr0_3_p)=1.1
+ v(xdrv_c.gmr1_1_p)=1.1 v(xdrv_c.gmsw0_p)=1.1 v(xdrv_c.gmsw1_p)=1.1 v(xdrv_c.gmsw2_p)=1.1
+ v(xdrv_c.gmo_n)=1.1 v(xdrv_c.gmr0_1_n)=1.1 v(xdrv_c.gmr0_2_n)=1.1 v(xdrv_c.gmr0_3_n)=1.1
+ v(xdrv_c.gmr1_1_n)=1.1 v(xdrv_c.gmsw0_n)=1.1 v(xdrv_c.gmsw1_n)=1.1 v(xdrv_c.gmsw2_n)=1.1
+ v(tx_p_c)=1.1 v(tx_n_c)=1.1
.nodeset v(tx_p)=1.1 v(tx_n)=1.1 v(rx_p)=1.1 v(rx_n)=1.1 v(bump_tx_p)=1.1 v(bump_tx_n)=1.1
+ v(bump_rx_p)=1.1 v(bump_rx_n)=1.1
.options reltol=5e-3 abstol=1e-12 vntol=1e-6 method=trap trtol=14


.control
set num_threads=1                                  $ one thread a run
$ constants are shell variables: a vector lives in one plot, and each analysis makes a new one
set flo = "$&noise_f_lo"
set fhi = "$&noise_f_hi"
set vddv = "$&vdd_param"
$ ---- first, from the operating point's starting values (.nodeset): the line's DC level with the driver idle (no
$      data state reaches it, and a line left low by some earlier state can stay there with rxterm's pfet
$      switches off), then the slicer-input noise about the same point; idle is released after
alter vlidle dc = $vddv
op
let v_idle_mv = (v(rx_p) + v(rx_n))/2*1e3
echo "v_idle_mv = $&v_idle_mv"
$ ---- slicer-input noise: driver idle, the whole line at the route's rl code
noise v(rx_p,rx_n) vnin dec 20 $flo $fhi 1
let vn_rms_uv = onoise_total*1e6
echo "vn_rms_uv = $&vn_rms_uv"
alter vlidle dc = 0
$ ---- keep only what the transient's readings need
save v(xdrv_h.bot0_p) v(xdrv_h.bot1_p) v(xdrv_h.bot2_p) v(xdrv_h.bot3_p) v(xdrv_h.bot0_n) v(xdrv_h.bot1_n) v(xdrv_h.bot2_n) v(xdrv_h.bot3_n) v(vdd_h) v(qp) v(qn) v(qx)
$ ---- the cs sweep: one transient, code k in the slot from 2k + 4.3 ns (all three instances)
tran 2p 36.6n 0 100p
let vdd_v = v(vdd_h)[0]
let swmin = vdd_v
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  $ held instance: charge into the held pins (i(v) is the current from the pin into the source's + node) over
  $ each edge, per volt of the highest enabled plate's move over the same window (the MIM is linear and the
  $ pin held, so the ratio does not need the plate settled)
  set pl = 0
  if $k >= 2
    set pl = 1
  end
  if $k >= 4
    set pl = 2
  end
  if $k >= 8
    set pl = 3
  end
  let t0 = 2n*$k + 4.9n
  let t1 = 2n*$k + 5.75n
  let t2 = 2n*$k + 6.25n
  meas tran qp0 find v(qp) at=$&t0
  meas tran qp1 find v(qp) at=$&t1
  meas tran qp2 find v(qp) at=$&t2
  meas tran qn0 find v(qn) at=$&t0
  meas tran qn1 find v(qn) at=$&t1
  meas tran qn2 find v(qn) at=$&t2
  let qpr = (qp1 - qp0)*1p
  let qpf = (qp2 - qp1)*1p
  let qnr = (qn1 - qn0)*1p
  let qnf = (qn2 - qn1)*1p
  meas tran bp0 find v(xdrv_h.bot{$pl}_p) at=$&t0
  meas tran bp1 find v(xdrv_h.bot{$pl}_p) at=$&t1
  meas tran bp2 find v(xdrv_h.bot{$pl}_p) at=$&t2
  meas tran bn0 find v(xdrv_h.bot{$pl}_n) at=$&t0
  meas tran bn1 find v(xdrv_h.bot{$pl}_n) at=$&t1
  meas tran bn2 find v(xdrv_h.bot{$pl}_n) at=$&t2
  if $k = 0
    let cs = (qpr - qpf - qnr + qnf)/4/vdd_v*1e15
  else
    let cs = (qpr/(bp1 - bp0) + qpf/(bp2 - bp1) + qnr/(bn1 - bn0) + qnf/(bn2 - bn1))/4*1e15
    let sw = abs(bp1 - bp0)
    if sw < swmin
      let swmin = sw
    end
    let sw = abs(bn2 - bn1)
    if sw < swmin
      let swmin = sw
    end
  end
  echo "cs_on_ff_$k = $&cs"
  $ line instance less instance c: predriver and driver supplies' charge (qx) over the whole slot (2k + 4.25 ..
  $ 6.25 ns: the code change, both transitions, the static current), less instance c's over the same slot; halved
  let t0 = 2n*$k + 4.25n
  let t2 = 2n*$k + 6.25n
  meas tran qa find v(qx) at=$&t0
  meas tran qb find v(qx) at=$&t2
  let etr = -(qb - qa)*1p/2*vdd_v*1e15
  echo "e_tr_fj_$k = $&etr"
end
echo "bot_swing_min_v = $&swmin"
rusage time
echo "model_tx_done = 1"
.endc
.end
