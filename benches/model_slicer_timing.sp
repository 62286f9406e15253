* model_slicer_timing -- the slicer's sampling instant, clk->q delay, input capacitance, integration window
*
* Composed by gapcap.blocks.slicer (measure_slicer): title, signoff's header and netlist, then a
*   `.param vcm_v=<V> tclk_edge_s=<s> tmax_s=<s>` line (the input common mode, the clock's
*   20..80 % edge at the clk pin, the transient's largest step: 5 ps, TIMING_TMAX_S), then this body. Not a
*   runbench deck (it includes no cells).
* Device under test: xdut, one slicer cell at trim code 000000, no mismatch; inputs and load as in
*   model_slicer_trim (per side a source, 50 ohm, 1 pF; q into the deserialiser's input inverter,
*   q_b into a dummy of it, 2 fF of wire on each). Each side's source is a DC source (common mode
*   and a static level) in series with a pulse source (the step).
* Clock (tclk_edge_s, set per corner by gapcap.blocks.slicer, CLK_EDGE_20_80_S): shaped by CMOS, as
*   benches/slicer_clkq_edge.sp shapes it. An ideal 1 GHz pulse (30 ps ramps, 50 % rising at 0.5,
*   1.5, ... ns) drives a pre-stage inverter (Wn 1.4 / Wp 3.5 um, m = 3) and an output-stage
*   inverter (Wn 2.8 / Wp 7 um, m = 6) on their own supply vddc, into the clk pin and a load
*   capacitor cload; cload is searched first (secant, at most 8 transients of 2.2 ns with a largest
*   step of 2 ps, the input at +10 mV) until the pin's rising 20..80 % time is tclk_edge_s to
*   0.3 ps. (At the deck's 20 ps the search met too few points on a fast corner's edge: at fast the
*   edge read 25.3 ps with no load and 24.9 ps with 40 fF, and the secant stalled; design-time run.) clk_edge_rise_s, clk_edge_fall_s (80..20 %), clk_cload_f, clk_cal_iters and
*   clk_pin_delay_s (the pin's 50 % point behind the source's) are printed; an edge the driver
*   can't reach with no load prints clk_edge_fail = 1 and stops the deck (gapcap.blocks.slicer
*   raises). Until this deck took the edge as a parameter its clock was a linear 58 ps ramp behind
*   50 ohm (about 35 ps 20..80 % at the pin).
* A reference copy of the input network (ref_p, ref_n: the same sources, 50 ohm and 1 pF, no
*   slicer) shows the pins' waveform without the latch's kickback; gapcap.blocks.slicer reads the
*   step's 50 % crossing there.
*
* Measurements:
*   cin_pre_ff   small-signal capacitance into in_p at 100 MHz at the operating point with clk
*       low (precharge; the one DC solution).
*   cin_dec_win_ff, cin_dec_lose_ff   the same with clk held high and in_p 20 mV above in_n (its
*       side wins) and below (it loses). The operating point of a latch with its clock held
*       high is either state or the balanced (metastable) one, whichever Newton meets, so
*       1 kOhm from the o node that must be low to ground (no current in it once decided)
*       picks the decided state; q_dec_win_v, q_dec_lose_v show it.
*   clk->q: cycles 0..3 at alternating +-CQA (10 mV differential), each decision the opposite of the one
*       before; the waveforms (wrdata slicer_timing.txt) give gapcap.blocks.slicer q's delays
*       and the integration window from cycles 2 (q falls) and 3 (q rises). (The deck ran 8
*       such cycles, read in 6 and 7; in those runs every cycle from 1 on gave the same clk->q
*       to 0.01 ps, T_int to 0.02 ps and the x precharge level to 0.1 mV, at typical, slow and
*       fast, design-time, extracted slicer.)
*   sampling instant: a step from -STP to +STP (STP = 100 mV differential), 100 ps ramp (0-100 %)
*       at the sources, made at a time d after the clk pin's 50 % point of a test decision (the
*       source's 50 % point plus clk_pin_delay_s); each trial is two decisions, a rest decision at -STP (so the test follows a 0)
*       and the test. Bisection on d, first over +-RNG/8 (31.25 ps) in NBIS - 3 (8) halvings,
*       a bracket on the grid of +-RNG (250 ps) in NBIS (11): where the flip lies inside it, the
*       same last bracket as the wide search (0.24 ps); where a bracket end never moved (the flip
*       outside it), the wide search runs after it (timing_wide = 1). flip_rise_s is the time
*       after the clock source's 50 % point at which the step (at the sources) flips the test's
*       decision: the last bracket's mid-point plus clk_pin_delay_s; flip_rise_lo_s / _hi_s the
*       bracket, the same way. (At code 000000 the falling step after a 1 is the
*       rising one's mirror image: not run.) With the 58 ps linear clock ramp the deck had before,
*       the flip lay at -2.8, +6.2 and +17.7 ps at fast, typical and slow (design-time runs,
*       extracted slicer, vcm 1.10 V); the narrow bracket
*       took 6 of the deck's 30 cycles out (typical: 5691 against 6997 Newton iterations, the
*       same figures to the last digit), and 4 clk->q cycles in place of 8 four more (4751
*       iterations; the figures within 0.001 ps).
* Measured at the clock buffer's 60 ps target (the edge at every corner until its figures are in;
*   `gapcap.blocks.slicer.run_timing` at each corner's data common mode from its parameter file,
*   design-time runs, extracted slicer, 5 ps step): t_sample_offset_s
*   | | typical | slow | fast | slow_cold |
*   | 60 ps CMOS edge | 51.97 ps | 74.00 ps | 34.11 ps | 62.02 ps |
*   | 58 ps linear ramp behind 50 ohm, 5 ps step | 47.02 ps | 68.06 ps | 31.32 ps | 54.48 ps |
*   | the same at 20 ps (the model's figure until now) | 47.04 ps | 67.25 ps | 32.99 ps | 53.17 ps |
*   t_clk_q_s 272.4 / 359.8 / 213.6 / 335.5 ps (the 58 ps ramp at 20 ps: 265.9 / 351.6 / 211.2 /
*   325.4 ps); the pin's edge read 60.19 / 60.12 / 60.07 / 60.13 ps rising, 53.2 / 57.5 / 49.3 /
*   46.9 ps falling; cload 245.3 / 179.1 / 311.7 / 174.3 fF; the search took 3..4 transients; the flip lay in
*   the narrow bracket except at slow (timing_wide = 1).
* Figures: the above, the clock's (clk_*), cq_cycles, timing_cycles, timing_wide, timing_done = 1 last (all echoed
*   after the last resume: ngspice's messages while it runs would break their lines).
*
* ---- the transient's largest step and the clock's edge (from the .param line), read by the
* ---- control section ----
vtmax tmax_n 0 {tmax_s}
vtedge tedge_n 0 {tclk_edge_s}

* ---- supplies: vsup feeds the slicer alone, vsupl the load, vsupc the clock driver ----
vsup vdd 0 {vdd}
vsupl vddl 0 {vdd}
vsupc vddc 0 {vdd}

* ---- clock: 1 GHz ideal pulse -> pre-stage inverter -> output-stage inverter -> clk pin, cload ----
vclk clk_src 0 pulse(0 {vdd} 0.485n 30p 30p 470p 1n)
xmc1n clk_m clk_src 0 0 sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 m=3 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmc1p clk_m clk_src vddc vddc sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 m=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmc2n clk clk_m 0 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 m=6 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmc2p clk clk_m vddc vddc sky130_fd_pr__pfet_01v8 w=7 l=0.15 m=6 ad=2.03 as=2.03 pd=14.58 ps=14.58
cload clk 0 1f

* ---- inputs: common mode and level (DC), step (pulse), 50 ohm, ammeter, 1 pF ----
vinp cm_p 0 dc {vcm_v} ac 0
vstp src_p cm_p pulse(0 0 1000n 100p 100p 1n 2000n)
rsp src_p lin_p 50
csp lin_p 0 1p
vamp lin_p in_p 0
vinn cm_n 0 dc {vcm_v}
vstn src_n cm_n pulse(0 0 1000n 100p 100p 1n 2000n)
rsn src_n lin_n 50
csn lin_n 0 1p
van lin_n in_n 0
* reference copy of the input network, no slicer
rrp src_p ref_p 50
crp ref_p 0 1p
rrn src_n ref_n 50
crn ref_n 0 1p

* ---- trim code 000000 ----
vtr0 tr0 0 0
vtr1 tr1 0 0
vtr2 tr2 0 0
vtr3 tr3 0 0
vtr4 tr4 0 0
vtr5 tr5 0 0

* ---- device under test ----
xdut in_p in_n clk tr0 tr1 tr2 tr3 tr4 tr5 q q_b vdd 0 slicer

* ---- bench: resistors that pick the decided state for the input-capacitance analyses (1 kOhm
* ---- from the o node that must be low to ground; 1 TOhm otherwise) ----
rfn xdut.o_n 0 1e12
rfp xdut.o_p 0 1e12

* ---- load: the deserialiser's input inverter on q, a dummy of it on q_b, 2 fF of wire on each
*      (as spice/lane_rx.spice loads both outputs) ----
xmlq_n lq q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlq_p lq q vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmlqb_n lqb q_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlqb_p lqb q_b vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwq q 0 2f
cwqb q_b 0 2f

.option bypass=1

.control
set num_threads=1
let vcm = @vinp[dc]
let vddv = @vsup[dc]
let tmx = @vtmax[dc]
set tmxs = "$&tmx"
let cqa = 10e-3
let stp = 100e-3
let rng = 250e-12
let nbis = 11
let tr = 100e-12
let tq = 440e-12
let tedge = @vtedge[dc]
set tgt = "$&tedge"
let x = 0.5*vddv
set vh = "$&x"
let x = 0.2*vddv
set v20 = "$&x"
let x = 0.8*vddv
set v80 = "$&x"
set vcms = "$&vcm"

$ ---------------- the clock's edge: cload by secant on the pin's rising 20..80 % time ----------------
$ (the input at +10 mV, a decided latch; each analysis plot destroyed after use, the state kept in
$ variables: vectors made above live in the const plot)
let x = vcm + 5e-3
alter vinp dc = x
let x = vcm - 5e-3
alter vinn dc = x
set c_a = 0.1e-15
set e_a = 0
set c_b = 0
set e_b = 0
set cl = 0.1e-15
set pd = 0
set er = 0
set ef = 0
set it = 0
set cal_ok = 0
set cal_fail = 0
while $it lt 8
  alter cload c = $cl
  tran 1p 2.2n 0 2p
  meas tran t20 when v(clk)=$v20 rise=2
  meas tran t80 when v(clk)=$v80 rise=2
  meas tran t50 when v(clk)=$vh rise=2
  meas tran tf80 when v(clk)=$v80 fall=2
  meas tran tf20 when v(clk)=$v20 fall=2
  let x = t80 - t20
  set er = "$&x"
  let x = tf20 - tf80
  set ef = "$&x"
  let x = t50 - 1.5n
  set pd = "$&x"
  destroy all
  let x = $it + 1
  set it = "$&x"
  let err = $er - $tgt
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
    set e_a = $er
    $ second point: about 0.17 ps a fF (the output stage at typical and slow, design-time runs)
    let cn = ($tgt - $er)/0.17e-12*1e-15
    set cl = "$&cn"
  else
    set c_b = $c_a
    set e_b = $e_a
    set c_a = $cl
    set e_a = $er
    let de = $e_a - $e_b
    if abs(de) lt 0.05e-12
      $ the edge no longer moves with the load: no secant step to take
      break
    end
    let cn = $c_a + ($tgt - $e_a)*($c_a - $c_b)/de
    if cn lt 0.1e-15
      let cn = 0.1e-15
    end
    set cl = "$&cn"
  end
end
if $cal_ok eq 0
  echo "clk_edge_fail = 1"
  echo "clk_edge_rise_s = $er"
  echo "clk_edge_asked_s = $tgt"
  echo "clk_cload_f = $cl"
  quit
end
alter cload c = $cl
alter vinp dc = vcm
alter vinn dc = vcm
let pdly = $pd

$ ---------------- input capacitance, 100 MHz ----------------
alter vinp ac = 1
ac lin 1 100meg 100meg
let c = imag(i(vamp)/v(in_p))/(2*pi*1e8)*1e15
set cpre = "$&c"
destroy all
$ decided: clk held high, in_p 20 mV above in_n (wins) and below (loses); the operating point
$ of a latch with clk held high is found in either state or balanced (metastable), so 1 kOhm from
$ the o node that must be low to ground picks the decided state (no current flows in it there);
$ q shows which
alter @vclk[pulse] = [ $&vddv $&vddv 0 30p 30p 470p 1n ]
foreach sgn 1 -1
  let hv = $sgn*10e-3
  if hv gt 0
    set side = win
    alter rfn r = 1k
    alter rfp r = 1e12
  else
    set side = lose
    alter rfn r = 1e12
    alter rfp r = 1k
  end
  let vp = vcm + hv
  let vn = vcm - hv
  alter vinp dc = vp
  alter vinn dc = vn
  op
  let qv = v(q)
  if hv gt 0
    set qwin = "$&qv"
  else
    set qlose = "$&qv"
  end
  destroy all
  ac lin 1 100meg 100meg
  let c = imag(i(vamp)/v(in_p))/(2*pi*1e8)*1e15
  if hv gt 0
    set cwin = "$&c"
  else
    set close = "$&c"
  end
  destroy all
end
alter rfn r = 1e12
alter rfp r = 1e12
alter vinp dc = vcm
alter vinn dc = vcm
alter vinp ac = 0
alter @vclk[pulse] = [ 0 $&vddv 0.485n 30p 30p 470p 1n ]

$ ---------------- one transient: clk->q (cycles 0..3), then the sampling-instant bisections ----------------
save clk q xdut.o_p xdut.o_n xdut.x_p xdut.x_n ref_p ref_n src_p src_n in_p in_n vamp#branch
let n = 0
let ncq = 4
$ cycle 0 at -cqa, then alternating
let hv = -cqa/2
let vp = vcm + hv
let vn = vcm - hv
alter vinp dc = vp
alter vinn dc = vn
while n lt ncq
  let tstop = n*1n + 0.96n + pdly
  set tss = "$&tstop"
  stop when time > $tss
  if n eq 0
    tran 5p 200n 0 $tmxs
  else
    resume
  end
  delete all
  let n = n + 1
  let hv = -hv
  if n eq ncq
    let hv = 0
  end
  let vp = vcm + hv
  let vn = vcm - hv
  alter vinp dc = vp
  alter vinn dc = vn
end
let ncqd = n

alter vinp dc = vcm
alter vinn dc = vcm

$ sampling instant: dirn 1 = rising step (after a 0), dirn -1 = falling step (after a 1)
$ first over +-RNG/8 in NBIS - 3 halvings (the same grid, the same last bracket where the flip lies
$ inside it); where the flip is not inside (a bracket end never moved), again over +-RNG in NBIS
let nwide = 0
foreach dirn 1
  let sg = $dirn
  let pass = 0
  while pass lt 2
    let lo = -rng/8
    let hi = rng/8
    let nb = nbis - 3
    if pass eq 1
      let lo = -rng
      let hi = rng
      let nb = nbis
    end
    let lo0 = lo
    let hi0 = hi
    let k = 0
    while k lt nb
      let d = (lo + hi)/2
      $ cycle n: rest at the start level; cycle n+1: the test, step at d after its clk pin edge
      let te = (n + 1)*1n + 0.5n + pdly
      let td = te + d - tr/2
      let pw = te + tq + 10p - td - tr
      let v1 = -sg*stp/2
      let v2 = sg*stp/2
      let w1 = -v1
      let w2 = -v2
      alter @vstp[pulse] = [ $&v1 $&v2 $&td $&tr $&tr $&pw 2000n ]
      alter @vstn[pulse] = [ $&w1 $&w2 $&td $&tr $&tr $&pw 2000n ]
      let tstop = (n + 1)*1n + 0.96n + pdly
      set tss = "$&tstop"
      stop when time > $tss
      resume
      delete all
      let tqa = te + tq
      set tqs = "$&tqa"
      meas tran qnow find v(q) at=$tqs
      let early = 0
      if sg gt 0 and qnow gt vddv/2
        let early = 1
      end
      if sg lt 0 and qnow lt vddv/2
        let early = 1
      end
      $ the step came before the sampling instant: the flip is later than d
      if early eq 1
        let lo = d
      else
        let hi = d
      end
      let n = n + 2
      let k = k + 1
    end
    let pass = pass + 1
    if pass eq 1
      if lo gt lo0 and hi lt hi0
        let pass = 2
      else
        let nwide = 1
      end
    end
  end
  $ relative to the clock source's 50 % point (the pin's is pdly behind it)
  let fl = (lo + hi)/2 + pdly
  let flo = lo + pdly
  let fhi = hi + pdly
end
$ finish the last cycle and write the waveforms
let tstop = (n + 1)*1n
set tss = "$&tstop"
stop when time > $tss
resume
delete all
wrdata slicer_timing.txt v(clk) v(q) v(xdut.o_p) v(xdut.o_n) v(xdut.x_p) v(xdut.x_n) v(ref_p) v(ref_n) v(src_p) v(src_n)
$ the figures at the end (ngspice's messages while it runs would break their lines)
echo "clk_edge_rise_s = $er"
echo "clk_edge_fall_s = $ef"
echo "clk_edge_asked_s = $tgt"
echo "clk_cload_f = $cl"
echo "clk_cal_iters = $it"
echo "clk_pin_delay_s = $&pdly"
echo "cin_pre_ff = $cpre"
echo "cin_dec_win_ff = $cwin"
echo "cin_dec_lose_ff = $close"
echo "q_dec_win_v = $qwin"
echo "q_dec_lose_v = $qlose"
echo "flip_rise_s = $&fl"
echo "flip_rise_lo_s = $&flo"
echo "flip_rise_hi_s = $&fhi"
echo "cq_cycles = $&ncqd"
echo "timing_cycles = $&n"
echo "timing_wide = $&nwide"
echo "timing_done = 1"
.endc
.end
