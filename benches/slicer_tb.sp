slicer bench: clk->q delay, offset and trim step, energy, input and clock capacitance, kickback -- python -m gapcap.runbench benches/slicer_tb.sp --corner typical
*
* Device under test: xdut, one slicer (StrongARM + output latch) with its trim DAC, no mismatch.
* Run time: about 2 minutes a corner (about 100 short transients).
* Clock: 1 GHz, linear ramps of tclk_ramp (0..100 %, 30 ps: about 19 ps 20..80 % at the pin),
*   behind 50 ohm; 50% rising points at 0.5, 1.5, 2.5 ... ns (evaluation while clk is high, one
*   decision a rising edge). The rule's clk->q at the clock's real edge, with a CMOS-shaped clock,
*   is benches/slicer_clkq_edge.sp's; tclk_ramp is here to rerun this bench's other figures at a
*   slower ramp (its .param line; run at 30 and 177 ps at slow, design-time).
* Time step: the transients' largest step is 2.5 ps (tmx). At 2 ps the kickback-on-line transient
*   stopped at slow with a 177 ps ramp ("timestep too small" at the start of a clock fall ramp;
*   see the failure note "slicer bench: a slow clock ramp stopped the transient at slow").
* Inputs: per side a chain of plain sources (common mode vcm = 1.1 V, a pulse "pre" that is
*   non-zero on the decisions at 0.5, 2.5, 4.5 ... ns, a DC "test" value, a PWL "search" source
*   for the offset bisection), then 1 kOhm and 50 fF to ground (the receiver line seen through
*   a short wire), then a 0 V ammeter into the pin. The differential value is split +-1/2 on
*   the two sides. Every input step falls on a clk falling edge (1, 2, 3 ... ns), so the input
*   settles for 500 ps (8 time constants of 1 kOhm x ~58 fF) before the next decision.
* Loads: q and q_b each drive a kit inverter (Wn 0.42 / Wp 0.84 um, the deserialiser's input
*   stage equivalent) plus 5 fF of wire, on their own supply (vddl), so vsup is the slicer alone.
*
* Measurements (all at trim code 000000 unless stated):
*   tclkq_<a>mv_ps  clk 50% -> q 50%, the slower of q rising and q falling, alternating input
*                   of +-a mV differential (a = 10, 50, 200), each decision the opposite of the
*                   one before (the worst history). tqr/tqf give each edge.
*                   tclkq_10mv_cm900_ps / _cm1300_ps: the same at input common mode 0.9 / 1.3 V.
*   energy_fj       slicer supply energy per decision, alternating 200 mV input (q toggles
*                   every decision); energy_same_fj with the same decision every cycle.
*   cclk_ff         charge into the clk pin on a rising edge / vdd; clk_energy_fj = that charge x vdd
*                   (what the clock driver spends per cycle on this pin).
*   cin_pre_ff, cin_eval_ff   small-signal input capacitance of in_p at 100 MHz, clk held low
*                   (precharge) and held high (decided latch).
*   kick_1k_mv      peak differential kickback on in_p - in_n (1 kOhm + 50 fF source), +10 mV input;
*                   kick_cm_1k_mv the common-mode peak.
*   kick_line_mv    the same with the line as the receiver sees it: 15 kOhm to the common mode
*                   (RL) and 1.9 pF per side; kick_line_500ps_mv the differential error left at
*                   500 ps after clk rising (when the other slicer decides).
*   offset_mv       input-referred offset (the in_p - in_n at which q flips) at code 000000, by two
*                   bisections to 0.06 mV (12 halvings of +-128 mV) run in the same transients:
*                   each trial makes 4 decisions, +200 mV (a 1), test value A, -200 mV (a 0),
*                   test value B, and reads q after A and after B. A finds the threshold after
*                   a 1, B after a 0; offset = their mean, hyst_mv = threshold(after 0) -
*                   threshold(after 1) (the memory of the latch; > 0 favours repeating a decision).
*   off_c<code>_mv  the same offset at trim codes 1 (000001), 16 (010000), 31 (011111),
*                   32 (100000: sign set, magnitude 0) and 63 (111111); off_c31_cm900_mv and
*                   off_c31_cm1300_mv: code 31 at input common mode 0.9 and 1.3 V.
*   trim_lsb_mv     (off_c31 - off_c63) / 62, the mean step; trim_step1_mv = off_c1 - offset;
*   trim_range_mv   the smaller of |off_c31 - offset| and |off_c63 - offset| (the trim reach on
*                   the weaker side).
* Good looks like: tclkq_10mv_ps <= ~250 at typical, offset_mv ~0 and |hyst_mv| small (~1 mV),
*   off_c32 = offset, trim_lsb_mv 1-3 mV, trim_range_mv >= 30 mV, cin <= ~10 fF per side,
*   kick_line_500ps_mv well under a mV.
*
.include spice/slicer.spice

