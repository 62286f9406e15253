* model_slicer_trim -- the slicer's decision threshold at every trim code, one input common mode
*
* Composed by gapcap.blocks.slicer (measure_slicer): title, signoff's header and netlist, then a
*   `.param vcm_v=<V> tmax_s=<s>` line (the input common mode, the transient's largest
*   step: 20 ps), then this body. Not a runbench deck (it includes no cells).
* Device under test: xdut, one slicer cell (StrongARM, output latch, its trim DAC), no mismatch.
* Clock: 1 GHz behind 50 ohm, 58 ps ramps (0-100 %; about 35 ps 20-80 %, as clkbuf's output
*   stage gives at the slicer pin); rising 50 % points of the source at 0.5, 1.5, 2.5 ... ns.
* Inputs, per side: a DC source at vcm_v +- level/2, 50 ohm, 1 pF to ground at the pin. At the
*   decision's time scale (~100 ps) this loads the pins about as the line does (its impedance
*   behind the pad, about 50 ohm, and its capacitance), so the latch's kickback is about as
*   large as in the lane; the level changes once a cycle, 0.54 ns before the next decision,
*   about 10 time constants (50 ohm x ~1.01 pF), so the level has settled to 1e-4 of its step.
* Load: q drives the next stage's input inverter (deser1to4's d inverter, Wn 0.42 / Wp 0.84 um)
*   on its own supply; q_b drives a dummy of that inverter and each output 2 fF of wire, as in
*   spice/lane_rx.spice.
*
* Method (one transient, held at the end of every cycle by `stop`, levels set by `alter`, then
*   `resume`): for every code, two or three test decisions, each made right after a decision of
*   the stated polarity (the latch's memory):
*     A  after a 1, level e1 - DLT (should give a 0)
*     B  after a 0, level e0 + DLT (should give a 1)
*     C  after a 1, level e1 + DLT (should give a 1), only where the code measures its own slope
*   where e1, e0 are the predicted thresholds after a 1 and after a 0: the previous code's
*   value plus the step measured where the lower bits last changed the same way (codes 32..63
*   mirror the steps of codes 0..31). The first decision after a code change is no test but a
*   decision at e1 + FRC (x_p, x_n start it from the previous code's precharge level); when the
*   decision before a test has the wrong polarity, one decision at +-FRC beyond the prediction
*   is inserted. DLT = 0.75 mV, FRC = 20 mV, VLIM = 0.25 V, TS_j = 60, 80 .. 420 ps, MAXTRY = 6.
*   A step is scaled by the block's compression so far only where the block it is scaled against
*   spans SPMIN = 1 mV or more, and the scale is held within CMPLO = 0.25 .. CMPHI = 2: a trim
*   that does not move the threshold (a flat table, spans of noise) then predicts each code at
*   its neighbour's threshold. Without these, a patched copy with such a trim left code 10
*   unbracketed at slow_cold (the failure note "The model-row fault stops the model bench
*   instead of failing its training row"); over every table of the clean-clone CI run of b5fb42a the scale ran 0.58 .. 1.27
*   and the smallest span was 1.64 mV, so a working trim's predictions are unchanged.
*   Each test records q just before clk falls and the StrongARM's output difference
*   od = v(xdut.o_p) - v(xdut.o_n) at sample times TS_j after the clock source's 50 % point.
*   While the latch regenerates, od is linear in (level - threshold) with a gain that grows with
*   time, and its zero converges to the level at which q flips. At the latest sample time where
*   |od| < VLIM in all three tests:
*     S = (od_C - od_A) / (L_C - L_A);  thr1 = L_A - od_A / S;  thr0 = L_B - od_B / S
*   C runs at every CPER-th code (CPER = 8: codes 0, 8, .., 56), at every code of list mode (its
*   codes lie far apart) and in every retry but those below; a code between runs A and B alone
*   and takes S at each sample time from the last code that ran C (the latest sample time where
*   A and B are within VLIM and that code's A and C were). The table holds (thr1 + thr0) / 2,
*   which is first-order blind to S: A lies about DLT below thr1 and B about DLT above thr0, so
*   an error e in S moves thr1 by about +DLT e and thr0 by about -DLT e, and their mean by e times
*   the predictions' mean miss. (Typical, extracted slicer: S at 220 ps fell by 14 % from code 2
*   to code 31, about 0.5 % a code; the table moved by at most 0.01 mV, gapcap.blocks.slicer.)
*   A follows a decision FRC beyond the prediction, B and C the test before. (The latch's memory
*   grows with the size of the decision before: up to 0.3 mV per side at code 31, 0.05 mV on
*   the mean of the two, typical; see gapcap.blocks.slicer.)
*   The code is accepted when q brackets thr1 (A gave 0, C gave 1), B's q agrees with the side
*   of thr0 it was on, and |L_B - thr0| < 4 DLT; or (XOK = 1), where q did not bracket thr1
*   (a code without C, or A and C on one side), when q is on od's side of its estimate at every
*   test that ran, B's as above, and both estimates lie within 2 DLT of their tests' levels
*   (4 DLT read the stand-in comparator's thr0 0.023 to 0.032 mV off, its od a tanh:
*   tests/test_blocks_slicer.py); otherwise the estimates become the predictions and the tests
*   run again: A and B alone on that try's S where only thr0 missed (q bracketed thr1, or agreed
*   with a carried S's estimate; BRT = 1), else all three (at most MAXTRY times; then a code
*   with od estimates keeps them and counts in trim_approx, one without ends the deck with
*   trim_fail = code). List mode (six codes at the idle common mode, the fit through them
*   sensitive to each) takes neither XOK's rule nor BRT's retries and runs C at every code: it
*   runs as the deck did before CPER, XOK and BRT.
*   Where q disagrees with od (the output latch resolving late near threshold: on the first
*   drawn version of the slicer at slow, code 0, q was still 0 at +1.37 mV after a 0 where od's
*   zero says 0.62 mV; in a scratch transient of that netlist at +1.4 mV, q crossed mid-supply
*   470 ps after the clock, 30 ps before clk falls), q decides:
*   a test on the wrong side of q's flip moves its level by q, 2 DLT a try (A down, C up, B
*   either way); thr1 is then the middle of A and C when they bracket q's flip but od's zero lies
*   outside them, and thr0 the middle of the last two B levels that q put on either side (each
*   within DLT of q's flip). A code still failing is tested wider, 2 DLT from its third try and
*   4 DLT from its fifth (the first drawn version at slow, code 22: the same level after a 1 gave 1
*   after a +20 mV decision and 0 after a +3 mV one, a memory of the decision's size above
*   1.5 mV), and its thresholds are known only to that width. At slow, code 29 (the slicer as
*   drawn now, with its 3-um input fingers), the same level
*   after a 1 gave 0 and then 1 in successive tries: a memory longer than one decision; such a
*   code ends with od's estimates (trim_approx).
* Codes: every code, 0..63 in order; or (list mode, set by gapcap.blocks.slicer.list_mode) the codes
*   of a list in its order, the first code 0, each predicted from the list's predictions: the first
*   code's measured shift from its own prediction, then, from the third code on, that shift and the
*   gain between the first two codes' measured and predicted spans (the idle common mode's deck,
*   predicted from the data's table).
* Figures: thr1_c<k>_mv, thr0_c<k>_mv (threshold in_p - in_n in mV after a 1 / after a 0, code k),
*   slope_c<k>_v_per_mv (S), tsel_c<k>_ps (the sample time used), tries_c<k>; decisions (how many
*   cycles were simulated), trim_fail (-1: none), trim_approx (codes left at od's estimates after
*   MAXTRY tries), codes_without_c (codes taken on a carried S), codes_extrapolated (codes that
*   ran C and were taken by XOK's rule), trim_done = 1 last, all echoed after the last
*   resume (ngspice's messages while it runs would break their lines); `retry:` lines are
*   diagnostics.
*
* ---- the transient's largest step (tmax_s, from the .param line), read by the control section ----
vtmax tmax_n 0 {tmax_s}

* ---- supplies: vsup feeds the slicer alone, vsupl the load ----
vsup vdd 0 {vdd}
vsupl vddl 0 {vdd}

* ---- clock: 1 GHz behind 50 ohm ----
vclk clk_src 0 pulse(0 {vdd} 0.471n 58p 58p 442p 1n)
rclk clk_src clk 50

* ---- inputs: common mode +- level/2, 50 ohm, 1 pF ----
vinp src_p 0 dc {vcm_v}
rsp src_p in_p 50
csp in_p 0 1p
vinn src_n 0 dc {vcm_v}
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

* bypass: the trim DAC's static decode is not re-evaluated while its nodes stand still
.option bypass=1

.control
set num_threads=1
$ ---- constants ----
let vcm = @vinp[dc]
let vddv = @vsup[dc]
let tmx = @vtmax[dc]
set tmxs = "$&tmx"
let dlt = 0.75e-3
let dlc = dlt
let frc = 20e-3
let vlim = 0.25
let maxtry = 6
let spmin = 1e-3
let cmplo = 0.25
let cmphi = 2
let step0 = 2.5e-3
$ C is run at every CPER-th code (and the first listed, every listed code in list mode, every
$ retry but BRT's); the codes between carry its slope. XOK 1: a try whose q agrees with od's
$ side at every test and whose estimates lie within 2 DLT of its levels is taken; BRT 1: a
$ retry where only thr0 missed runs A and B alone (see the header). List mode takes neither.
let cper = 8
let xok = 1
let brt = 1
$ sample times of od after the clock source's 50 % point (s)
compose ts values 60e-12 80e-12 100e-12 120e-12 140e-12 160e-12 180e-12 200e-12 220e-12 240e-12 260e-12 280e-12 300e-12 320e-12 340e-12 360e-12 380e-12 400e-12 420e-12
let nts = length(ts)
let tq = 440p
$ ---- tables ----
let thr1 = vector(64)*0
let thr0 = vector(64)*0
let slt = vector(64)*0
let tst = vector(64)*0
let trt = vector(64)*0
let oda = vector(nts)*0
let odb = vector(nts)*0
let odc = vector(nts)*0
let odn = vector(nts)*0
let svc = vector(nts)*0
$ ---- the codes measured, in order (clist, nl of them), and the list mode's predictions of each
$ code's thresholds after a 1 and after a 0 (pl1, pl0, V); gapcap.blocks.slicer replaces the next
$ five lines whole for a list of codes (see Codes in the header) ----
let lm = 0
let clist = vector(64)
let nl = 64
let pl1 = vector(1)*0
let pl0 = vector(1)*0
$ ---- state: code, its place in the list, phase (0 A, 1 B, 2 C), last decision, forced flag, tries ----
let li = 0
let ci = clist[0]
let ph = 0
let stq = 1
let frcd = 1
let settle = 0
let tries = 0
let wc = 1
let nwc = 0
let nxk = 0
let wb = 0
let lbw = 0
let qbw = 0
let e1 = 0
let e0 = 0
if lm eq 1
  let e1 = pl1[0]
  let e0 = pl0[0]
end
let la = 0
let lb = 0
let lc = 0
let qa = 0
let qb = 0
let qc = 0
let fail = -1
let napx = 0
let go = 1
let n = 0
let maxcyc = 900
$ first cycle: a forced 1
let lvl = frc
let vsp = vcm + lvl/2
let vsn = vcm - lvl/2
alter vinp dc = vsp
alter vinn dc = vsn
save q xdut.o_p xdut.o_n
while go > 0
  $ ---- simulate cycle n (decision at n + 0.5 ns), hold just before clk falls ----
  let tstop = n*1n + 0.96n
  set tss = "$&tstop"
  stop when time > $tss
  if n eq 0
    tran 5p 1000n 0 $tmxs
  else
    resume
  end
  delete all
  $ ---- read cycle n ----
  let tqa = n*1n + 0.5n + tq
  set tqs = "$&tqa"
  meas tran qnow find v(q) at=$tqs
  let qd = 0
  if qnow gt vddv/2
    let qd = 1
  end
  if frcd eq 0
    let j = 0
    while j lt nts
      let tsa = n*1n + 0.5n + ts[j]
      set tsx = "$&tsa"
      meas tran odp find v(xdut.o_p) at=$tsx
      meas tran odm find v(xdut.o_n) at=$tsx
      let odn[j] = odp - odm
      let j = j + 1
    end
    if ph eq 0
      let oda = odn
      let qa = qd
    end
    if ph eq 1
      let odb = odn
      let qb = qd
    end
    if ph eq 2
      let odc = odn
      let qc = qd
    end
    let ph = ph + 1
    $ a code that carries its slope runs no C: its estimate follows B
    if ph eq 2 and wc eq 0
      let ph = 3
      let qc = 1
      let lc = la + 2*dlc
    end
  end
  let stq = qd
  let n = n + 1
  $ ---- the three tests of a code are in: estimate ----
  if ph eq 3
    let ph = 0
    let found = 0
    let jsel = -1
    let j = nts - 1
    while j ge 0
      if found eq 0
        if wc eq 1
          if abs(oda[j]) lt vlim and abs(odb[j]) lt vlim and abs(odc[j]) lt vlim and odc[j] gt oda[j]
            let found = 1
            let jsel = j
          end
        else
          if abs(oda[j]) lt vlim and abs(odb[j]) lt vlim and svc[j] gt 0
            let found = 1
            let jsel = j
          end
        end
      end
      let j = j - 1
    end
    let ok = 0
    let okq = 0
    let aga = 0
    if found eq 1
      if wc eq 1
        let sl = (odc[jsel] - oda[jsel])/(lc - la)
      else
        let sl = svc[jsel]
      end
      let t1 = la - oda[jsel]/sl
      let t0 = lb - odb[jsel]/sl
      let okb = 0
      if qb eq 1 and t0 lt lb
        let okb = 1
      end
      if qb eq 0 and t0 gt lb
        let okb = 1
      end
      $ q on od's side of thr1's estimate at A (and at C where it ran), within 2 DLT of A's level
      if qa eq 0 and t1 gt la
        let aga = 1
      end
      if qa eq 1 and t1 lt la
        let aga = 1
      end
      if wc eq 1 and qc eq 1 and t1 ge lc
        let aga = 0
      end
      if wc eq 1 and qc eq 0 and t1 le lc
        let aga = 0
      end
      if abs(la - t1) ge 2*dlc
        let aga = 0
      end
      $ q brackets thr1 (A gave 0, C gave 1)
      if wc eq 1 and qa eq 0 and qc eq 1
        let okq = 1
      end
      $ where q disagrees with od (the output latch resolving late near threshold), q decides:
      $ thr1 is the middle of A and C when they bracket it but od's zero lies outside them;
      $ thr0 the middle of the two B levels that q put on either side of it
      if okq eq 1 and (t1 lt la or t1 gt lc)
        let t1 = (la + lc)/2
      end
      if wb eq 1 and qb ne qbw
        let t0 = (lb + lbw)/2
        let okb = 1
      end
      if okb eq 1 and abs(lb - t0) lt 4*dlc
        if okq eq 1
          let ok = 1
        end
        if okq eq 0 and aga eq 1 and abs(lb - t0) lt 2*dlc and (wc eq 0 or (xok eq 1 and lm eq 0))
          let ok = 1
          if wc eq 1
            let nxk = nxk + 1
          end
        end
      end
    end
    if ok eq 1
      if wc eq 0
        let nwc = nwc + 1
      end
      if wc eq 1
        $ this code's slope at every sample time where A and C are linear, for the codes after it
        let j = 0
        while j lt nts
          let svc[j] = 0
          if abs(oda[j]) lt vlim and abs(odc[j]) lt vlim and odc[j] gt oda[j]
            let svc[j] = (odc[j] - oda[j])/(lc - la)
          end
          let j = j + 1
        end
      end
      let thr1[ci] = t1
      let thr0[ci] = t0
      let slt[ci] = sl
      let tst[ci] = ts[jsel]
      let trt[ci] = tries
      let li = li + 1
      let tries = 0
      let wb = 0
      let dlc = dlt
      if li eq nl
        let go = 0
      else
        let ci = clist[li]
      end
    else
      set cs = "$&ci"
      echo "retry: code $cs found $&found qa $&qa qb $&qb qc $&qc la $&la lb $&lb lc $&lc e1 $&e1 e0 $&e0"
      if found eq 1
        echo "retry: code $cs estimates t1 $&t1 t0 $&t0 at $&jsel"
      end
      let tries = tries + 1
      $ where thr1 held (q bracketed it, or agreed with a carried slope's estimate) and only thr0
      $ missed, the retry runs A and B on this try's slope (or the carried one), BRT 1, not in
      $ list mode (whose retries run all three, as before); else all three
      let wr = 0
      if found eq 1 and okq eq 1
        let wr = 1
        let j = 0
        while j lt nts
          let svc[j] = 0
          if abs(oda[j]) lt vlim and abs(odc[j]) lt vlim and odc[j] gt oda[j]
            let svc[j] = (odc[j] - oda[j])/(lc - la)
          end
          let j = j + 1
        end
      end
      if found eq 1 and wc eq 0 and aga eq 1
        let wr = 1
      end
      let wc = 1
      if wr eq 1 and xok eq 1 and brt eq 1 and lm eq 0
        let wc = 0
      end
      $ a code that keeps failing is tested wider: 2 DLT from the third try, 4 DLT from the fifth
      let dlc = dlt
      if tries ge 3
        let dlc = 2*dlt
      end
      if tries ge 5
        let dlc = 4*dlt
      end
      if tries gt maxtry
        if found eq 1
          $ no agreement after MAXTRY tries: od's estimates stand, counted in trim_approx
          let thr1[ci] = t1
          let thr0[ci] = t0
          let slt[ci] = sl
          let tst[ci] = ts[jsel]
          let trt[ci] = tries
          let napx = napx + 1
          let li = li + 1
          let tries = 0
          let wb = 0
          let dlc = dlt
          let ok = 1
          if li eq nl
            let go = 0
          else
            let ci = clist[li]
          end
        else
          let fail = ci
          let go = 0
        end
      end
      if found eq 1
        let e1 = t1
        let e0 = t0
        $ q disagrees with od's zero: the level walks by q, 2 DLT a try
        if qa eq 1
          let e1 = la - dlc
        end
        if qc eq 0
          let e1 = lc + dlc
        end
        if okb eq 0
          let wb = 1
          let lbw = lb
          let qbw = qb
          if qb eq 0
            let e0 = lb + dlc
          else
            let e0 = lb - 3*dlc
          end
        end
      else
        $ od left its linear range at every sample time: move by the decisions alone
        let big = dlt*4*tries
        if qa eq 1
          let e1 = e1 - big
        end
        if qc eq 0
          let e1 = e1 + big
        end
        if qb eq 0
          let e0 = e0 + big
        end
        if qb eq 1 and qa eq 1
          let e0 = e0 - big
        end
      end
    end
    $ ---- a new code: set the trim pins and predict; the first decision after a code change
    $ is not a test (x_p, x_n start it from the previous code's precharge level) ----
    if ok eq 1 and go > 0
      let settle = 1
      let wc = 0
      if lm eq 1 or ci - cper*floor(ci/cper) eq 0
        let wc = 1
      end
      let b0 = (ci - 2*floor(ci/2))*vddv
      let b1 = (floor(ci/2) - 2*floor(ci/4))*vddv
      let b2 = (floor(ci/4) - 2*floor(ci/8))*vddv
      let b3 = (floor(ci/8) - 2*floor(ci/16))*vddv
      let b4 = (floor(ci/16) - 2*floor(ci/32))*vddv
      let b5 = floor(ci/32)*vddv
      alter vtr0 dc = b0
      alter vtr1 dc = b1
      alter vtr2 dc = b2
      alter vtr3 dc = b3
      alter vtr4 dc = b4
      alter vtr5 dc = b5
      if lm eq 0 and ci eq 1
        let e1 = thr1[0] + step0
        let e0 = thr0[0] + step0
      end
      if lm eq 0 and ci gt 1 and ci lt 32
        $ the step into code ci repeats the step at the same low-bit pattern: ci - p2, where p2
        $ is ci's highest bit (at ci = p2 the step into p2/2)
        let p2 = 1
        while p2*2 le ci
          let p2 = p2*2
        end
        let kk = ci - p2
        $ the trim compresses: scale that step by how much this block has shrunk so far, where
        $ the block it is scaled against spans at least SPMIN (a working trim's smallest span here
        $ is 1.64 mV, the data table at slow_cold; a trim that does not move the threshold spans
        $ noise, and the ratio of two noise spans would throw the prediction mV away), and only
        $ within CMPLO..CMPHI (0.58..1.27 over every table of the clean-clone CI run of b5fb42a,
        $ all four corners: the bounds never act there)
        let cmp = 1
        let tm = (thr1 + thr0)/2
        if kk ge 2
          if abs(tm[kk-1] - tm[0]) ge spmin
            let cmp = (tm[ci-1] - tm[p2])/(tm[kk-1] - tm[0])
          end
        end
        if kk le 1 and p2 ge 4
          if abs(tm[p2/2-1] - tm[0]) ge spmin
            let cmp = (tm[p2-1] - tm[p2/2])/(tm[p2/2-1] - tm[0])
          end
        end
        if cmp lt cmplo
          let cmp = cmplo
        end
        if cmp gt cmphi
          let cmp = cmphi
        end
        if kk eq 0
          let kk = p2/2
        end
        let e1 = thr1[ci-1] + cmp*(thr1[kk] - thr1[kk-1])
        let e0 = thr0[ci-1] + cmp*(thr0[kk] - thr0[kk-1])
      end
      if lm eq 0 and ci eq 32
        let e1 = thr1[0]
        let e0 = thr0[0]
      end
      if lm eq 0 and ci gt 32
        let e1 = thr1[ci-1] - (thr1[ci-32] - thr1[ci-33])
        let e0 = thr0[ci-1] - (thr0[ci-32] - thr0[ci-33])
      end
      $ list mode: the first code's measured shift from its prediction, then (from the third code
      $ on) the gain between the first two codes' measured and predicted spans
      if lm eq 1
        let c0 = clist[0]
        let c1 = clist[1]
        let e1 = pl1[li] + (thr1[c0] - pl1[0])
        let e0 = pl0[li] + (thr0[c0] - pl0[0])
        if li ge 2
          let e1 = thr1[c0] + (pl1[li] - pl1[0])*(thr1[c1] - thr1[c0])/(pl1[1] - pl1[0])
          let e0 = thr0[c0] + (pl0[li] - pl0[0])*(thr0[c1] - thr0[c0])/(pl0[1] - pl0[0])
        end
      end
    end
  end
  if n gt maxcyc
    let fail = ci
    let go = 0
  end
  $ ---- the level of the next cycle ----
  if go > 0
    let rs = 1
    if ph eq 1
      let rs = 0
    end
    if stq ne rs or settle eq 1
      let frcd = 1
      let settle = 0
      if rs eq 1
        let lvl = e1 + frc
      else
        let lvl = e0 - frc
      end
    else
      let frcd = 0
      if ph eq 0
        let la = e1 - dlc
        let lvl = la
      end
      if ph eq 1
        let lb = e0 + dlc
        let lvl = lb
      end
      if ph eq 2
        let lc = e1 + dlc
        let lvl = lc
      end
    end
    let vsp = vcm + lvl/2
    let vsn = vcm - lvl/2
    alter vinp dc = vsp
    alter vinn dc = vsn
  end
end
$ ---- the figures, all at the end (ngspice's messages while it runs would break their lines) ----
let j = 0
while j lt li
  let k = clist[j]
  let t1m = thr1[k]*1000
  let t0m = thr0[k]*1000
  let slm = slt[k]/1000
  let tsp = tst[k]*1e12
  let trk = trt[k]
  set cs = "$&k"
  echo "thr1_c{$cs}_mv = $&t1m"
  echo "thr0_c{$cs}_mv = $&t0m"
  echo "slope_c{$cs}_v_per_mv = $&slm"
  echo "tsel_c{$cs}_ps = $&tsp"
  echo "tries_c{$cs} = $&trk"
  let j = j + 1
end
echo "decisions = $&n"
echo "trim_fail = $&fail"
echo "trim_approx = $&napx"
echo "codes_without_c = $&nwc"
echo "codes_extrapolated = $&nxk"
echo "trim_done = 1"
.endc
.end
