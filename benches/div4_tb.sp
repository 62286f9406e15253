div4 bench: reset release swept over a ck period, phase of the divide-by-4, tdiv, duty. Run: python -m gapcap.runbench benches/div4_tb.sp --corner typical
* What is measured
*   div4 on the spine: a 1 GHz CMOS clock (pulse, 40 ps ramps, behind 100 ohm; the stand-in for
*   clkrx's out/out_b) drives clkspine, and div4 takes the spine at its driver (spc/spc_b, the nets
*   ck/ck_b here); the spine's far end carries the lane's own bit's clkbuf input (3 fF a phase).
*   div4 carries its own estimate of the word clock's wire, the other 30 deserialiser pins and the
*   logic's clk250 input (its header); ck250/ck250_b, the far end of that wire, carry the lane's own
*   bit's two deserialiser pins (4 fF each). rst comes behind 100 ohm with 30 ps ramps.
*   The counter and the synchroniser start wherever the operating point leaves them. rst (active
*   high) rises at 1.2 ns while the clock runs and falls at trel; ck250 must stay low from 4.6 ns
*   (three ck edges after rst rose, the synchroniser's two and the counter's one, plus tdiv) to
*   the release (ck250_max_in_rst_v).
*   Sweep: trel = 7.2 ns + k x 25 ps, k = 0..39, one transient each (alterparam, reset): 40
*   release times over one whole ck period (the spine at div4 rises near 7.7 ns at typical). Each run:
*     release_before_ck  rst's 50 % fall to the next ck rising 50 % crossing at the pin
*     edges              ck rising edges after the release up to the one before ck250's first rise
*                        (4 when that first edge captures rst, 5 when the next one does)
*     tdiv_first         ck250's first rise after the release less the ck edge before it
*     tdiv               the same for ck250's second rise (the settled phase)
*     runt               max of ck250 from the release to 150 ps before its first rise (a partial
*                        pulse from a bad release shows here; 0 when ck250 stays low)
*     period, duty, pair skew (ck250_b's first fall to ck250's first rise)
*   A run is bad when edges is not 4 or 5, |tdiv_first - tdiv| > 10 ps, runt > vdd/10,
*   |period - 4 ns| > 5 ps or duty is outside 34.5..40.5 % (div4's word clock is high for 1.5 of
*   its 4 ns, 37.5 %: its header).
*   Bisection: the first pair of neighbouring releases whose edge counts differ brackets the
*   release that r1 (the synchroniser's first flop) can't decide at once; 14 halvings bring the
*   bracket to 25 ps / 2^14 (about 1.5 fs, as far as the simulator's breakpoints follow). Each
*   run is judged by the same rules, and r1's settling is read: its q (r1_sb) falling through
*   vdd/2 after the release, from the ck rising edge before it (its clock-to-q, about 110 ps at
*   typical far from the decision; longer as the release nears it). The bench reads div4's
*   internal net r1_sb by name (xdut.r1_sb).
* Figures: the sweep's worst (release_bad, the count of bad runs, must be 0), the range of edges,
*   tdiv and its first-edge deviation with the release time where it is largest, period, duty,
*   pair skew, and the largest ck250 during reset; the bisection's bad runs (bisect_bad, must be
*   0), its largest r1 settling and ck250's worst there. Per-run lines start 'sweep:' and 'bisect:'.
* Good: release_bad = 0, bisect_bad = 0, bisect_found = 1, ck250_max_in_rst_v near 0.
* Last runs (python -m gapcap.runbench benches/div4_tb.sp --corner C, schematic, div4 on the spine;
*   typical / slow / slow_cold / fast): release_bad 0 / 0 / 0 / 0 of 40, bisect_bad 0 / 0 / 0 / 0 of
*   14 (bracket 1.5..1.6 fs); edges 4..5 at every corner; tdiv 461.8 / 596.2 / 608.1 / 377.6 ps, first
*   rise within 0.24 / 0.61 / 0.47 / 0.00 ps of it; duty 37.4 / 38.1 / 37.0 / 36.6 %; pair skew 5.6 /
*   18.0 / 15.5 / 35.4 ps; runt under 0.5 mV; ck250 during reset 0.0002 / 23 / 0.00003 / 0.00005 mV (at
*   slow the tail of ck250's last fall at 4.6 ns, div4's header); r1 settled at most 344 / 499 / 496 /
*   213 ps after its edge.

.include spice/clkspine.spice
.include spice/div4.spice

.param trel=7.2n

vdd vdd 0 {vdd}
vdd_div vdd_div 0 {vdd}
* the spine: a 1 GHz CMOS clock (the stand-in for clkrx's out/out_b) into clkspine; div4 takes the spine
*   at the driver (spc/spc_b, the nets ck/ck_b here), the lane's own bit's clkbuf input loads the far end
vck ck_src 0 pulse(0 {vdd} 0.5n 40p 40p 0.46n 1n)
vckb ck_src_b 0 pulse({vdd} 0 0.5n 40p 40p 0.46n 1n)
rck ck_src ck_in 100
rckb ck_src_b ck_in_b 100
xspine ck_in ck_in_b ck ck_b sp sp_b vdd 0 clkspine
ccb sp 0 3f
ccb_b sp_b 0 3f
vrst rst_src 0 pwl(0 0 1.2n 0 1.23n {vdd} {trel} {vdd} {trel+30p} 0)
rrst rst_src rst 100
xdut ck ck_b rst ck250 ck250_b vdd_div 0 div4
* at the far end of div4's word-clock wire: the lane's own bit's two deserialiser pins (div4 carries the
*   rest of the load, its header)
cl250 ck250 0 4f
cl250b ck250_b 0 4f

.control
set num_threads=1
save v(ck) v(ck250) v(ck250_b) v(rst) v(vdd) v(xdut.r1_sb)
$ the sweep's summaries are shell variables: each run's vectors go with its plot (destroy all)
set n_bad = 0
set e_min = 99
set e_max = 0
set dev_max = 0
set dev_rel = 0
set dev_before = 0
set tdiv_min = 1e9
set tdiv_max = 0
set per_dev_max = 0
set duty_min = 100
set duty_max = 0
set skew_max = 0
set runt_max = 0
set rst_max = 0
set kk = 0
set prev_n = 0
set prev_rel = 0
set b_found = 0
set b_base = 0
set lo_as = 0
set hi_as = 25e6
set b_n_lo = 0
repeat 40
  let relv = 7.2e-9 + $kk*25e-12
  alterparam trel = $&relv
  reset
  $ 2.5 ps steps: with 2 ps ngspice stopped at 16 ns ('timestep too small', a clock breakpoint)
  tran 2.5p 18.5n
  let vhh = v(vdd)[0]/2
  set vhs = "$&vhh"
  $ ck250 during reset (after the synchroniser and the counter have flushed)
  meas tran v_rst max v(ck250) from=4.6n to=$&relv
  $ the release, the next ck edge, ck250's first two rises after the release
  meas tran t_rel when v(rst)=$vhs fall=1
  meas tran t_n1 when v(ck)=$vhs rise=1 td=$&t_rel
  meas tran t_r1 when v(ck250)=$vhs rise=1 td=$&t_rel
  meas tran t_r2 when v(ck250)=$vhs rise=2 td=$&t_rel
  meas tran t_f1 when v(ck250)=$vhs fall=1 td=$&t_r1
  meas tran t_b1 when v(ck250_b)=$vhs fall=1 td=$&t_rel
  let t_runt_to = t_r1 - 150e-12
  meas tran v_runt max v(ck250) from=$&t_rel to=$&t_runt_to
  let t_c2_from = t_r2 - 1e-9
  meas tran t_c2 when v(ck)=$vhs rise=1 td=$&t_c2_from
  $ ck rising edges from the release up to ck250's first rise
  let n = 0
  let k = 1
  let t_last = 0
  while k < 8
    meas tran t_k when v(ck)=$vhs rise=$&k td=$&t_rel
    if t_k < t_r1
      let n = n + 1
      let t_last = t_k
    end
    let k = k + 1
  end
  let tdiv1 = (t_r1 - t_last)*1e12
  let tdiv = (t_r2 - t_c2)*1e12
  let dev = abs(tdiv1 - tdiv)
  let per = (t_r2 - t_r1)*1e9
  let per_dev = abs(per - 4)*1e3
  let duty = (t_f1 - t_r1)/(t_r2 - t_r1)*100
  let skew = abs(t_b1 - t_r1)*1e12
  let before = (t_n1 - t_rel)*1e12
  let rel_ns = t_rel*1e9
  let bad = 0
  if n < 4
    let bad = 1
  end
  if n > 5
    let bad = 1
  end
  if dev > 10
    let bad = 1
  end
  if v_runt > vhh/5
    let bad = 1
  end
  if per_dev > 5
    let bad = 1
  end
  if duty < 34.5
    let bad = 1
  end
  if duty > 40.5
    let bad = 1
  end
  echo "sweep: k $kk release $&rel_ns ns, $&before ps before ck; edges $&n; tdiv_first $&tdiv1 ps, tdiv $&tdiv ps; runt $&v_runt V; period $&per ns; duty $&duty pct; skew $&skew ps; bad $&bad"
  let acc = $n_bad + bad
  set n_bad = "$&acc"
  if n < $e_min
    set e_min = "$&n"
  end
  if n > $e_max
    set e_max = "$&n"
  end
  if dev > $dev_max
    set dev_max = "$&dev"
    set dev_rel = "$&rel_ns"
    set dev_before = "$&before"
  end
  if tdiv < $tdiv_min
    set tdiv_min = "$&tdiv"
  end
  if tdiv > $tdiv_max
    set tdiv_max = "$&tdiv"
  end
  if per_dev > $per_dev_max
    set per_dev_max = "$&per_dev"
  end
  if duty < $duty_min
    set duty_min = "$&duty"
  end
  if duty > $duty_max
    set duty_max = "$&duty"
  end
  if skew > $skew_max
    set skew_max = "$&skew"
  end
  if v_runt > $runt_max
    set runt_max = "$&v_runt"
  end
  if v_rst > $rst_max
    set rst_max = "$&v_rst"
  end
  $ the first change of the edge count between neighbouring releases brackets the decision point
  if $b_found = 0
    if $kk > 0
      if n <> $prev_n
        set b_found = 1
        set b_base = "$prev_rel"
        set b_n_lo = "$prev_n"
      end
    end
  end
  set prev_n = "$&n"
  set prev_rel = "$&relv"
  let kn = $kk + 1
  set kk = "$&kn"
  destroy all
end
$ Bisection of the decision point: 14 halvings of the bracket (25 ps / 2^14, about 1.5 fs), kept
$ in attoseconds after the sweep's release before it so that the shell variables' six digits do
$ not round it; each run judged as in the sweep; r1's settling (its q falling after the release,
$ from the ck edge before it) shows how long the synchroniser's first flop took to resolve
set m_bad = 0
set r1_max = 0
set m_dev_max = 0
set m_runt_max = 0
set bb = 0
if $b_found = 1
  repeat 14
    let mid_as = ($lo_as + $hi_as)/2
    let relv = $b_base + mid_as*1e-18
    alterparam trel = $&relv
    reset
    tran 2.5p 18.5n
    let vhh = v(vdd)[0]/2
    set vhs = "$&vhh"
    meas tran t_rel when v(rst)=$vhs fall=1
    meas tran t_r1 when v(ck250)=$vhs rise=1 td=$&t_rel
    meas tran t_r2 when v(ck250)=$vhs rise=2 td=$&t_rel
    meas tran t_f1 when v(ck250)=$vhs fall=1 td=$&t_r1
    meas tran t_q1 when v(xdut.r1_sb)=$vhs fall=1 td=$&t_rel
    let t_runt_to = t_r1 - 150e-12
    meas tran v_runt max v(ck250) from=$&t_rel to=$&t_runt_to
    let t_c2_from = t_r2 - 1e-9
    meas tran t_c2 when v(ck)=$vhs rise=1 td=$&t_c2_from
    let n = 0
    let k = 1
    let t_last = 0
    let t_qck = 0
    while k < 8
      meas tran t_k when v(ck)=$vhs rise=$&k td=$&t_rel
      if t_k < t_r1
        let n = n + 1
        let t_last = t_k
      end
      if t_k < t_q1
        let t_qck = t_k
      end
      let k = k + 1
    end
    let tdiv1 = (t_r1 - t_last)*1e12
    let tdiv = (t_r2 - t_c2)*1e12
    let dev = abs(tdiv1 - tdiv)
    let per_dev = abs((t_r2 - t_r1)*1e9 - 4)*1e3
    let duty = (t_f1 - t_r1)/(t_r2 - t_r1)*100
    let r1s = (t_q1 - t_qck)*1e12
    let bad = 0
    if n < 4
      let bad = 1
    end
    if n > 5
      let bad = 1
    end
    if dev > 10
      let bad = 1
    end
    if v_runt > vhh/5
      let bad = 1
    end
    if per_dev > 5
      let bad = 1
    end
    if duty < 34.5
      let bad = 1
    end
    if duty > 40.5
      let bad = 1
    end
    let rel_ns = relv*1e9
    let mid_fs = mid_as*1e-3
    echo "bisect: release param $b_base s + $&mid_fs fs; edges $&n; r1 settles $&r1s ps after its ck edge; tdiv_first $&tdiv1 ps, tdiv $&tdiv ps; runt $&v_runt V; bad $&bad"
    let acc = $m_bad + bad
    set m_bad = "$&acc"
    if r1s > $r1_max
      set r1_max = "$&r1s"
    end
    if dev > $m_dev_max
      set m_dev_max = "$&dev"
    end
    if v_runt > $m_runt_max
      set m_runt_max = "$&v_runt"
    end
    if n = $b_n_lo
      set lo_as = "$&mid_as"
    else
      set hi_as = "$&mid_as"
    end
    let bn = $bb + 1
    set bb = "$&bn"
    destroy all
  end