.param vcm=1.1
.param tclk_ramp=30p
.csparam tclk_ramp_c = {tclk_ramp}

* ---- supplies: vsup feeds the slicer alone ----
vsup vdd 0 {vdd}
vsupl vddl 0 {vdd}

* ---- clock: 1 GHz behind 50 ohm, an ammeter into the pin ----
vclk clk_src 0 pulse(0 {vdd} {0.5n - tclk_ramp/2} {tclk_ramp} {tclk_ramp} {0.5n - tclk_ramp} 1n)
rclk clk_src clk_r 50
vclkm clk_r clk 0

* ---- inputs: common mode + pre pulse + test value, 1 kOhm, 50 fF, ammeter ----
vcmp cm_p 0 {vcm}
vprep pre_p cm_p pulse(0 0 0 20p 20p 960p 2n)
vtstp tst_p pre_p dc 0 ac 0
vsrchp src_p tst_p pwl(0 0 0.98n 0 1.02n 0 1.98n 0 2.02n 0 2.98n 0 3.02n 0 4n 0)
rsp src_p lin_p 1k
csp lin_p 0 50f
vinm_p lin_p in_p 0
vcmn cm_n 0 {vcm}
vpren pre_n cm_n pulse(0 0 0 20p 20p 960p 2n)
vtstn tst_n pre_n dc 0 ac 0
vsrchn src_n tst_n pwl(0 0 0.98n 0 1.02n 0 1.98n 0 2.02n 0 2.98n 0 3.02n 0 4n 0)
rsn src_n lin_n 1k
csn lin_n 0 50f
vinm_n lin_n in_n 0

* ---- trim code (static) ----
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
$ the transients' largest step (see the header's Time step)
set tmx = 2.5p
op
let vddv = v(vdd)
set vddv = "$&vddv"
let vhv = v(vdd)/2
set vh = "$&vhv"
let vcmv = v(cm_p)
set vcm = "$&vcmv"
$ work vectors live in the const plot from here on (every analysis plot is destroyed after use)
destroy all
let ckr = tclk_ramp_c
let cktd = 0.5n - ckr/2
let ckpw = 0.5n - ckr

* ---------------- clk->q delay vs amplitude (alternating decisions) ----------------
foreach amv 10 50 200
  let ampv = $amv/1000
  set amp = "$&ampv"
  let a2 = $amp/2
  let mya = -a2
  alter vtstp dc = mya
  alter vtstn dc = a2
  let pa = $amp
  let na = -pa
  alter @vprep[pulse] = [ 0 $&pa 0 20p 20p 960p 2n ]
  alter @vpren[pulse] = [ 0 $&na 0 20p 20p 960p 2n ]
  tran 1p 8n 0 $tmx
  $ decision at 6.5 ns follows +amp: q rises; at 5.5 ns follows -amp: q falls
  meas tran tqr trig v(clk) val=$vh td=6.3n rise=1 targ v(q) val=$vh td=6.3n rise=1
  meas tran tqf trig v(clk) val=$vh td=5.3n rise=1 targ v(q) val=$vh td=5.3n fall=1
  let tqr_ps = tqr*1e12
  let tqf_ps = tqf*1e12
  let tw = tqr_ps
  if tqf_ps gt tqr_ps
    let tw = tqf_ps
  end
  echo "tqr_{$amv}mv_ps = $&tqr_ps"
  echo "tqf_{$amv}mv_ps = $&tqf_ps"
  echo "tclkq_{$amv}mv_ps = $&tw"
  if $amp gt 0.1
    $ energy: four decisions from 2.4 to 6.4 ns
    meas tran qsup integ i(vsup) from=2.4n to=6.4n
    let e_fj = abs(qsup)*$vddv/4*1e15
    echo "energy_fj = $&e_fj"
    $ clock pin: charge in on the rising edge at 2.5 ns
    meas tran qclk integ i(vclkm) from=2.4n to=2.98n
    let cclk = abs(qclk)/$vddv*1e15
    let eclk = abs(qclk)*$vddv*1e15
    echo "cclk_ff = $&cclk"
    echo "clk_energy_fj = $&eclk"
  end
  destroy all
