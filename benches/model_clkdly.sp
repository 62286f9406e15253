* model_clkdly -- the shared delay trim for the link model: the extra delay of the clock spine's out rising and out_b rising at each of clkdly's 32 shared codes against code 0
* Run: `python -m gapcap.blocks --corner typical --out build/blocks/typical` (gapcap.blocks.clock puts signoff's
*   header and netlist, or the design-time ones, ahead of this body; the delay code's timing from the constants
*   that gapcap.blocks.clock checks its read-outs against).
* Why a deck of its own: benches/model_clk.sp reads the whole path (driver, route, pads, rxterm, clkrx, clkdly,
*   clkbuf, the slicers, div4) at both codes 0 and clkbuf's fine codes; the shared code changes only clkdly's
*   delay, behind clkrx and ahead of the spine, whose edge reaches each clkbuf the same at every code (clkdly's
*   output stage drives the spine at every code), so the link model adds this deck's table to model_clk's path
*   (t_cdly + t_dly). Stepping the 31 shared codes in model_clk took 316 s of analysis at typical against about
*   70 s without them (design-time runs on this commit's netlists); this deck carries clkrx and clkdly alone.
* Path: the forwarded 1 GHz clock as a bench source, as benches/clkrx_temp_tb.sp drives it (two complementary
*   pulse sources, 80 ps ramps, 250 mV peak-to-peak per side at 1.1 V common mode, behind 100 ohm each, 150 fF on
*   each pin for the pad and ESD; the line starts at its common mode) -> clkrx -> clkdly (its unit lines from
*   bench sources, each behind 1 kOhm into 10 fF; the spine's estimated load is inside clkdly) -> on each of out
*   and out_b the lane's own bit's clkbuf input as 2.0 fF (clkdly's estimate for each of the other 15).
* Delay code: after settle_ns at code 0, one code a window on the running clock: 0, 1, .., 31 and 0 again. A
*   window's lines are set by `alter` at a stop and the run resumed, t_lead (400 ps) before a whole nanosecond,
*   954 ps before the source's next rising crossing (see Window phase); the window reads the first rising
*   crossing t_settle after the switch and the falling one after it: out rising (vdd/2) after the
*   rising crossing (in_p - in_n = 0), out_b rising after the falling one. Code 0's edges are searched from
*   t_skip (50 ps) after their crossing, every other window's from the window before's delay less t_back
*   (100 ps); a window lasts the fewest whole periods that put the next switch t_guard (50 ps) after its edges,
*   sized from the longest delay read so far (at least 1 ns) and t_ahead (100 ps) more (as benches/model_clk.sp
*   reads its codes).
* Printed:
*   t_sp_ps_C, t_spb_ps_C  source rising crossing -> out rising, falling crossing -> out_b rising, shared code
*                  C = 0..31; t_sp_ps_0_end, t_spb_ps_0_end: code 0 again in the last window
*   t_hold_ps_C, t_settle_ps_C, t_win_ns_C (and _0_end)  the window's hold (its edges before the next switch),
*                  settling (its crossing after its switch) and length
*   e_cd_pj_per_ns_C0 / _C31  clkdly's supply energy per ns over 4 cycles at codes 0 and 31 (for docs)
*   gapcap.blocks.clock gives t_cdly_e_s[C] = t_sp_ps_C - t_sp_ps_0 and t_cdly_o_s[C] = t_spb_ps_C - t_spb_ps_0.
* Window phase: the source's rising crossing comes 0.55 ns into each nanosecond, so a switch at a whole
*   nanosecond less t_lead comes 954 ps before the crossing its window reads (t_settle_ps_C), and with the
*   1-ns floor of the delay each window is 3 ns. Switching t_lead before the crossing and sizing the
*   windows from the delays read (2 ns up to code 18 at typical) read the rising edge up to 0.54 ps later
*   at codes 5, 9, .., 29 (growing with the code; the falling edge, read 0.5 ns later, within 0.03 ps):
*   at 400 ps those codes have not settled, so the phase and the floor stay. A lead-in (settle_ns) of
*   10 ns left code 0 0.42 ps off its settled reading at slow_cold; it stays 20 ns. (Design-time runs,
*   the record "ci_cost, attempt 3".)
* Pass rule: none here (the link model's parameters; gapcap.blocks checks them for sanity).
.param swing=0.25 cm=1.1 tr_in=80p
.param settle_ns=20
.param t_settle=300p t_skip=50p t_back=100p t_guard=50p t_ahead=100p t_lead=400p
.csparam settle_ns={settle_ns} vdd_c={vdd}
.csparam t_settle={t_settle} t_skip={t_skip} t_back={t_back} t_guard={t_guard} t_ahead={t_ahead} t_lead={t_lead}
vsup_rx vdd_rx 0 {vdd}
vsup_cd vdd_cd 0 {vdd}
* --- the forwarded clock: in_p rises at 0.5 ns + k ns (vst_p / vst_n: the line starts at its common mode)
vsp src_p0 0 pulse({cm-swing/2} {cm+swing/2} 0.5n {tr_in} {tr_in} {0.5n-tr_in} 1n)
vsn src_n0 0 pulse({cm+swing/2} {cm-swing/2} 0.5n {tr_in} {tr_in} {0.5n-tr_in} 1n)
vst_p src_p src_p0 pwl(0 {swing/2} 0.5n {swing/2} {0.5n+tr_in} 0)
vst_n src_n src_n0 pwl(0 {-swing/2} 0.5n {-swing/2} {0.5n+tr_in} 0)
rsp src_p in_p 100
rsn src_n in_n 100
cpad_p in_p 0 150f
cpad_n in_n 0 150f
xcrx in_p in_n cko cko_b vdd_rx 0 clkrx
* --- clkdly's unit lines: ct<k> high for every k up to the shared code, each behind 1 kOhm into 10 fF
vct1 ct1_s 0 dc 0
rct1 ct1_s ct1 1k
cct1 ct1 0 10f
vct2 ct2_s 0 dc 0
rct2 ct2_s ct2 1k
cct2 ct2 0 10f
vct3 ct3_s 0 dc 0
rct3 ct3_s ct3 1k
cct3 ct3 0 10f
vct4 ct4_s 0 dc 0
rct4 ct4_s ct4 1k
cct4 ct4 0 10f
vct5 ct5_s 0 dc 0
rct5 ct5_s ct5 1k
cct5 ct5 0 10f
vct6 ct6_s 0 dc 0
rct6 ct6_s ct6 1k
cct6 ct6 0 10f
vct7 ct7_s 0 dc 0
rct7 ct7_s ct7 1k
cct7 ct7 0 10f
vct8 ct8_s 0 dc 0
rct8 ct8_s ct8 1k
cct8 ct8 0 10f
vct9 ct9_s 0 dc 0
rct9 ct9_s ct9 1k
cct9 ct9 0 10f
vct10 ct10_s 0 dc 0
rct10 ct10_s ct10 1k
cct10 ct10 0 10f
vct11 ct11_s 0 dc 0
rct11 ct11_s ct11 1k
cct11 ct11 0 10f
vct12 ct12_s 0 dc 0
rct12 ct12_s ct12 1k
cct12 ct12 0 10f
vct13 ct13_s 0 dc 0
rct13 ct13_s ct13 1k
cct13 ct13 0 10f
vct14 ct14_s 0 dc 0
rct14 ct14_s ct14 1k
cct14 ct14 0 10f
vct15 ct15_s 0 dc 0
rct15 ct15_s ct15 1k
cct15 ct15 0 10f
vct16 ct16_s 0 dc 0
rct16 ct16_s ct16 1k
cct16 ct16 0 10f
vct17 ct17_s 0 dc 0
rct17 ct17_s ct17 1k
cct17 ct17 0 10f
vct18 ct18_s 0 dc 0
rct18 ct18_s ct18 1k
cct18 ct18 0 10f
vct19 ct19_s 0 dc 0
rct19 ct19_s ct19 1k
cct19 ct19 0 10f
vct20 ct20_s 0 dc 0
rct20 ct20_s ct20 1k
cct20 ct20 0 10f
vct21 ct21_s 0 dc 0
rct21 ct21_s ct21 1k
cct21 ct21 0 10f
vct22 ct22_s 0 dc 0
rct22 ct22_s ct22 1k
cct22 ct22 0 10f
vct23 ct23_s 0 dc 0
rct23 ct23_s ct23 1k
cct23 ct23 0 10f
vct24 ct24_s 0 dc 0
rct24 ct24_s ct24 1k
cct24 ct24 0 10f
vct25 ct25_s 0 dc 0
rct25 ct25_s ct25 1k
cct25 ct25 0 10f
vct26 ct26_s 0 dc 0
rct26 ct26_s ct26 1k
cct26 ct26 0 10f
vct27 ct27_s 0 dc 0
rct27 ct27_s ct27 1k
cct27 ct27 0 10f
vct28 ct28_s 0 dc 0
rct28 ct28_s ct28 1k
cct28 ct28 0 10f
vct29 ct29_s 0 dc 0
rct29 ct29_s ct29 1k
cct29 ct29 0 10f
vct30 ct30_s 0 dc 0
rct30 ct30_s ct30 1k
cct30 ct30 0 10f
vct31 ct31_s 0 dc 0
rct31 ct31_s ct31 1k
cct31 ct31 0 10f
xcdly cko cko_b
+ ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15 ct16 ct17 ct18 ct19 ct20 ct21 ct22 ct23 ct24 ct25 ct26 ct27 ct28 ct29 ct30 ct31
+ sp sp_b vdd_cd 0 clkdly
* --- the lane's own bit's clkbuf input on each spine phase: 2.0 fF, as clkdly counts the other 15 bits' inputs
*     (one inverter 0.42 / 0.84 um each; the deck carries cells only, so that the tests' stand-ins run it)
cld_sp sp 0 2f
cld_spb sp_b 0 2f
.options reltol=5e-3 abstol=1e-12 vntol=1e-6 method=trap

.control
set num_threads=1                                  $ one thread a run
save v(in_p) v(in_n) v(sp) v(sp_b) i(vsup_cd)
let tstop0 = settle_ns*1n - t_lead
set tss = "$&tstop0"
stop when time > $tss
tran 2p 400n 0 20p
delete all
let vh = vdd_c/2
let ts = settle_ns*1n - t_lead
let d_p = 0
let d_pb = 0
let dmax = 1n
let w = 0
while w lt 33
  $ ---- window w: shared code w (w = 32: code 0 again), set at the stop t_lead before a rising crossing
  let ccode = w
  if w eq 32
    let ccode = 0
  end
  let kt = 1
  while kt le 31
    let vt = 0
    if ccode ge kt
      let vt = vdd_c
    end
    set ktl = "$&kt"
    alter vct$ktl dc = $&vt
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
  let vl = v(in_p) - v(in_n)
  let t0 = tsw + t_settle
  meas tran tl_r when vl=0 rise=1 td=$&t0
  meas tran tl_f when vl=0 fall=1 td=$&tl_r
  if w eq 0
    let tc0 = tl_r + t_skip
    let tb0 = tl_f + t_skip
  else
    let tc0 = tl_r + d_p - t_back
    let tb0 = tl_f + d_pb - t_back
  end
  meas tran tc_r when v(sp)=$&vh rise=1 td=$&tc0
  meas tran tb_r when v(sp_b)=$&vh rise=1 td=$&tb0
  let d_p = tc_r - tl_r
  let d_pb = tb_r - tl_f
  if w eq 31
    let d_p = d_p0
    let d_pb = d_pb0
  end
  if w eq 0
    let d_p0 = d_p
    let d_pb0 = d_pb
  end
  if tc_r - tl_r > dmax
    let dmax = tc_r - tl_r
  end
  if tb_r - tl_f > dmax
    let dmax = tb_r - tl_f
  end
  let t_sp = (tc_r - tl_r)*1e12
  let t_spb = (tb_r - tl_f)*1e12
  let t_hold = (tnx - tc_r)*1e12
  if tb_r > tc_r
    let t_hold = (tnx - tb_r)*1e12
  end
  let t_set = (tl_r - tsw)*1e12
  let t_w = nwp
  set wl = "$&w"
  if w lt 32
    echo "t_sp_ps_$wl = $&t_sp"
    echo "t_spb_ps_$wl = $&t_spb"
    echo "t_hold_ps_$wl = $&t_hold"
    echo "t_settle_ps_$wl = $&t_set"
    echo "t_win_ns_$wl = $&t_w"
  else
    echo "t_sp_ps_0_end = $&t_sp"
    echo "t_spb_ps_0_end = $&t_spb"
    echo "t_hold_ps_0_end = $&t_hold"
    echo "t_settle_ps_0_end = $&t_set"
    echo "t_win_ns_0_end = $&t_w"
  end
  $ clkdly's energy over the window's last 4 whole periods at codes 0 and 31
  if w eq 0 or w eq 31
    let te1 = tnx - 0.2n
    let te0 = te1 - 4n
    meas tran qcd integ i(vsup_cd) from=$&te0 to=$&te1
    let ecd = -qcd*vdd_c/4*1e12
    if w eq 0
      echo "e_cd_pj_per_ns_c0 = $&ecd"
    else
      echo "e_cd_pj_per_ns_c31 = $&ecd"
    end
    unlet qcd
  end
  unlet tl_r tl_f tc0 tb0 tc_r tb_r t_sp t_spb t_hold t_set
  let ts = tn
  let w = w + 1
end
rusage all
echo "model_clkdly_done = 1"
.endc
.end