end
let bw = ($hi_as - $lo_as)*1e-3
echo "release_runs = $kk"
echo "release_step_ps = 25"
echo "release_bad = $n_bad"
echo "edges_to_first_rise_min = $e_min"
echo "edges_to_first_rise_max = $e_max"
echo "tdiv_first_dev_max_ps = $dev_max"
echo "tdiv_first_dev_release_ns = $dev_rel"
echo "tdiv_first_dev_before_ck_ps = $dev_before"
echo "tdiv_min_ps = $tdiv_min"
echo "tdiv_max_ps = $tdiv_max"
echo "ck250_period_dev_max_ps = $per_dev_max"
echo "ck250_duty_min_pct = $duty_min"
echo "ck250_duty_max_pct = $duty_max"
echo "ck250_pair_skew_max_ps = $skew_max"
echo "ck250_runt_max_v = $runt_max"
echo "ck250_max_in_rst_v = $rst_max"
echo "bisect_found = $b_found"
echo "bisect_runs = $bb"
echo "bisect_bracket_fs = $&bw"
echo "bisect_bad = $m_bad"
echo "bisect_r1_settle_max_ps = $r1_max"
echo "bisect_tdiv_first_dev_max_ps = $m_dev_max"
echo "bisect_runt_max_v = $m_runt_max"
echo "div4_sweep_done = 1"
.endc
.end