end

* ---------------- clk->q at the ends of the input common-mode range, +-10 mV ----------------
alter vtstp dc = -0.005
alter vtstn dc = 0.005
alter @vprep[pulse] = [ 0 0.01 0 20p 20p 960p 2n ]
alter @vpren[pulse] = [ 0 -0.01 0 20p 20p 960p 2n ]
foreach cmmv 900 1300
  let cmv = $cmmv/1000
  alter vcmp dc = cmv
  alter vcmn dc = cmv
  tran 1p 8n 0 $tmx
  meas tran tqr trig v(clk) val=$vh td=6.3n rise=1 targ v(q) val=$vh td=6.3n rise=1
  meas tran tqf trig v(clk) val=$vh td=5.3n rise=1 targ v(q) val=$vh td=5.3n fall=1
  let tw = tqr*1e12
  if tqf gt tqr
    let tw = tqf*1e12
  end
  echo "tclkq_10mv_cm{$cmmv}_ps = $&tw"
  destroy all
end
alter vcmp dc = $vcm
alter vcmn dc = $vcm

* ---------------- energy with the same decision every cycle ----------------
alter @vprep[pulse] = [ 0 0 0 20p 20p 960p 2n ]
alter @vpren[pulse] = [ 0 0 0 20p 20p 960p 2n ]
alter vtstp dc = 0.1
alter vtstn dc = -0.1
tran 1p 8n 0 $tmx
meas tran qsup integ i(vsup) from=2.4n to=6.4n
let e_fj = abs(qsup)*$vddv/4*1e15
echo "energy_same_fj = $&e_fj"
destroy all

* ---------------- kickback, 1 kOhm + 50 fF source, +10 mV ----------------
alter vtstp dc = 0.005
alter vtstn dc = -0.005
tran 1p 8n 0 $tmx
let vdif = v(in_p) - v(in_n) - 0.01
let vcmk = (v(in_p) + v(in_n))/2 - $vcm
meas tran dmax max vdif from=4.4n to=6.4n
meas tran dmin min vdif from=4.4n to=6.4n
meas tran cmax max vcmk from=4.4n to=6.4n
meas tran cmin min vcmk from=4.4n to=6.4n
let k1 = 1000*max(abs(dmax), abs(dmin))
let kc = 1000*max(abs(cmax), abs(cmin))
echo "kick_1k_mv = $&k1"
echo "kick_cm_1k_mv = $&kc"
destroy all

* ---------------- kickback on the line: RL 15 kOhm to CM, 1.9 pF per side ----------------
alter rsp r = 15k
alter rsn r = 15k
alter csp c = 1.9p
alter csn c = 1.9p
tran 1p 20n 0 $tmx
let vdif = v(in_p) - v(in_n) - 0.01
let vcmk = (v(in_p) + v(in_n))/2 - $vcm
meas tran dmax max vdif from=16.4n to=18.4n
meas tran dmin min vdif from=16.4n to=18.4n
meas tran cmax max vcmk from=16.4n to=18.4n
meas tran cmin min vcmk from=16.4n to=18.4n
let kl = 1000*max(abs(dmax), abs(dmin))
let w5 = (time gt 16.995n) * (time lt 17.005n)
let kl5 = 1000*abs(mean(vdif*w5)/mean(w5))
let klc = 1000*max(abs(cmax), abs(cmin))
echo "kick_line_mv = $&kl"
echo "kick_line_500ps_mv = $&kl5"
echo "kick_cm_line_mv = $&klc"
destroy all
alter rsp r = 1k
alter rsn r = 1k
alter csp c = 50f
alter csn c = 50f

* ---------------- input capacitance (small signal, 100 MHz) ----------------
alter vtstp ac = 1
ac lin 1 100meg 100meg
let cpre = imag(i(vinm_p)/v(in_p))/(2*pi*1e8)*1e15
echo "cin_pre_ff = $&cpre"
destroy all
alter @vclk[pulse] = [ $vddv $vddv 0 $&ckr $&ckr $&ckpw 1n ]
ac lin 1 100meg 100meg
let ceval = imag(i(vinm_p)/v(in_p))/(2*pi*1e8)*1e15
echo "cin_eval_ff = $&ceval"
destroy all
alter vtstp ac = 0
alter @vclk[pulse] = [ 0 $vddv $&cktd $&ckr $&ckr $&ckpw 1n ]

