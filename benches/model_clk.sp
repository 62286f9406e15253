* model_clk -- the forwarded-clock path for the link model: clock launch delay, receive delay to the slicers' clock pins, random jitter from the path's noise, energy per cycle, and the extra delay of ck rising and of ck_b rising at each of clkbuf's 21 fine codes against code 0 (clkpi's shared codes: benches/model_clkpi.sp)
* Run: `python -m gapcap.blocks --corner typical --out build/blocks/typical` (gapcap.blocks.clock puts signoff's
*   header and netlist, or the design-time ones, and the pad and channel models ahead of this body; the .param
*   values below are the long route's and are set from gapcap.codes, the delay code's timing from the constants
*   that gapcap.blocks.clock checks its read-outs against, and v_pre_cm from the same run's earlier decks).
* Path (all cells as netlisted): clkpi's out and out_b at shared code 0 (the clock lane's phase interpolator on
*   the bench's quadrature phases, as the lane drives them), as benches/model_clkpi.sp reads them at the
*   predriver's pins: one whole period of that run at code 0, repeated (The launch, below) -> predrv -> capdrv
*   (the route's cs, gm) -> tx
*   pads -> channel (len_mm; its quiet neighbour terminated as in the lane) -> rx pads -> rxterm (rl_code) and
*   clkrx -> clkspine (the spine's driver and wire, with the other 15 bits' inputs; the lane's bit at its far end)
*   -> clkbuf (its fine code from bench sources: 0 until the path has settled, then stepped, see Delay code) ->
*   ck, ck_b, loaded by
*   the two slicers' clk pins (real slicers, inputs held at the line's level 20 mV apart, trims at mid code,
*   outputs into 2 fF each) and the two deserialisers' clock pins as their measured 2.2 fF each (deser1to4's
*   transistors a copy cost more than this bench's budget); div4 (real, reset for the first 2.5 ns) on the
*   spine's driver node in the clock lane, with the port's word-clock load inside it (its header).
* The launch from model_clkpi's run: clkpi (424 transistors) took about a third of this deck's device
*   evaluations, and at code 0 its output is one periodic waveform, which model_clkpi already reads at the same
*   pins with the same predriver and capdrv behind them (the long route's codes). gapcap.blocks.clock takes the
*   last whole period of code 0 there, cut in the middle of out's low phase, keeps the simulator's points to
*   within 2 mV and repeats it as two behavioural sources, pwl() of the time since the cut's phase modulo the
*   period (with that run's phase, and held at the cut's values before it, so the operating point has out
*   low): the predriver's gates see what clkpi gave them. A pwl voltage source was tried first: its corners,
*   each a breakpoint, doubled the transient's time points (11,916 against 5,633 with clkpi in the deck, at
*   typical; design-time runs). What the replay leaves out: the predriver's and capdrv's kick-back on clkpi's
*   output with the real line behind them in place of model_clkpi's 1 pF (the predriver's input sees capdrv's
*   gates, the same in both), and clkpi's supply current on the clock lane's transmit supply, which
*   model_clkpi measures (e_pi_pj_per_ns_c0). Against this deck with clkpi in it (the clean-clone CI run of
*   64350f3, design-time runs of the replay at the four corners, schematic, extracted slicer): t_tx_clk +0.45
*   to +1.75 ps, t_rxclk_rise / fall -1.1 to +1.5 ps, the fine tables within 2.6 ps, the noise identical and
*   the slew within 5.3 %, inside what the 20-ps step itself leaves (10 ps read the delays 2.2 to 4.9 ps
*   earlier, Steps below); 17,214 Newton iterations and 3,844 time points against 22,819 and 5,633 at
*   typical (docs/model.md, "The clock decks cheaper").
* Printed (the path at delay code 0, the last settled window):
*   t_tx_clk_ps    clkpi's out (50 % at predrv's pin) -> the clock capdrv's bottom plate bot_seg (50 %; the highest
*                  segment the route's cs code enables): mean over both edges and both sides, the last window's 6 cycles
*   t_ck_line_rise_ps  the clock line's differential 0-V crossing at the rx pads' core side (v(crx_p) - v(crx_n)
*                  rising, tl_r) -> ck rising (vdd/2) at the slicers' pins: mean over the last window's 6 cycles
*   t_ckb_line_fall_ps  the falling line crossing (tl_f) -> ck_b rising, the same cycles
*   line_duty_err_ps  h - T/2, the line's duty error: h = tl_f - tl_r reduced to one period (its high time),
*                  T = 1 ns, the same cycles. gapcap.blocks.clock takes the line's mean crossing (the 50 %
*                  square wave that fits both crossings, rising at tl_r + (h - T/2)/2) and the two pins'
*                  edges after it: t_rxclk_rise = t_ck_line_rise - err/2, t_rxclk_fall = t_ckb_line_fall +
*                  err/2 (the link model's line is linear and symmetric, its crossings half a period apart
*                  about that mean; fall - rise is ck_b rising against ck rising less half a period at the
*                  pins, whatever the line's duty)
*   v_cm_clk_mv    the clock line's common mode there with the clock running (mean over the last window): the line's
*                  common mode with data running at the route's codes (the same driver, pads, route, rxterm)
*   vl_pp_mv, sr_l_v_per_ns  the line's differential peak-to-peak there (the last window) and its mean |slope| at the
*                  0-V crossings (for docs)
*   e_cl_fj, e_ck_fj, e_cd_fj, e_cb_fj  energy per cycle over the last window: clock transmit (predrv, capdrv;
*                  gapcap.blocks.clock adds clkpi's at code 0 from model_clkpi), clock receive (rxterm, clkrx), the clock lane's distribution (clkspine
*                  with the spine's wire, div4 with the port's word-clock load), the slicers' clock buffers
*                  (clkbuf, at code 0)
*   vn_a_uv        .noise at clkrx's first-stage outputs, v(a_p) - v(a_n), at the operating point (clock static:
*                  each first stage self-biased at its trip point, where its edge crosses), with the line, its
*                  loads and the static driver, integrated over noise_f_lo .. noise_f_hi
*   sr_a_v_per_ns  the slew of v(a_p) - v(a_n) at its 0-V crossings in the transient (mean of |slope|, the last window)
*                  gapcap.blocks.clock gives the random jitter as vn_a_uv / sr_a_v_per_ns (the stages after the
*                  first switch rail to rail and are not counted)
* Start: the transient starts at the running state's mean. From a static operating point (clkpi's out low) the
*   series Cs hold the rest state's charge, and the line's differential mean then decays with
*   (Cs + Cwire) / (G + 1/RL), about 30 ns: the crossings of the first cycles are skewed by up to a
*   whole swing (design-time runs of this deck at slow, schematic, started at rest: cycles 3-6 ns,
*   ck rising 335 ps and ck_b rising 439 ps after the line; cycles 34-40 ns, 379 and 381 ps). So `.ic`
*   holds, for the operating point, the line's nodes at its running common mode v_pre_cm (estimated by
*   gapcap.blocks.clock.running_line_cm from the model_tx / model_gm / model_rx figures of the same run) and the
*   enabled Cs segments' bottom plates at vdd/2, the mean of their rail-to-rail swing: every series Cs and
*   clkrx's AC coupling caps then hold their running mean charge, and at the start the plates go to their
*   rails (clkpi's out low) and the line takes its first half step from its mean. (The deck before started the line
*   at an estimated low phase, v_cm -/+ 82 mV a side where the running line swings about 105 mV, with
*   clkrx's caps charged to that level: what was left decayed with the line's 30 ns and clkrx's self-bias,
*   and the windows it read as settled, from 27 ns at typical and 45 ns at slow_cold, were still 1 to 2 ps
*   from where the path goes; the failure note "model_clk: a settled read that was still drifting".)
* Settling: what is left of the start-up decays with the line's (Cs + Cwire) / (G + 1/RL) and with clkrx's
*   self-bias loop, which is slowest where clkrx's idle current is least (ss, -40 C). So the path is read
*   over windows of 6 cycles, from 9 ns, then 15, 21, ... ns (each read once the run has gone 1.6 ns past
*   it; a cycle's reading is the line's rising 0-V crossing within the cycle, the falling one after it, and
*   ck and ck_b rising after them: the failure note "model_clk: the line's falling crossing read at the edge
*   of its search"), until the mean delays ck after the rising crossing, ck_b after the falling one and the
*   line's duty error all move by less than settle_tol (0.5 ps) from one window to the next; every figure is the last
*   window's. clk_settled = 1 then (-1: no window settled by 57 ns, a BenchError in gapcap.blocks.clock; the
*   delay code is then not stepped);
*   clk_window_ns is the last window's start, clk_change_*_ps its change from the window before. (At
*   slow_cold, read over 9 to 15 ns alone, ck_b against ck less half a period was 8.4 ps at the pins,
*   4.9 ps over 39 to 45 ns: design-time runs, extracted slicer.)
* Steps: the transient's largest step is 20 ps, the lane bench's. With 50 ps (this deck before, typical,
*   extracted slicer, design-time runs) the route's ladder was integrated coarsely: the line's swing at the
*   pads read 507 mV against 419 mV, its duty error -11.2 ps against -2.3 ps, ck rising 8.6 ps and ck_b
*   rising 10.6 ps later from the line's mean crossing, the first stage's slew 15.7 against 20.1 V/ns; with
*   10 ps, 0.4 / 0.5 ps, 421 mV and 19.8 V/ns. The line's slope at its crossing (sr_l) is not settled at
*   20 ps (4.97 V/ns; 5.77 at 10 ps): it is printed for docs only.
*   reltol stays 5e-3, the lane's. At 1e-2 (design-time runs of this deck, extracted slicer) t_rxclk_rise /
*   t_rxclk_fall read -0.37 / -0.21 ps at typical and +0.59 / +0.12 ps at slow_cold against 5e-3, sr_a -0.4 %
*   and -0.1 %, the tables within 1.3 ps, for 7 to 8 % fewer Newton iterations and time points a nanosecond;
*   but the test stand-ins' tables (tests/test_blocks.py, ideal lines) then read 5.7 ps off at codes 4 and 7,
*   outside their known answer's 3 ps + 3 %, so it was not taken.
* Solver: Sparse, ngspice's default here, for the noise analysis and the transient. KLU for the
*   transient was tried (factor and solve 22.2 -> 15.3 s at typical and 39.0 -> 22.7 s at slow_cold,
*   design-time runs, every figure within 1.4 ps), but at fast its transient's operating point failed
*   ("timestep too small") in the clean-clone CI run of e5297b0, stopping the lane and model benches
*   there (the failure note "model_clk: KLU's operating point failed at fast").
* Delay code: once the path has settled, in the same transient (one set-up of the netlist and no lead-in of
*   its own), clkbuf's fine code steps 0, 1, .., 20 and back to 0, one code a window, on the running line,
*   with clkpi's shared code at 0 (its table comes from benches/model_clkpi.sp: clkpi alone, as the shared
*   code changes only the launch's phase ahead of the linear line). A window's code is set by `alter` of the
*   twenty line sources at a stop and the run resumed (a transient run
*   again after an alter crashed ngspice 45 on the stand-in cells' ideal lines, the failure note "model_clkdly
*   bench: ngspice 45 crashed on a transient run again after an alter"; a resumed run is the same
*   transient); each line reaches its pin through 1 kOhm into 10 fF. The switch comes t_lead (400 ps) before
*   a rising 0-V crossing of the line (the crossings' phase from the last settled cycle), and the window
*   reads that crossing and the falling one after it: ck rising (vdd/2) after the rising crossing, ck_b
*   rising after the falling one. Code 0's edges are searched from t_skip = 150 ps after their crossing (no
*   path is that fast), every other window's from the window before's delay less t_back = 100 ps, so a step
*   reads from 100 ps against the code to 900 ps with it. A window lasts whole periods: the fewest that put the next switch
*   t_guard (50 ps) after the falling crossing's edge, sized for the longest delay read so far and t_ahead
*   (100 ps, four of the largest steps measured) more; a code that steps further than that fails the hold
*   check below or leaves its edge outside the run, a failed run, never a reading. Each window prints how long
*   before the next switch both edges were out (t_hold_ps), how long after its own switch its crossing came
*   (t_settle_ps) and its length (t_win_ns): gapcap.blocks.clock refuses a window that held its code less
*   than 50 ps past its edges or read a crossing less than 0.3 ns after its switch. Code 0 is read again at
*   the end: what is left of the start-up, and any drift, shows as the difference (printed; gapcap.blocks.clock
*   records it).
* Printed (the fine code):
*   t_ck_ps_K      line rising crossing -> ck rising at the slicers' pins, fine code K = 0..20, shared code 0
*   t_ckb_ps_K     line falling crossing -> ck_b rising, the same
*   t_ck_ps_0_end, t_ckb_ps_0_end  the same at code 0 in the last window
*   t_hold_ps_K, t_settle_ps_K, t_win_ns_K (and _0_end)  the window's hold, settling and length, above
*   gapcap.blocks.clock gives t_dly_e_s[K] = t_ck_ps_K - t_ck_ps_0 and t_dly_o_s[K] = t_ckb_ps_K - t_ckb_ps_0.
* Pass rule: none here (the link model's parameters; gapcap.blocks checks them for sanity).
.param cs_code=12 gm_code=6 rl_code=4 len_mm=8 bot_seg=3
.param v_hold={0.611*vdd}
.param noise_f_lo=1e4 noise_f_hi=1e10
.param settle_tol=0.5p
.param v_pre_cm=1.1
.param t_settle=300p t_skip=150p t_back=100p t_guard=50p t_ahead=100p t_lead=400p
.csparam bot_seg={bot_seg} noise_f_lo={noise_f_lo} noise_f_hi={noise_f_hi} settle_tol={settle_tol} vdd_c={vdd}
.csparam t_settle={t_settle} t_skip={t_skip} t_back={t_back} t_guard={t_guard} t_ahead={t_ahead} t_lead={t_lead}
* --- supplies: the lane's groups
vsup_cl vdd_cl 0 {vdd}
vsup_ck vdd_ck 0 {vdd}
vsup_cd vdd_cd 0 {vdd}
vsup_cb vdd_cb 0 {vdd}
vsup_rx vdd_rx 0 {vdd}
vsup_pad vdd_pad 0 {vdd}
* --- static codes
vcs0 cs0 0 dc {vdd*(floor(cs_code/1)-2*floor(cs_code/2))}
vcs1 cs1 0 dc {vdd*(floor(cs_code/2)-2*floor(cs_code/4))}
vcs2 cs2 0 dc {vdd*(floor(cs_code/4)-2*floor(cs_code/8))}
vcs3 cs3 0 dc {vdd*(floor(cs_code/8)-2*floor(cs_code/16))}
vgm0 gm0 0 dc {vdd*(floor(gm_code/1)-2*floor(gm_code/2))}
vgm1 gm1 0 dc {vdd*(floor(gm_code/2)-2*floor(gm_code/4))}
vgm2 gm2 0 dc {vdd*(floor(gm_code/4)-2*floor(gm_code/8))}
vrl0 rl0 0 dc {vdd*(floor(rl_code/1)-2*floor(rl_code/2))}
vrl1 rl1 0 dc {vdd*(floor(rl_code/2)-2*floor(rl_code/4))}
vrl2 rl2 0 dc {vdd*(floor(rl_code/4)-2*floor(rl_code/8))}
vlo lo 0 dc 0
* --- clkbuf's fine code (its 20 thermometer lines dt1..dt20: line k high for k <= the code): 0 until the
*     path has settled, then stepped (see Delay code); each line behind 1 kOhm into 10 fF
vdt1 dt1_s 0 dc 0
rdt1 dt1_s dt1 1k
cdt1 dt1 0 10f
vdt2 dt2_s 0 dc 0
rdt2 dt2_s dt2 1k
cdt2 dt2 0 10f
vdt3 dt3_s 0 dc 0
rdt3 dt3_s dt3 1k
cdt3 dt3 0 10f
vdt4 dt4_s 0 dc 0
rdt4 dt4_s dt4 1k
cdt4 dt4 0 10f
vdt5 dt5_s 0 dc 0
rdt5 dt5_s dt5 1k
cdt5 dt5 0 10f
vdt6 dt6_s 0 dc 0
rdt6 dt6_s dt6 1k
cdt6 dt6 0 10f
vdt7 dt7_s 0 dc 0
rdt7 dt7_s dt7 1k
cdt7 dt7 0 10f
vdt8 dt8_s 0 dc 0
rdt8 dt8_s dt8 1k
cdt8 dt8 0 10f
vdt9 dt9_s 0 dc 0
rdt9 dt9_s dt9 1k
cdt9 dt9 0 10f
vdt10 dt10_s 0 dc 0
rdt10 dt10_s dt10 1k
cdt10 dt10 0 10f
vdt11 dt11_s 0 dc 0
rdt11 dt11_s dt11 1k
cdt11 dt11 0 10f
vdt12 dt12_s 0 dc 0
rdt12 dt12_s dt12 1k
cdt12 dt12 0 10f
vdt13 dt13_s 0 dc 0
rdt13 dt13_s dt13 1k
cdt13 dt13 0 10f
vdt14 dt14_s 0 dc 0
rdt14 dt14_s dt14 1k
cdt14 dt14 0 10f
vdt15 dt15_s 0 dc 0
rdt15 dt15_s dt15 1k
cdt15 dt15 0 10f
vdt16 dt16_s 0 dc 0
rdt16 dt16_s dt16 1k
cdt16 dt16 0 10f
vdt17 dt17_s 0 dc 0
rdt17 dt17_s dt17 1k
cdt17 dt17 0 10f
vdt18 dt18_s 0 dc 0
rdt18 dt18_s dt18 1k
cdt18 dt18 0 10f
vdt19 dt19_s 0 dc 0
rdt19 dt19_s dt19 1k
cdt19 dt19 0 10f
vdt20 dt20_s 0 dc 0
rdt20 dt20_s dt20 1k
cdt20 dt20 0 10f
* --- the launch: clkpi's out and out_b at code 0, one period of benches/model_clkpi.sp's run repeated into the
*     predriver's pins (gapcap.blocks.clock.launch_replay writes the sources in place of this line)
.include pi_replay.inc
* --- clock lane transmit (predrv, capdrv), line, receive
xpd pi_p pi_n pd_p pd_n vdd_cl 0 predrv
xdrv pd_p pd_n cs0 cs1 cs2 cs3 gm0 gm1 gm2 lo ctx_p ctx_n vdd_cl 0 capdrv
xpad_tp cbump_tx_p ctx_p vdd_pad 0 pad
xpad_tn cbump_tx_n ctx_n vdd_pad 0 pad
xch cbump_tx_p cbump_tx_n cbump_rx_p cbump_rx_n cq_tx_p cq_tx_n cq_rx_p cq_rx_n 0 channel len_mm={len_mm}
xpad_rp cbump_rx_p crx_p vdd_pad 0 pad
xpad_rn cbump_rx_n crx_n vdd_pad 0 pad
xrt crx_p crx_n rl0 rl1 rl2 vdd_ck 0 rxterm
xcrx crx_p crx_n cko cko_b vdd_ck 0 clkrx
xsp cko cko_b spc spc_b spine spine_b vdd_cd 0 clkspine
xcb spine spine_b dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dt16 dt17 dt18 dt19 dt20 ck ck_b vdd_cb 0 clkbuf
* --- clock loads: two slicers (inputs held 20 mV apart at the line's level), div4, deserialiser clock pins
vsl_p sl_p 0 dc {v_hold + 0.01}
vsl_n sl_n 0 dc {v_hold - 0.01}
xsl_e sl_p sl_n ck lo lo lo lo lo lo qe qe_b vdd_rx 0 slicer
xsl_o sl_p sl_n ck_b lo lo lo lo lo lo qo qo_b vdd_rx 0 slicer
cq_e qe 0 2f
cq_eb qe_b 0 2f
cq_o qo 0 2f
cq_ob qo_b 0 2f
cdes_e ck 0 2.2f
cdes_o ck_b 0 2.2f
vrst rst_src 0 pwl(0 {vdd} 2.5n {vdd} 2.53n 0)
rrst rst_src rst 1k
xdiv spc spc_b rst ck250 ck250_b vdd_cd 0 div4
* the clock route's quiet neighbour: the lane's bench terminations
rq_tp_up vdd_pad cq_tx_p 25.5k
rq_tp_dn cq_tx_p 0 42.3k
cq_tp cq_tx_p 0 150f
rq_tn_up vdd_pad cq_tx_n 25.5k
rq_tn_dn cq_tx_n 0 42.3k
cq_tn cq_tx_n 0 150f
rq_rp_up vdd_pad cq_rx_p 25.5k
rq_rp_dn cq_rx_p 0 42.3k
cq_rp cq_rx_p 0 150f
rq_rn_up vdd_pad cq_rx_n 25.5k
rq_rn_dn cq_rx_n 0 42.3k
cq_rn cq_rx_n 0 150f
* --- the noise analysis's input (its output noise is what is read; nothing else connects here)
vnin nin 0 dc 0 ac 1
rnin nin 0 1k
* --- operating-point start: the Gm chain and the line at the line's level (capdrv-open-chain-op in docs/failures)
.nodeset v(xdrv.gmo_p)=1.1 v(xdrv.gmr0_1_p)=1.1 v(xdrv.gmr0_2_p)=1.1 v(xdrv.gmr0_3_p)=1.1
+ v(xdrv.gmr1_1_p)=1.1 v(xdrv.gmsw0_p)=1.1 v(xdrv.gmsw1_p)=1.1 v(xdrv.gmsw2_p)=1.1
+ v(xdrv.gmo_n)=1.1 v(xdrv.gmr0_1_n)=1.1 v(xdrv.gmr0_2_n)=1.1 v(xdrv.gmr0_3_n)=1.1
+ v(xdrv.gmr1_1_n)=1.1 v(xdrv.gmsw0_n)=1.1 v(xdrv.gmsw1_n)=1.1 v(xdrv.gmsw2_n)=1.1
+ v(ctx_p)=1.1 v(ctx_n)=1.1 v(crx_p)=1.1 v(crx_n)=1.1 v(cbump_tx_p)=1.1 v(cbump_tx_n)=1.1
+ v(cbump_rx_p)=1.1 v(cbump_rx_n)=1.1
* --- the transient's start: the running state's mean (see Start above). The line's nodes at its common
*     mode, both sides (one value a side: no DC current starts in the route's inductors), and each enabled
*     Cs segment's bottom plates at vdd/2, the mean of their rail-to-rail swing (a disabled one is held at
*     vss); the operating point then holds every series Cs and clkrx's coupling caps at their running mean
.ic v(ctx_p)={v_pre_cm} v(cbump_tx_p)={v_pre_cm} v(cbump_rx_p)={v_pre_cm} v(crx_p)={v_pre_cm}
+ v(ctx_n)={v_pre_cm} v(cbump_tx_n)={v_pre_cm} v(cbump_rx_n)={v_pre_cm} v(crx_n)={v_pre_cm}
+ v(xdrv.bot0_p)={vdd/2*(floor(cs_code/1)-2*floor(cs_code/2))} v(xdrv.bot0_n)={vdd/2*(floor(cs_code/1)-2*floor(cs_code/2))}
+ v(xdrv.bot1_p)={vdd/2*(floor(cs_code/2)-2*floor(cs_code/4))} v(xdrv.bot1_n)={vdd/2*(floor(cs_code/2)-2*floor(cs_code/4))}
+ v(xdrv.bot2_p)={vdd/2*(floor(cs_code/4)-2*floor(cs_code/8))} v(xdrv.bot2_n)={vdd/2*(floor(cs_code/4)-2*floor(cs_code/8))}
+ v(xdrv.bot3_p)={vdd/2*(floor(cs_code/8)-2*floor(cs_code/16))} v(xdrv.bot3_n)={vdd/2*(floor(cs_code/8)-2*floor(cs_code/16))}
.options reltol=5e-3 abstol=1e-12 vntol=1e-6 method=trap

.control
set num_threads=1                                  $ one thread a run
set seg = "$&bot_seg"
set flo = "$&noise_f_lo"
set fhi = "$&noise_f_hi"
$ ---- noise at clkrx's first-stage outputs about the operating point (clock static, stage 1 at its trip point)
noise v(xcrx.a_p,xcrx.a_n) vnin dec 20 $flo $fhi 1
let vn_a_uv = onoise_total*1e6
echo "vn_a_uv = $&vn_a_uv"
$ ---- the clock running, largest step 20 ps as the lane's (see Steps above). The path is read over
$      windows of 6 cycles from 9 ns on, each once the run has gone 1.6 ns past it (a cycle's reading:
$      the line's rising crossing within the cycle, the falling one after it, and the first edge
$      within a period after each), until two windows in a row agree (see Settling above); every
$      figure below is the last window's
save v(pi_p) v(pi_n) v(xdrv.bot{$seg}_p) v(xdrv.bot{$seg}_n) v(crx_p) v(crx_n) v(cko) v(spine) v(ck) v(ck_b) v(xcrx.a_p) v(xcrx.a_n) v(vdd_cl) i(vsup_cl) i(vsup_ck) i(vsup_cd) i(vsup_cb)
$ (the loop's vectors are made after the first stop: each analysis makes its own plot)
stop when time > 16.6n
tran 2p 200n 0 20p
delete all
let c0 = 9
let settled = 0
let nwin = 0
let pr = 0
let pf = 0
let pd = 0
let dr = 0
let df = 0
let dd = 0
while settled eq 0
  let vh = v(vdd_cl)[0]/2
  let vl = v(crx_p) - v(crx_n)
  let wr = 0
  let wf = 0
  let wd = 0
  let c = c0
  while c lt c0 + 6
    let t0 = c*1n
    meas tran tl_r when vl=0 rise=1 td=$&t0
    meas tran tl_f when vl=0 fall=1 td=$&tl_r
    meas tran tc_r when v(ck)=$&vh rise=1 td=$&tl_r
    meas tran tcb_r when v(ck_b)=$&vh rise=1 td=$&tl_f
    let hl = (tl_f - tl_r) - 1n*floor((tl_f - tl_r)/1n)
    let wr = wr + (tc_r - tl_r)/6
    let wf = wf + (tcb_r - tl_f)/6
    let wd = wd + (hl - 0.5n)/6
    let c = c + 1
  end
  if nwin gt 0
    let dr = wr - pr
    let df = wf - pf
    let dd = wd - pd
    if abs(dr) lt settle_tol and abs(df) lt settle_tol and abs(dd) lt settle_tol
      let settled = 1
    end
  end
  let nwin = nwin + 1
  if settled eq 0
    let pr = wr
    let pf = wf
    let pd = wd
    if c0 + 6 gt 51
      $ no later window fits the run: the last one's figures, flagged as not settled
      let settled = -1
    else
      let c0 = c0 + 6
      let tstop = (c0 + 7)*1n + 0.6n
      set tss = "$&tstop"
      stop when time > $tss
      resume
      delete all
    end
  end
end
let clk_settled = settled
let clk_window_ns = c0
let clk_change_rise_ps = dr*1e12
let clk_change_fall_ps = df*1e12
let clk_change_duty_ps = dd*1e12
let vdd_v = v(vdd_cl)[0]
let vh = vdd_v/2
let vl = v(crx_p) - v(crx_n)
let va = v(xcrx.a_p) - v(xcrx.a_n)
let dva = deriv(va)
let dvl = deriv(vl)
let tw0 = c0*1n
let tw1 = (c0 + 6)*1n
let n = 0
let s_tx = 0
let s_sr = 0
let s_sl = 0
let s_rl = 0
let s_un = 0
let s_fl = 0
let s_dl = 0
let c = c0
while c lt c0 + 6
  let t0 = c*1n
  $ launch: clkpi's out (the predriver's pin) rising and falling in this cycle
  meas tran tq_r when v(pi_p)=$&vh rise=1 td=$&t0
  meas tran tq_f when v(pi_p)=$&vh fall=1 td=$&tq_r
  meas tran tbp_r when v(xdrv.bot{$seg}_p)=$&vh rise=1 td=$&tq_r
  meas tran tbn_f when v(xdrv.bot{$seg}_n)=$&vh fall=1 td=$&tq_r
  meas tran tbp_f when v(xdrv.bot{$seg}_p)=$&vh fall=1 td=$&tq_f
  meas tran tbn_r when v(xdrv.bot{$seg}_n)=$&vh rise=1 td=$&tq_f
  let s_tx = s_tx + (tbp_r - tq_r) + (tbn_f - tq_r) + (tbp_f - tq_f) + (tbn_r - tq_f)
  $ receive: the line's crossings in this cycle, then ck rising and ck_b rising after them
  meas tran tl_r when vl=0 rise=1 td=$&t0
  meas tran tl_f when vl=0 fall=1 td=$&tl_r
  meas tran tc_r when v(ck)=$&vh rise=1 td=$&tl_r
  meas tran tcb_r when v(ck_b)=$&vh rise=1 td=$&tl_f
  $ the line's high time (falling crossing after the rising one, reduced to one period)
  let hl = (tl_f - tl_r) - 1n*floor((tl_f - tl_r)/1n)
  let s_rl = s_rl + (tc_r - tl_r)
  $ the same edge stage by stage (clkrx's out, the spine, ck; each stage under a period), so that
  $ their sum is the path's delay unwrapped, where tc_r - tl_r reads it modulo one period
  $ (each read in a window from 20 ps before the stage before's edge to a period after it: on the
  $ stand-in cells of tests/test_blocks.py, an earlier spine that followed clkrx's out by 12 ps, a search that
  $ started at that edge itself, by td or from, read 1.74e4 s; ngspice misreads a crossing within the
  $ first two time points of a search, so every stage here must be longer than 40 ps: they are)
  let tw_a = tl_r + 1n
  meas tran tk_r when v(cko)=$&vh rise=1 from=$&tl_r to=$&tw_a
  let tw_0 = tk_r - 20p
  let tw_b = tk_r + 1n
  meas tran ts_r when v(spine)=$&vh rise=1 from=$&tw_0 to=$&tw_b
  let tw_0 = ts_r - 20p
  let tw_c = ts_r + 1n
  meas tran tu_r when v(ck)=$&vh rise=1 from=$&tw_0 to=$&tw_c
  let s_un = s_un + (tu_r - tl_r)
  let s_fl = s_fl + (tcb_r - tl_f)
  let s_dl = s_dl + (hl - 0.5n)
  $ the first stage's slew at its crossings (va falls as the line rises: two inversions to ck)
  meas tran ta_f when va=0 fall=1 td=$&tl_r
  meas tran ta_r when va=0 rise=1 td=$&tl_f
  meas tran sra_f find dva at=$&ta_f
  meas tran sra_r find dva at=$&ta_r
  let s_sr = s_sr + abs(sra_f) + abs(sra_r)
  meas tran srl_r find dvl at=$&tl_r
  meas tran srl_f find dvl at=$&tl_f
  let s_sl = s_sl + abs(srl_r) + abs(srl_f)
  let n = n + 1
  let c = c + 1
end
let t_tx_clk_ps = s_tx/(4*n)*1e12
let t_ck_line_rise_ps = s_rl/n*1e12
let t_ckb_line_fall_ps = s_fl/n*1e12
let line_duty_err_ps = s_dl/n*1e12
let sr_a_v_per_ns = s_sr/(2*n)*1e-9
let sr_l_v_per_ns = s_sl/(2*n)*1e-9
echo "t_tx_clk_ps = $&t_tx_clk_ps"
echo "t_ck_line_rise_ps = $&t_ck_line_rise_ps"
let t_ck_line_rise_unwrapped_ps = s_un/n*1e12
echo "t_ck_line_rise_unwrapped_ps = $&t_ck_line_rise_unwrapped_ps"
echo "t_ckb_line_fall_ps = $&t_ckb_line_fall_ps"
echo "line_duty_err_ps = $&line_duty_err_ps"
echo "sr_a_v_per_ns = $&sr_a_v_per_ns"
echo "sr_l_v_per_ns = $&sr_l_v_per_ns"
meas tran vl_max max vl from=$&tw0 to=$&tw1
meas tran vl_min min vl from=$&tw0 to=$&tw1
let vl_pp_mv = (vl_max - vl_min)*1e3
echo "vl_pp_mv = $&vl_pp_mv"
let vcm = (v(crx_p) + v(crx_n))/2
meas tran vcm_avg avg vcm from=$&tw0 to=$&tw1
let v_cm_clk_mv = vcm_avg*1e3
echo "v_cm_clk_mv = $&v_cm_clk_mv"
meas tran qcl integ i(vsup_cl) from=$&tw0 to=$&tw1
meas tran qck integ i(vsup_ck) from=$&tw0 to=$&tw1
meas tran qcd integ i(vsup_cd) from=$&tw0 to=$&tw1
meas tran qcb integ i(vsup_cb) from=$&tw0 to=$&tw1
let e_cl_fj = -qcl*vdd_v/6*1e15
let e_ck_fj = -qck*vdd_v/6*1e15
let e_cb_fj = -qcb*vdd_v/6*1e15
echo "e_cl_fj = $&e_cl_fj"
echo "e_ck_fj = $&e_ck_fj"
let e_cd_fj = -qcd*vdd_v/6*1e15
echo "e_cd_fj = $&e_cd_fj"
echo "e_cb_fj = $&e_cb_fj"
echo "clk_settled = $&clk_settled"
echo "clk_window_ns = $&clk_window_ns"
echo "clk_change_rise_ps = $&clk_change_rise_ps"
echo "clk_change_fall_ps = $&clk_change_fall_ps"
echo "clk_change_duty_ps = $&clk_change_duty_ps"
$ ---- the fine code on the running line (see Delay code above): window w holds code w (w = 21: code 0
$      again); its switch t_lead before a rising crossing of the line, its length whole periods
if settled eq 1
  let tnow = time[length(time)-1]
  let t0 = (c0 + 5)*1n
  meas tran tx_r when vl=0 rise=1 td=$&t0
  $ the first switch: t_lead before a rising crossing, after the point the run has reached
  let ts = tx_r + (floor((tnow + t_lead - tx_r)/1n) + 1)*1n - t_lead
  $ the longest delay the windows may read: the settled path's, or a period more where the settled
  $ reading (taken within a period of its crossing) is under t_skip, since code 0 is then read an
  $ edge later (a path longer than a period: slow_cold, 1.14 ns)
  let dmax = t_ck_line_rise_ps*1e-12
  if dmax < t_skip
    let dmax = dmax + 1n
  end
  let dmb = t_ckb_line_fall_ps*1e-12
  if dmb < t_skip
    let dmb = dmb + 1n
  end
  if dmb > dmax
    let dmax = dmb
  end
  set tss = "$&ts"
  stop when time > $tss
  resume
  delete all
  let d_ckp = 0
  let d_ckbp = 0
  let w = 0
  while w lt 22
    $ ---- window w: its code now (the run stopped at the switch), its length from the longest delay read
    $      so far and t_ahead more
    let code = w
    if w eq 21
      let code = 0
    end
    let kt = 1
    while kt le 20
      let vt = 0
      if code ge kt
        let vt = vdd_c
      end
      set ktl = "$&kt"
      alter vdt$ktl dc = $&vt
      let kt = kt + 1
    end
    let tsw = time[length(time)-1]
    let nwp = ceil((t_lead + 0.5n + dmax + t_ahead + t_guard)/1n)
    let tn = ts + nwp*1n
    set tns = "$&tn"
    stop when time > $tns
    resume
    delete all
    let tnx = time[length(time)-1]
    let vl = v(crx_p) - v(crx_n)
    $ the line's first rising 0-V crossing t_settle after the switch, and the falling one after it
    let t0 = tsw + t_settle
    meas tran tl_r when vl=0 rise=1 td=$&t0
    meas tran tl_f when vl=0 fall=1 td=$&tl_r
    $ code 0 (window 0): each edge searched from t_skip after its crossing (no path is that fast);
    $ the other windows from the window before's delay less t_back (at w = 21, where the code goes back
    $ to 0, from code 0's delay less t_back)
    if w eq 0
      let tc0 = tl_r + t_skip
      let tb0 = tl_f + t_skip
    else
      let tc0 = tl_r + d_ckp - t_back
      let tb0 = tl_f + d_ckbp - t_back
    end
    meas tran tc_r when v(ck)=$&vh rise=1 td=$&tc0
    meas tran tb_r when v(ck_b)=$&vh rise=1 td=$&tb0
    if w eq 0
      let d_ck0 = tc_r - tl_r
      let d_ckb0 = tb_r - tl_f
    end
    let d_ckp = tc_r - tl_r
    let d_ckbp = tb_r - tl_f
    if w eq 20
      let d_ckp = d_ck0
      let d_ckbp = d_ckb0
    end
    if tc_r - tl_r > dmax
      let dmax = tc_r - tl_r
    end
    if tb_r - tl_f > dmax
      let dmax = tb_r - tl_f
    end
    let t_ck = (tc_r - tl_r)*1e12
    let t_ckb = (tb_r - tl_f)*1e12
    $ how long before the next switch both edges were out (the code held while they ran), and how
    $ long after the switch the crossing came
    let t_hold = (tnx - tc_r)*1e12
    if tb_r > tc_r
      let t_hold = (tnx - tb_r)*1e12
    end
    let t_set = (tl_r - tsw)*1e12
    let t_w = nwp
    set wl = "$&w"
    if w lt 21
      echo "t_ck_ps_$wl = $&t_ck"
      echo "t_ckb_ps_$wl = $&t_ckb"
      echo "t_hold_ps_$wl = $&t_hold"
      echo "t_settle_ps_$wl = $&t_set"
      echo "t_win_ns_$wl = $&t_w"
    end
    if w eq 21
      echo "t_ck_ps_0_end = $&t_ck"
      echo "t_ckb_ps_0_end = $&t_ckb"
      echo "t_hold_ps_0_end = $&t_hold"
      echo "t_settle_ps_0_end = $&t_set"
      echo "t_win_ns_0_end = $&t_w"
    end
    $ no figure of the next window may read this one's if a measurement fails
    unlet tl_r tl_f tc0 tb0 tc_r tb_r t_ck t_ckb t_hold t_set
    let ts = tn
    let w = w + 1
  end
end
rusage all
echo "model_clk_done = 1"
.endc
.end
