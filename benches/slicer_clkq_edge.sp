slicer clk->q and sampling instant against the clock's 20..80 % edge, 10 mV -- python -m gapcap.runbench benches/slicer_clkq_edge.sp --corner slow
*
* What it is for: the glitch rule (no ck or ck_b phase shorter than the drawn slicer's clk->q at the
*   clock's real edge plus 100 ps, at the slowest corner) needs clk->q at the edge the clock buffer
*   gives, not at a bench's fast ramp. This deck gives clk->q and the sampling instant at five clock
*   edges, the `edges` list of its control section (20..80 % rise times at the slicer's clk pin). Its make file
*   (benches/slicer_clkq_edge.mk) runs it at the four locked corners, one run at a time, and prints
*   the rule per edge: the slowest corner's clk->q + 100 ps.
* Device under test: xdut, one slicer (StrongARM + output latch) with its trim DAC at code 000000, no
*   mismatch; as slicer_tb, the drawn slicer's C-only extraction where gapcap.runbench gives it (the
*   default).
* Clock: shaped by CMOS, not a linear ramp. An ideal pulse (30 ps ramps, 0..100 %, its 50 % rising
*   points at 0.5, 1.5, 2.5 ... ns) drives a pre-stage inverter (Wn 1.4 / Wp 3.5 um, m = 3) and an
*   output-stage inverter (Wn 2.8 / Wp 7 um, m = 6: six of the clock buffer's output stage, Wp/Wn 2.5
*   as there), on their own supply vddc, into the slicer's clk pin and a load capacitor cload. The
*   output stage's edge has what a real buffer's edge has: a near-linear middle while the driving
*   device saturates, a rounded top and foot where it enters its linear region, and the slicer's own
*   pin (its Miller charge, its kickback onto clk) seen through the driver's finite resistance. cload
*   is searched (secant, at most CAL_MAX short transients of 2.2 ns, the input held at +10 mV) until
*   the pin's rising 20..80 % time is the edge asked, to 0.3 ps; the falling edge gets the same load.
*   An edge faster than the driver with no cload fails the run (edge_fail_<e>).
* Inputs: per side a DC source (common mode vcm = 1.1 V and a static level) in series with a pulse
*   source (the sampling step), then 1 kOhm and 50 fF to ground and a 0 V ammeter into the pin (the
*   source slicer_tb uses: the receiver line seen through a short wire). A copy of that network
*   without the slicer (ref_p, ref_n) gives the step's crossing at the pins without the kickback.
* Loads: q and q_b each drive a kit inverter (Wn 0.42 / Wp 0.84 um, the deserialiser's input stage)
*   plus 5 fF of wire, on their own supply (vddl), as slicer_tb.
* One transient an edge, held at the end of cycles (`stop`), levels set by `alter`, `resume`:
*   clk->q: cycles 0..3 at alternating +-10 mV differential, each decision the opposite of the one
*     before (the worst history, as slicer_tb); cycle 2 gives q falling, cycle 3 q rising; clk pin
*     50 % to q 50 %; tclkq_<e>_ps is the slower edge (tqr_, tqf_ give each).
*   sampling instant: a step from -100 to +100 mV differential (100 ps ramp, 0..100 %, at the
*     sources) made at a time d after the clk pin's 50 % point of a test decision; each trial is a
*     rest decision at -100 mV (the test follows a 0) and the test; q is read 0.44 ns into the cycle
*     after the test. Bisection on d over -200 .. +100 ps in NBIS (11) halvings (0.15 ps).
*     tsamp_<e>_ps = the pins' 50 % crossing of the step at which the decision flips (on the
*     reference copy), relative to the clk pin's 50 % rising crossing; positive = after the clock
*     edge. tsamp_shift_<e>_ps = tsamp_<e>_ps - tsamp_30_ps (against the 30 ps edge).
*   The clk pin's delay behind the source, tpin_<e>_ps, and the edges reached, edge_<e>_rise_ps and
*   edge_<e>_fall_ps (20..80 % / 80..20 % at the pin, cycle 3), are printed for the record.
* Time step: tran 1p ... 0 2p (a largest step of 2 ps). The ideal source's ramps stay at 30 ps at
*   every edge and the slicer's pin sees the driver's rounded edge, no source corner; the deck ran
*   through all 20 edge and corner points. (slicer_tb, whose 50-ohm clock puts the source's corners
*   on the pin, stopped at a 177 ps ramp at 2 ps and runs at 2.5 ps: the failure note "slicer bench:
*   a slow clock ramp stopped the transient at slow".)
* Figures: per edge e: cload_<e>_ff, edge_<e>_rise_ps, edge_<e>_fall_ps, tpin_<e>_ps,
*   tqr_<e>_ps, tqf_<e>_ps, tclkq_<e>_ps, tsamp_<e>_ps, tsamp_shift_<e>_ps, bis_ok_<e> (1 where the
*   flip lay inside the bisection's range), cal_iters_<e>; glitch_phase_<e>_ps = tclkq_<e>_ps + 100
*   (this corner's; the rule takes the slowest corner, the make file); edge_done = 1 last.
* Good looks like: tclkq_30_ps near slicer_tb's tclkq_10mv_ps at the same corner (slicer_tb's 30 ps
*   ramp is about 19 ps 20..80 % at the pin), clk->q and tsamp growing with the edge, bis_ok = 1.
*
* Measured (`make -f benches/slicer_clkq_edge.mk`, design-time runs, the drawn slicer's C-only
*   extraction, all 20 bisections inside their range): clk->q (the slower q edge), then the edge
*   reached at the pin in the measuring transient, then the sampling instant's shift against the
*   30 ps edge (tsamp_30_ps: 46.0 / 59.1 / 34.6 / 56.9 ps at typical / slow / fast / slow_cold)
*   | edge | typical | slow | fast | slow_cold |
*   | 30 ps | 288.1 ps (30.0), +0.0 | 362.6 ps (30.1), +0.0 | 236.3 ps (30.3), +0.0 | 357.4 ps (30.1), +0.0 |
*   | 50 ps | 292.9 ps (50.0), +4.0 | 368.5 ps (50.0), +5.1 | 239.5 ps (49.8), +2.5 | 364.1 ps (50.3), +6.0 |
*   | 70 ps | 296.9 ps (69.9), +7.0 | 373.7 ps (70.0), +9.4 | 242.0 ps (70.0), +4.2 | 369.7 ps (70.0), +11.1 |
*   | 90 ps | 300.3 ps (89.8), +9.5 | 378.2 ps (90.0), +12.9 | 244.1 ps (90.0), +5.6 | 374.9 ps (89.9), +15.7 |
*   | 110 ps | 303.3 ps (110.0), +11.6 | 382.1 ps (110.0), +16.0 | 245.9 ps (110.0), +6.4 | 379.6 ps (109.9), +19.8 |
*   The glitch rule from it (the slowest corner, slow at every edge, + 100 ps): the shortest ck or
*   ck_b phase 462.6 / 468.5 / 473.7 / 478.2 / 482.1 ps at a 30 / 50 / 70 / 90 / 110 ps edge.
*   slow_cold's clk->q stays 3..5 ps under slow's, but its sampling instant moves most.
*   At 60 ps, the new clock buffer's target at slow (the same deck with edges = ( 60 ), design-time
*   runs): clk->q 371.2 ps at slow, 366.9 ps at slow_cold, so the rule there is 471.2 ps.
*   cload reached each edge in 2..5 transients; the four corners took 13.4 min of wall time, one
*   run at a time.
*
.include spice/slicer.spice

.param vcm=1.1

* ---- supplies: vsup feeds the slicer alone, vsupl the loads, vsupc the clock driver ----
vsup vdd 0 {vdd}
vsupl vddl 0 {vdd}
vsupc vddc 0 {vdd}

* ---- clock: ideal pulse -> pre-stage inverter -> output-stage inverter -> clk pin, cload ----
vclk clk_src 0 pulse(0 {vdd} 0.485n 30p 30p 470p 1n)
xmc1n clk_m clk_src 0 0 sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 m=3 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmc1p clk_m clk_src vddc vddc sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 m=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmc2n clk_d clk_m 0 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 m=6 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmc2p clk_d clk_m vddc vddc sky130_fd_pr__pfet_01v8 w=7 l=0.15 m=6 ad=2.03 as=2.03 pd=14.58 ps=14.58
vclkm clk_d clk 0
cload clk 0 1f

* ---- inputs: common mode and level (DC), step (pulse), 1 kOhm, 50 fF, ammeter ----
vinp cm_p 0 dc {vcm}
vstp src_p cm_p pulse(0 0 1000n 100p 100p 1n 2000n)
rsp src_p lin_p 1k
csp lin_p 0 50f
vamp lin_p in_p 0
vinn cm_n 0 dc {vcm}
vstn src_n cm_n pulse(0 0 1000n 100p 100p 1n 2000n)
rsn src_n lin_n 1k
csn lin_n 0 50f
van lin_n in_n 0
* reference copy of the input network, no slicer
rrp src_p ref_p 1k
crp ref_p 0 50f
rrn src_n ref_n 1k
crn ref_n 0 50f

* ---- trim code 000000 ----
vtr0 tr0 0 0
vtr1 tr1 0 0
vtr2 tr2 0 0
vtr3 tr3 0 0
vtr4 tr4 0 0
vtr5 tr5 0 0

* ---- device under test ----
xdut in_p in_n clk tr0 tr1 tr2 tr3 tr4 tr5 q q_b vdd 0 slicer

* ---- loads: the next stage's input inverter and wire, on vddl ----
xmlq_n lq q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlq_p lq q vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmlqb_n lqb q_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlqb_p lqb q_b vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwlq q 0 5f
cwlqb q_b 0 5f

.control
set num_threads=1
set numdgt=12
$ the edges (20..80 % at the clk pin, ps); the first is the reference of the shifts
set edges = ( 30 50 70 90 110 )
set cal_max = 8
set nbis = 11
let vddv = @vsup[dc]
set vddv = "$&vddv"
let vcmv = @vinp[dc]
set vcm = "$&vcmv"
let x = 0.5*$vddv
set vh = "$&x"
let x = 0.2*$vddv
set v20 = "$&x"
let x = 0.8*$vddv
set v80 = "$&x"
$ work vectors live in the const plot between analyses (every analysis plot is destroyed after
$ use); the results are kept there, one entry an edge, and echoed at the end
destroy all
let nedg = 5
let r_fail = vector(nedg)*0
let r_iters = vector(nedg)*0
let r_cload = vector(nedg)*0
let r_er = vector(nedg)*0
let r_ef = vector(nedg)*0
let r_pd = vector(nedg)*0
let r_tqr = vector(nedg)*0
let r_tqf = vector(nedg)*0
let r_tcq = vector(nedg)*0
let r_ts = vector(nedg)*0
let r_tpd = vector(nedg)*0
let r_bok = vector(nedg)*0
set ie = 0

foreach te $edges
  let tgt = $te*1e-12
  set tgt = "$&tgt"
  $ ---------------- cload: secant on the pin's rising 20..80 % time, input at +10 mV ----------------
  let x = $vcm + 5e-3
  alter vinp dc = x
  let x = $vcm - 5e-3
  alter vinn dc = x
  alter @vstp[pulse] = [ 0 0 1000n 100p 100p 1n 2000n ]
  alter @vstn[pulse] = [ 0 0 1000n 100p 100p 1n 2000n ]
  set c_a = 0.1e-15
  set e_a = 0
  set c_b = 0
  set e_b = 0
  set cl = 0.1e-15
  set pd = 0
  set it = 0
  set cal_ok = 0
  set cal_fail = 0
  while $it lt $cal_max
    alter cload c = $cl
    tran 1p 2.2n 0 2p
    meas tran t20 when v(clk)=$v20 rise=2
    meas tran t80 when v(clk)=$v80 rise=2
    meas tran t50 when v(clk)=$vh rise=2
    let e = t80 - t20
    set e_now = "$&e"
    let x = t50 - 1.5n
    set pd = "$&x"
    destroy all
    let x = $it + 1
    set it = "$&x"
    let err = $e_now - $tgt
    if abs(err) lt 0.3e-12
      set cal_ok = 1
      break
    end
    if $it eq 1
      if err gt 0
        $ the driver with no load is slower than the edge asked
        set cal_fail = 1
        break
      end
      set c_a = $cl
      set e_a = $e_now
      set cl = 40e-15
    else
      set c_b = $c_a
      set e_b = $e_a
      set c_a = $cl
      set e_a = $e_now
      let cn = $c_a + ($tgt - $e_a)*($c_a - $c_b)/($e_a - $e_b)
      if cn lt 0.1e-15
        let cn = 0.1e-15
      end
      set cl = "$&cn"
    end
  end
  let r_iters[$ie] = $it
  if $cal_ok eq 0
    let r_fail[$ie] = 1 + $cal_fail
    let x = $ie + 1
    set ie = "$&x"
    continue
  end
  let r_cload[$ie] = $cl*1e15
  alter cload c = $cl
  $ an operating point puts the circuit's time back to 0 (a stop set behind the last analysis's
  $ end is ignored)
  op
  destroy all

  $ ---------------- one transient: clk->q (cycles 0..3), then the sampling-instant bisection ----------------
  save clk q src_p src_n ref_p ref_n
  let ncq = 4
  let tend = (ncq + 2*$nbis + 0.5)*1n
  set tend = "$&tend"
  let hv = -5e-3
  let vp = $vcm + hv
  let vn = $vcm - hv
  alter vinp dc = vp
  alter vinn dc = vn
  let n = 0
  while n lt ncq
    let tstop = n*1n + 0.96n
    set tss = "$&tstop"
    stop when time > $tss
    if n eq 0
      tran 1p $tend 0 2p
    else
      resume
    end
    delete all
    let n = n + 1
    let hv = -hv
    if n eq ncq
      let hv = 0
    end
    let vp = $vcm + hv
    let vn = $vcm - hv
    alter vinp dc = vp
    alter vinn dc = vn
  end
  $ bisection on d (the step's 50 % at the sources, after the clk pin's 50 % point, pd behind
  $ the source's as the calibration's last run read it)
  let lo = -200e-12
  let hi = 100e-12
  let lo0 = lo
  let hi0 = hi
  let k = 0
  let stp = 100e-3
  let trs = 100e-12
  while k lt $nbis
    let d = (lo + hi)/2
    $ cycle n: rest at -stp; cycle n+1: the test, the step at d after its clk pin edge
    let tep = (n + 1)*1n + 0.5n + $pd
    let td = tep + d - trs/2
    let pw = (n + 2)*1n + 0.2n - td - trs
    let v1 = -stp/2
    let v2 = stp/2
    let w1 = -v1
    let w2 = -v2
    alter @vstp[pulse] = [ $&v1 $&v2 $&td $&trs $&trs $&pw 2000n ]
    alter @vstn[pulse] = [ $&w1 $&w2 $&td $&trs $&trs $&pw 2000n ]
    let tstop = (n + 2)*1n + 0.45n
    set tss = "$&tstop"
    stop when time > $tss
    resume
    delete all
    let tq = (n + 2)*1n + 0.44n
    set tqs = "$&tq"
    meas tran qnow find v(q) at=$tqs
    $ q high: the step came before the sampling instant, the flip is later than d
    if qnow gt $vh
      let lo = d
    else
      let hi = d
    end
    let n = n + 2
    let k = k + 1
  end
  let dfl = (lo + hi)/2
  let bok = (lo gt lo0) and (hi lt hi0)
  $ finish the transient, then read it
  resume
  delete all
  meas tran tqf trig v(clk) val=$vh td=2.3n rise=1 targ v(q) val=$vh td=2.3n fall=1
  meas tran tqr trig v(clk) val=$vh td=3.3n rise=1 targ v(q) val=$vh td=3.3n rise=1
  meas tran tr20 when v(clk)=$v20 td=3.3n rise=1
  meas tran tr80 when v(clk)=$v80 td=3.3n rise=1
  meas tran tf80 when v(clk)=$v80 td=3.8n fall=1
  meas tran tf20 when v(clk)=$v20 td=3.8n fall=1
  meas tran tpin when v(clk)=$vh td=3.3n rise=1
  let sd = v(src_p) - v(src_n)
  let rd = v(ref_p) - v(ref_n)
  meas tran tsrc when sd=0 rise=last
  meas tran tref when rd=0 rise=last
  let pdm = tpin - 3.5n
  $ the flip at the pins, relative to the clk pin's crossing in this transient
  let ts = dfl + (tref - tsrc) + $pd - pdm
  let tw = tqr
  if tqf gt tqr
    let tw = tqf
  end
  let x = (tr80 - tr20)*1e12
  set s_er = "$&x"
  let x = (tf20 - tf80)*1e12
  set s_ef = "$&x"
  let x = pdm*1e12
  set s_pd = "$&x"
  let x = tqr*1e12
  set s_tqr = "$&x"
  let x = tqf*1e12
  set s_tqf = "$&x"
  let x = tw*1e12
  set s_tcq = "$&x"
  let x = ts*1e12
  set s_ts = "$&x"
  let x = (tref - tsrc)*1e12
  set s_tpd = "$&x"
  set s_bok = "$&bok"
  destroy all
  let r_er[$ie] = $s_er
  let r_ef[$ie] = $s_ef
  let r_pd[$ie] = $s_pd
  let r_tqr[$ie] = $s_tqr
  let r_tqf[$ie] = $s_tqf
  let r_tcq[$ie] = $s_tcq
  let r_ts[$ie] = $s_ts
  let r_tpd[$ie] = $s_tpd
  let r_bok[$ie] = $s_bok
  let x = $ie + 1
  set ie = "$&x"
end
$ ---- the figures, all at the end (ngspice's messages while it runs would break their lines) ----
set ie = 0
foreach te $edges
  let f = r_fail[$ie]
  if f gt 0
    echo "edge_fail_{$te} = $&f"
  else
    let ci = r_iters[$ie]
    let cf = r_cload[$ie]
    let er = r_er[$ie]
    let ef = r_ef[$ie]
    let pdv = r_pd[$ie]
    let qr = r_tqr[$ie]
    let qf = r_tqf[$ie]
    let cq = r_tcq[$ie]
    let tsv = r_ts[$ie]
    let sh = r_ts[$ie] - r_ts[0]
    let tpv = r_tpd[$ie]
    let bk = r_bok[$ie]
    let gp = cq + 100
    echo "cal_iters_{$te} = $&ci"
    echo "cload_{$te}_ff = $&cf"
    echo "edge_{$te}_rise_ps = $&er"
    echo "edge_{$te}_fall_ps = $&ef"
    echo "tpin_{$te}_ps = $&pdv"
    echo "tqr_{$te}_ps = $&qr"
    echo "tqf_{$te}_ps = $&qf"
    echo "tclkq_{$te}_ps = $&cq"
    echo "tsamp_{$te}_ps = $&tsv"
    echo "tsamp_shift_{$te}_ps = $&sh"
    echo "tstep_pin_delay_{$te}_ps = $&tpv"
    echo "bis_ok_{$te} = $&bk"
    echo "glitch_phase_{$te}_ps = $&gp"
  end
  let x = $ie + 1
  set ie = "$&x"
end
echo "edge_done = 1"
.endc
.end