* ---------------- offset by bisection, at several trim codes ----------------
$ the delay and kickback sources back to zero: the search source alone sets the input
alter vtstp dc = 0
alter vtstn dc = 0
alter @vprep[pulse] = [ 0 0 0 20p 20p 960p 2n ]
alter @vpren[pulse] = [ 0 0 0 20p 20p 960p 2n ]
foreach cmmv 1100 900 1300
  let cmv = $cmmv/1000
  alter vcmp dc = cmv
  alter vcmn dc = cmv
  if $cmmv eq 1100
    set codes = ( 0 1 16 31 32 63 )
    set sfx = ""
  else
    set codes = ( 31 )
    set sfx = "_cm$cmmv"
  end
  foreach code $codes
    let cc = $code
    let b0 = (cc - 2*floor(cc/2))*$vddv
    let b1 = (floor(cc/2) - 2*floor(cc/4))*$vddv
    let b2 = (floor(cc/4) - 2*floor(cc/8))*$vddv
    let b3 = (floor(cc/8) - 2*floor(cc/16))*$vddv
    let b4 = (floor(cc/16) - 2*floor(cc/32))*$vddv
    let b5 = floor(cc/32)*$vddv
    alter vtr0 dc = b0
    alter vtr1 dc = b1
    alter vtr2 dc = b2
    alter vtr3 dc = b3
    alter vtr4 dc = b4
    alter vtr5 dc = b5
    set loa = -0.128
    set hia = 0.128
    set lob = -0.128
    set hib = 0.128
    set it = 0
    while $it lt 12
      let mida = ($loa + $hia)/2
      let midb = ($lob + $hib)/2
      let pa = mida/2
      let pb = midb/2
      let na = -pa
      let nb = -pb
      alter @vsrchp[pwl] = [ 0 0.1 0.98n 0.1 1.02n $&pa 1.98n $&pa 2.02n -0.1 2.98n -0.1 3.02n $&pb 4n $&pb ]
      alter @vsrchn[pwl] = [ 0 -0.1 0.98n -0.1 1.02n $&na 1.98n $&na 2.02n 0.1 2.98n 0.1 3.02n $&nb 4n $&nb ]
      tran 5p 4n 0 5p
      $ q read just before the clk falling edges that end decisions A (1.5 ns) and B (3.5 ns)
      let wa = (time gt 1.90n) * (time lt 1.96n)
      let wb = (time gt 3.90n) * (time lt 3.96n)
      let qa = mean(v(q)*wa)/mean(wa)
      let qb = mean(v(q)*wb)/mean(wb)
      if qa gt $vh
        set hia = "$&mida"
      else
        set loa = "$&mida"
      end
      if qb gt $vh
        set hib = "$&midb"
      else
        set lob = "$&midb"
      end
      destroy all
      let itn = $it + 1
      set it = "$&itn"
    end
    let th1 = ($loa + $hia)/2*1000
    let th0 = ($lob + $hib)/2*1000
    set th_after1 = "$&th1"
    set th_after0 = "$&th0"
    let off = ($th_after1 + $th_after0)/2
    let hy = $th_after0 - $th_after1
    set off_c$code$sfx = "$&off"
    if $code eq 0
      echo "hyst_mv = $&hy"
    end
    echo "off_c{$code}{$sfx}_mv = $&off"
    echo "hyst_c{$code}{$sfx}_mv = $&hy"
  end
end
alter vcmp dc = $vcm
alter vcmn dc = $vcm
alter @vsrchp[pwl] = [ 0 0 0.98n 0 1.02n 0 1.98n 0 2.02n 0 2.98n 0 3.02n 0 4n 0 ]
alter @vsrchn[pwl] = [ 0 0 0.98n 0 1.02n 0 1.98n 0 2.02n 0 2.98n 0 3.02n 0 4n 0 ]
let off0 = $off_c0
let offa = abs(off0)
echo "offset_mv = $&off0"
echo "offset_abs_mv = $&offa"
let lsb = ($off_c31 - $off_c63)/62
let st1 = $off_c1 - $off_c0
let rp = abs($off_c31 - $off_c0)
let rn = abs($off_c63 - $off_c0)
let rng = rp
if rn lt rp
  let rng = rn
end
echo "trim_lsb_mv = $&lsb"
echo "trim_step1_mv = $&st1"
echo "trim_range_mv = $&rng"
echo "trim_range_pos_mv = $&rp"
echo "trim_range_neg_mv = $&rn"
.endc
.end
