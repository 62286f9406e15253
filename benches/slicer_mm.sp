slicer_mm -- one slicer with its trim DAC, one mismatch sample a run: the logic's offset calibration, then the offset -- signoff sim signoff/gapcap.toml slicer_mm --corner typical --samples 3
*
* What is measured: the input-referred offset of one slicer (the in_p - in_n at which its
*   decisions turn, after a 1 and after a 0; the offset is the worse of the two) with the kit's
*   mismatch of this run's sample, before trim (trim code 000000, the mid code) and after the
*   offset calibration that the logic runs, at the data's common mode.
* Device under test: xdut, one slicer cell (StrongARM, output latch, its trim DAC inside).
* Clock: 1 GHz behind 50 ohm, 58 ps ramps (0-100 %; about 35 ps 20-80 %, as clkbuf's output
*   stage gives at the slicer pin; the same clock as benches/model_slicer_trim.sp); rising 50 %
*   points of the source at 0.5, 1.5, 2.5 ... ns.
* Load: q drives the next stage's input inverter (deser1to4's d inverter, Wn 0.42 / Wp 0.84 um) on
*   its own supply; q_b drives a dummy of that inverter, each output 2 fF of wire, as in the
*   receive half of the lane.
* Common modes (stated, from the receiver load's and the driver's own operating points; not
*   simulated in this deck, see below):
*   idle  cm_idle = 0.622 vdd: the receiver load's DC level (rxterm, a resistor ratio R_dn/(R_up +
*         R_dn) of one poly, so it follows the corner through vdd). The operating point of an
*         rxterm on the long route's code rl = 4, nothing else on the line (design-time run,
*         schematic, no mismatch) gave 1.11905 / 1.06280 / 1.17563 V = 0.6217 / 0.6215 / 0.6220
*         vdd at typical / slow / fast: this line is within 0.5 mV of it at every corner.
*   data  cm_data = (cm_idle + g vdd/2) / (1 + g), g = 0.092: the driver's Gm (a linear
*         conductance G from a rail-level copy of the data, spice/capdrv.spice) against RL pulls
*         each side towards the data's mean, vdd/2 at a transition density of 1/2. g is the G*RL
*         that the operating point of an rxterm with a capdrv on the long route's preset (cs 12,
*         gm 6, idle 0, static data in_p = vdd, in_n = 0) gave at typical: 1.10066 V, 18.4 mV
*         under the idle level (the same run: slow 1.04387 V, 18.9 mV under; fast 1.15970 V,
*         15.9 mV under; this line gives 1.1007 / 1.0453 / 1.1562 V, within 1.4 / 3.5 mV at slow /
*         fast). The lane's own figure (the model's v_line_data, the clock line running) is
*         1.103 V at typical.
*   Why not the blocks themselves in this deck: the kit's poly resistor is a behavioural card
*   (its resistance an expression of its voltages), which ngspice evaluates at every iteration;
*   an rxterm for each level and a capdrv beside the slicer made the transient 5.2 times as
*   slow (18.7 against 3.6 CPU s for 20 cycles, design-time, typical, ngspice in signoff's hsa
*   mode), and ngspice's .if, which could leave them out after an operating point, fails on the
*   kit's model files (it evaluates unused model cards whose parameters the kit leaves undefined).
* Inputs, per side: a bench source at the selected common mode +- level/2 (plain sources: the two
*   levels, a selector and the level, summed by B sources), 50 ohm, 1 pF to ground at the pin, as
*   in benches/model_slicer_trim.sp: at the decision's time scale about the line's load on the
*   pins, so the kickback is about as large as in the lane. Levels and codes change at the end of
*   a cycle (0.96 ns after its start), 0.54 ns (10 time constants) before the next decision.
*
* Method (one transient, held at the end of every cycle by `stop`, levels and codes set by
*   `alter`, then `resume`; every decision's q is read at the hold point, 460 ps after the clock
*   source's 50 % point; a hold point more than 30 ps off gives hold_fail = 1 and no offsets):
*   1. Offset calibration at the idle common mode, zero differential input, as the logic's
*      sequencer (its step IDLE_CAL) runs it on each slicer. Trims are signed steps t = -31..+31
*      (t > 0 moves the threshold up, fewer ones), set as sign-magnitude register codes (trim5 =
*      sign, 1 = down; trim4..trim0 = |t|). A trial: the code is set, NSET = 2 decisions are
*      let pass (the logic's settle; x_p, x_n start the first from the previous code's
*      precharge), then decisions are counted: one where it repeats the decision before it (taken
*      as steady: at a static input a steady latch repeats it), else NCAL = 2. Range
*      checks: at t = +31 nearly all ones (ones >= nc - nc/16, nc the count) or at t = -31
*      nearly none (ones <= nc/16) means the offset is beyond the trim's reach: cal_fail = 1, no
*      search, and no offset_mv line (the logic stops in FAIL; the run fails). Otherwise a 6-bit
*      successive approximation on u = t + 32, MSB first from u = 0: trial at u | bit, keep the
*      bit when the ones are at least half (ones >= nc/2: the threshold is still below zero);
*      t = u - 32, clamped to >= -31.
*      No noise source is in the deck: at a static input a trial's decisions repeat, or alternate
*      where the latch's memory (the threshold after a 1 and after a 0 differ by up to a few mV)
*      straddles zero. 2 decisions are let pass after the code change (the logic itself waits
*      trial_settle_i cycles of 8 decisions, and its deserialiser's pipeline; at slow a change
*      took two decisions to settle, docs/failures/slicer-mm-cheaper-reads.md). A steady trial
*      ends at its first counted decision; an alternating or still settling one (the first
*      counted decision differs from the last settling one) counts 2, and an even count takes an
*      alternating trial as half. Against 2 counted in every trial this reads a trial
*      differently only where the decision after a repeat would not repeat it (a trial still
*      settling after 3 decisions).
*   2. The offset at the data's common mode, at the mid code (raw) and at the calibrated code:
*      the threshold after a 1 (thr1), then after a 0 (thr0), each by bisection, each test
*      decision at the bracket's middle after a decision forced to the stated polarity 20 mV
*      beyond the bracket (a test after a test, whose input sits near its threshold, reads the
*      threshold after a 0 up to 0.4 mV low at slow: the failure note above). After a code
*      change one decision at +-20 mV is let pass (the settle). Every read starts in a narrow
*      bracket: thr1 at the mid code in +-BRR (25 mV) in NBR = 9 halvings, or in its half on the
*      side the trim says (t > 0 was kept: below zero, -24.61..+0.39 mV; t < 0: above, -0.39..
*      +24.61 mV) in 8; thr1 at the calibrated code in -5.47..+0.78 mV in NBT = 6 (the search
*      leaves it at most a trim step, 4.3 mV at fast, below zero at the idle level, and the data's
*      level moves it by up to 0.5 mV; -4.54..+0.24 mV over the 90 samples of the drawn slicer);
*      thr0 in thr1 -0.39..+2.73 mV in NBM = 5 (the memory thr0 - thr1 is +0.63..+1.81 mV over
*      those samples). Every final bracket is 0.098 mV on one grid (the whole bracket's, -100 mV
*      + k 0.098 mV: the threshold is the middle, within 0.05 mV); the transient's own accuracy
*      at its 20-ps step is about 0.1 mV (the earlier deck on sample 23 at typical, design-time:
*      a 10-ps step moved its thresholds by up to 0.10 mV, a 50-ps step by 0.44 mV). A forced
*      decision that does not come out as forced, or a bracket edge that never moved, means the
*      threshold is outside the bracket: the narrow bracket then gives way to +-BRK (100 mV) in
*      NBIS = 11 halvings (wide_reads counts them), and the whole bracket to bis_fail = 1 and no
*      offset lines.
* Figures: offset_mv = the offset at the calibrated code: the worse of its two thresholds against
*   the input's zero, max(|thr1|, |thr0|) (mV): a static input within that of zero may be
*   decided wrong after one of the two polarities; raw_offset_mv = the middle of the two
*   thresholds at the mid code, (thr1 + thr0) / 2, signed (mV; its sigma over the samples is the
*   row: the latch's memory, nearly the same in every sample, stays out of the spread, and a
*   sign stays a sign); raw_worst_mv = max(|thr1|, |thr0|) at the mid code (mV, the offset's
*   definition before trim); trim_code (the register code, 0..63), trim_step (t), wide_reads,
*   cal_fail, bis_fail, hold_fail, cal_hi_ones, cal_lo_ones (the ones of the range checks' nc
*   counted decisions: 0 and 1 in all 90 samples, 0 and 2 for the deck of 100, which counted
*   2), cm_idle_v, cm_data_v, raw_thr1_mv, raw_thr0_mv, trim_thr1_mv, trim_thr0_mv, decisions
*   (cycles simulated), mm_done = 1 last, all echoed after the last resume (ngspice's messages
*   while it runs would break their lines), then ngspice's `rusage all` (iterations and time
*   points of the run).
* Cost: 74-76 decisions a run (the calibration 24, one more for a trial that counts 2: slow
*   samples 7, 8, 30; the reads 50, 52 where t = 0 leaves the mid code's read +-25 mV),
*   17 100-18 600 Newton iterations and about 5 020 time points a run: mean 17 608 / 17 326 /
*   18 166 iterations at typical / slow / fast over 30 samples, -25.4 / -25.5 / -25.5 % against
*   the deck of 100 decisions (23 609 / 23 254 / 24 392), with the same trim codes, offset_mv and
*   raw_offset_mv in all 90 samples and the same thresholds but one (slow sample 3's after a 0 at
*   the calibrated code, one step of the read lower, not its worse one); 10.5 / 10.7 / 10.8 CPU s
*   a run for `signoff sim ... -j 1` over 30 samples, two corners at once beside other work,
*   against 12.9 / 12.0 / 12.9 s for the deck of 100 decisions in the same session (typical
*   sample 23's run deck, the two decks alternately twice: 10.7 and 11.4 against 13.3 and 16.8 s
*   of analysis). A decision is about 235 iterations and 68 time points: the 20-ps step over the
*   cycle (50), the step cuts at the clock's four ramp corners (about 14), the hold (about 3). A
*   clock without breakpoints (a B source with the same ramps) and a 25-ps step each moved a trim
*   code or a threshold by more than the read's resolution:
*   docs/failures/slicer-mm-clock-without-breakpoints.md. The deck of 138 decisions: 20.8 s at
*   typical, 19.7 s at slow, 32 175 iterations on typical sample 23.
*   Results over 30 samples a corner: "Slicer offset, trim table and offset calibration" (docs).
* The pass rule is in the locked limits file.
*
* ---- the two common modes (see the header) ----
.param cm_idle_ratio=0.622 g_rl_eff=0.092
.param cmi_v={cm_idle_ratio*vdd}
.param cmd_v={(cm_idle_ratio*vdd + g_rl_eff*vdd/2)/(1 + g_rl_eff)}

* ---- supplies: vsup feeds the slicer alone, vsupl the load ----
vsup vdd 0 {vdd}
vsupl vddl 0 {vdd}

* ---- clock: 1 GHz behind 50 ohm ----
vclk clk_src 0 pulse(0 {vdd} 0.471n 58p 58p 442p 1n)
rclk clk_src clk 50

* ---- inputs: the selected common mode (sel = 1 idle, 0 data) +- level/2, 50 ohm, 1 pF ----
vcmi cmi 0 {cmi_v}
vcmd cmd 0 {cmd_v}
vsel sel 0 dc 1
vlvl lvl 0 dc 0
bcm cm 0 v = v(sel)*v(cmi) + (1 - v(sel))*v(cmd)
bsp src_p 0 v = v(cm) + v(lvl)/2
bsn src_n 0 v = v(cm) - v(lvl)/2
rsp src_p in_p 50
csp in_p 0 1p
rsn src_n in_n 50
csn in_n 0 1p

* ---- trim code (static CMOS levels, set by the control loop) ----
vtr0 tr0 0 0
vtr1 tr1 0 0
vtr2 tr2 0 0
vtr3 tr3 0 0
vtr4 tr4 0 0
vtr5 tr5 0 0

* ---- device under test ----
xdut in_p in_n clk tr0 tr1 tr2 tr3 tr4 tr5 q q_b vdd 0 slicer

* ---- load: the deserialiser's input inverter on q, a dummy of it on q_b, 2 fF of wire on each
*      (as spice/lane_rx.spice loads both outputs) ----
xmlq_n lq q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlq_p lq q vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmlqb_n lqb q_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlqb_p lqb q_b vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwq q 0 2f
cwqb q_b 0 2f

* bypass: the trim DAC's static decode is not re-evaluated while its nodes stand still. KLU in
*   place of ngspice's default solver: the same figures (the earlier deck on typical sample 23,
*   design-time, 0.8 % more iterations), and at 943 equations factor and solve kept the same
*   share of the transient (21 % of its load time) under both, so it neither pays nor costs here
.option bypass=1 klu

.control
set num_threads=1
$ ---- constants ----
let vddv = @vsup[dc]
let nset = 2
let ncal = 2
let brk = 0.1
let nbis = 11
let brr = 25e-3
let nbr = 9
let brs = 0.390625e-3
let btl = 5.46875e-3
let bth = 0.78125e-3
let nbt = 6
let bml = 0.390625e-3
let bmh = 2.734375e-3
let nbm = 5
let frc = 20e-3
let maxcyc = 200
$ ---- state ----
$ ph: 0 calibration, 1 offset reads
$ calibration: ti = trial (0 range +31, 1 range -31, 2..7 SAR bits 5..0), tc = decision within
$ the trial (0..nset-1 settle, then counted), nc (decisions counted: 1, or ncal where the first
$ counted one differs from the settle's last), qp (the decision before), ones, u (SAR result),
$ tt (the trial's signed step)
$ reads: ri (0 mid code, 1 calibrated code), pl (the threshold read: 1 after a 1, 0 after a 0),
$ blo .. bhi its bracket (edges eblo, ebhi at the start), bs halvings done of nb, sb (0 forced,
$ 1 test), stl (1: the settle decision after a code change), wide (1: this threshold is read over
$ the whole bracket because it was outside its narrow one)
let ph = 0
let ti = 0
let tc = 0
let ones = 0
let nc = 0
let qp = -1
let u = 0
let tt = 31
let ri = 0
let pl = 1
let bs = 0
let sb = 0
let stl = 0
let nb = nbis
let blo = -brk
let bhi = brk
let eblo = -brk
let ebhi = brk
let wide = 0
let nwide = 0
let thr = vector(4)*0
let calfail = 0
let bisfail = 0
let hiones = -1
let loones = -1
let tcal = 0
let bv = 32
let n = 0
let go = 1
let tfail = 0
$ first trial: t = +31, code 011111
alter vtr0 dc = vddv
alter vtr1 dc = vddv
alter vtr2 dc = vddv
alter vtr3 dc = vddv
alter vtr4 dc = vddv
alter vtr5 dc = 0
alter vsel dc = 1
alter vlvl dc = 0
save q
while go > 0
  $ ---- simulate cycle n (decision at n + 0.5 ns), hold just before clk falls ----
  let tstop = n*1n + 0.96n
  set tss = "$&tstop"
  stop when time > $tss
  if n eq 0
    tran 5p 1000n 0 20p
  else
    resume
  end
  delete all
  $ q at the hold point (0.96 ns into the cycle, 460 ps after the clock source's 50 % point;
  $ q holds the decision until the next one)
  let nq = length(v(q)) - 1
  let qnow = v(q)[nq]
  let tnow = time[nq]
  if abs(tnow - tstop) gt 30p
    let tfail = 1
    let go = 0
  end
  let qd = 0
  if qnow gt vddv/2
    let qd = 1
  end
  let n = n + 1
  let newcode = 0
  $ ================= calibration =================
  if ph eq 0
    let tdone = 0
    if tc ge nset
      let ones = ones + qd
      let nc = nc + 1
      $ the first counted decision repeats the one before it: the trial is steady, it ends here
      if nc eq 1 and qd eq qp
        let tdone = 1
      end
      if nc ge ncal
        let tdone = 1
      end
    end
    let qp = qd
    let tc = tc + 1
    if tdone eq 1
      $ ---- a trial is complete (nc decisions counted) ----
      let tc = 0
      if ti eq 0
        let hiones = ones
        if ones ge nc - nc/16
          let calfail = 1
        end
        let tt = -31
      end
      if ti eq 1
        let loones = ones
        if ones le nc/16
          let calfail = 1
        end
        let tt = 0
        if calfail eq 1
          let go = 0
        end
      end
      if ti ge 2
        $ SAR: this trial was at u | bv; keep bv when ones >= half, then the next bit
        if ones ge nc/2
          let u = u + bv
        end
        let bv = bv/2
        if bv ge 1
          let tt = u + bv - 32
        else
          let tcal = u - 32
          if tcal lt -31
            let tcal = -31
          end
          $ to the offset reads at the data's common mode, mid code first: thr1 over +-BRR
          let ph = 1
          let tt = 0
          let ri = 0
          let pl = 1
          let bs = 0
          let sb = 0
          let stl = 1
          let nb = nbr
          let blo = -brr
          let bhi = brr
          $ a trim step t > 0 was kept: the threshold at the mid code lies below zero (t < 0:
          $ above), so half the bracket, on the same grid, holds it (else the whole one takes over)
          if tcal gt 0
            let nb = nbr - 1
            let blo = brs - brr
            let bhi = brs
          end
          if tcal lt 0
            let nb = nbr - 1
            let blo = -brs
            let bhi = brr - brs
          end
          let wide = 0
          alter vsel dc = 0
        end
      end
      let ti = ti + 1
      let ones = 0
      let nc = 0
      let newcode = 1
    end
  else
    $ ================= offset reads =================
    if stl eq 1
      let stl = 0
      let eblo = blo
      let ebhi = bhi
    else
      if sb eq 0
        $ the forced decision must come out as forced: else the threshold is outside the bracket
        let sb = 1
        if qd ne pl
          let sb = 2
        end
      else
        let mid = (blo + bhi)/2
        if qd eq 1
          let bhi = mid
        else
          let blo = mid
        end
        let sb = 0
        let bs = bs + 1
        if bs ge nb
          $ a bracket edge that never moved holds no threshold
          let sb = 3
          if bhi ge ebhi or blo le eblo
            let sb = 2
          end
        end
      end
      if sb eq 2
        $ outside the bracket: the narrow bracket gives way to the whole one, else the read fails
        if wide eq 0
          let wide = 1
          let nwide = nwide + 1
          let nb = nbis
          let blo = -brk
          let bhi = brk
          let eblo = blo
          let ebhi = bhi
          let bs = 0
          let sb = 0
        else
          let bisfail = 1
          let go = 0
        end
      end
      if sb eq 3
        $ this threshold is read; the next one
        let thr[2*ri + 1 - pl] = (blo + bhi)/2
        let bs = 0
        let sb = 0
        let wide = 0
        if pl eq 1
          $ the threshold after a 0, within the latch's memory of the one after a 1
          let pl = 0
          let nb = nbm
          let blo = thr[2*ri] - bml
          let bhi = thr[2*ri] + bmh
          let eblo = blo
          let ebhi = bhi
        else
          let ri = ri + 1
          if ri eq 2
            let go = 0
          else
            $ the calibrated code: thr1 over +-BRT first
            let pl = 1
            let tt = tcal
            let newcode = 1
            let stl = 1
            let nb = nbt
            let blo = -btl
            let bhi = bth
          end
        end
      end
    end
  end
  if n gt maxcyc
    let go = 0
    let bisfail = 1
  end
  $ ---- the next cycle's code ----
  if newcode eq 1 and go > 0
    let mg = abs(tt)
    let sg = 0
    if tt lt 0
      let sg = 1
    end
    let b0 = (mg - 2*floor(mg/2))*vddv
    let b1 = (floor(mg/2) - 2*floor(mg/4))*vddv
    let b2 = (floor(mg/4) - 2*floor(mg/8))*vddv
    let b3 = (floor(mg/8) - 2*floor(mg/16))*vddv
    let b4 = (floor(mg/16) - 2*floor(mg/32))*vddv
    let b5 = sg*vddv
    alter vtr0 dc = b0
    alter vtr1 dc = b1
    alter vtr2 dc = b2
    alter vtr3 dc = b3
    alter vtr4 dc = b4
    alter vtr5 dc = b5
  end
  $ ---- the next cycle's level ----
  if go > 0
    let lv = 0
    if ph eq 1
      if stl eq 1
        let lv = frc*(2*pl - 1)
      else
        if sb eq 0
          if pl eq 1
            let lv = bhi + frc
          else
            let lv = blo - frc
          end
        else
          let lv = (blo + bhi)/2
        end
      end
    end
    alter vlvl dc = lv
  end
end
$ ---- the figures, all at the end ----
let cmi = @vcmi[dc]
let cmd = @vcmd[dc]
echo "cm_idle_v = $&cmi"
echo "cm_data_v = $&cmd"
echo "cal_hi_ones = $&hiones"
echo "cal_lo_ones = $&loones"
echo "cal_fail = $&calfail"
echo "bis_fail = $&bisfail"
echo "decisions = $&n"
echo "hold_fail = $&tfail"
echo "wide_reads = $&nwide"
if calfail eq 0 and bisfail eq 0 and tfail eq 0
  let tcode = abs(tcal)
  if tcal lt 0
    let tcode = tcode + 32
  end
  let r1 = thr[0]*1000
  let r0 = thr[1]*1000
  let c1 = thr[2]*1000
  let c0 = thr[3]*1000
  $ raw: the middle of the two thresholds, signed (its sigma over the samples is the row);
  $ the offset: the worse of the two thresholds against the input's zero
  let rawm = (r1 + r0)/2
  let raww = abs(r1)
  if abs(r0) gt raww
    let raww = abs(r0)
  end
  let offm = abs(c1)
  if abs(c0) gt offm
    let offm = abs(c0)
  end
  echo "raw_thr1_mv = $&r1"
  echo "raw_thr0_mv = $&r0"
  echo "trim_thr1_mv = $&c1"
  echo "trim_thr0_mv = $&c0"
  echo "trim_step = $&tcal"
  echo "trim_code = $&tcode"
  echo "raw_worst_mv = $&raww"
  echo "raw_offset_mv = $&rawm"
  echo "offset_mv = $&offm"
end
echo "mm_done = 1"
rusage all
.endc
.end
