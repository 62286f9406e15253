clkdly glitch bench: the shared code walked 0 -> 31 -> 0 one step at a time on the running clock; shortest phases, edge counts, largest one-period change. Run: python -m gapcap.runbench benches/clkdly_step_tb.sp --corner typical
* What is measured
*   clkrx (250 mV per side, the line source of benches/clkrx_temp_tb.sp) into clkdly, whose spine load
*   (60 fF of wire and 15 other bits' clkbuf inputs) is inside it, and the lane's own bit's clkbuf input on
*   each of out and out_b (one real inverter 0.42 / 0.84 um, its output 2 fF).
*   The code walks up 0, 1, .., 31 and down 30, .., 0: 62 single steps, one every 4.3 ns from 12 ns (the
*   last at 274.3 ns), so against the 1 GHz clock each step lands 0.3 ns later in the cycle than the one
*   before and the walk covers ten phases of the clock, each at least six times; every step up and down is
*   taken once, 7 -> 8, 15 -> 16 and 23 -> 24 among them, both ways. clkdly takes the code as its 31
*   thermometer unit lines, as the logic's cdly_th_o drives them (one flip-flop a line, one line a step):
*   step j up raises line j, the step down from j lowers it, each line a PWL source (0 / vdd, 100 ps edges)
*   behind 1 kohm. Transient to 285 ns, largest time step 40 ps.
* Printed, over 10 ns .. 283 ns (273 whole periods: the walk and its last step's settling):
*   min_high_ps_out, min_low_ps_out, min_high_ps_outb, min_low_ps_outb   the shortest high and low
*       phases of out and out_b at vdd/2
*   edges_out_rise, edges_out_fall, edges_outb_rise, edges_outb_fall     the edges counted on each
*   edges_expected   273: the span is 273 periods and the walk starts and ends at code 0, so a signal that
*       keeps the clock's edges has 273 rising and 273 falling edges in it whatever its phase;
*       edges_in_rise, edges_in_fall: those of clkdly's input in the same span
*   edge_count_ok   1 when all four counts equal their expected count, else 0
*   max_period_change_ps_out, max_period_change_ps_outb   the largest |period - 1 ns| between two rising
*       edges of out (of out_b) over the walk: one step's delay change at most
*   max_period_change_ps_in   the same on clkdly's input (the clock itself, for comparison)
*   dly_out_rise_ps_c0   clkrx's out rising -> clkdly's out rising at code 0, at the start (for the record)
* Good: every min phase >= 458 ps (the drawn slicer's slowest clk->q, 358 ps at slow, plus 100 ps) and
*   edge_count_ok = 1. The largest period change is reported: it runs a few ps past one step (a unit's
*   capacitor node, floating while its switch is off, shares its charge with the line's node when the
*   switch closes mid-edge), which the 42 ps of room (500 - 458 ps) covers.
* (The control section is the one written for clkdly's earlier version with the binary code; the
*   sources are the thermometer lines'.)

.include spice/clkrx.spice
.include spice/clkdly.spice

.param swing=0.25 cm=1.1 tr_in=80p
.param t_a=10n t_b=283n
.csparam t_a={t_a} t_b={t_b}

vdd_rx vdd_rx 0 {vdd}
vdd_dly vdd_dly 0 {vdd}
vdd_sp vdd_sp 0 {vdd}

* low-swing forwarded clock: in_p rises at 0.5 ns + k ns, held at the common mode until then
vsp src_p0 0 pulse({cm-swing/2} {cm+swing/2} 0.5n {tr_in} {tr_in} {0.5n-tr_in} 1n)
vsn src_n0 0 pulse({cm+swing/2} {cm-swing/2} 0.5n {tr_in} {tr_in} {0.5n-tr_in} 1n)
vstp src_p src_p0 pwl(0 {swing/2} 0.5n {swing/2} {0.5n+tr_in} 0)
vstn src_n src_n0 pwl(0 {-swing/2} 0.5n {-swing/2} {0.5n+tr_in} 0)
rsp src_p in_p 100
rsn src_n in_n 100
cpad_p in_p 0 150f
cpad_n in_n 0 150f

* the walk: step j (1..62) at t0 + (j - 1) dt; line k rises at step k (k - 1 -> k) and falls at step 63 - k
*   (k -> k - 1), edges tr_c
.param t0=12n dt=4.3n tr_c=100p
vct1 ct1_s 0 pwl(0 0 {t0+0*dt} 0 {t0+0*dt+tr_c} {vdd} {t0+61*dt} {vdd} {t0+61*dt+tr_c} 0)
rct1 ct1_s ct1 1k
vct2 ct2_s 0 pwl(0 0 {t0+1*dt} 0 {t0+1*dt+tr_c} {vdd} {t0+60*dt} {vdd} {t0+60*dt+tr_c} 0)
rct2 ct2_s ct2 1k
vct3 ct3_s 0 pwl(0 0 {t0+2*dt} 0 {t0+2*dt+tr_c} {vdd} {t0+59*dt} {vdd} {t0+59*dt+tr_c} 0)
rct3 ct3_s ct3 1k
vct4 ct4_s 0 pwl(0 0 {t0+3*dt} 0 {t0+3*dt+tr_c} {vdd} {t0+58*dt} {vdd} {t0+58*dt+tr_c} 0)
rct4 ct4_s ct4 1k
vct5 ct5_s 0 pwl(0 0 {t0+4*dt} 0 {t0+4*dt+tr_c} {vdd} {t0+57*dt} {vdd} {t0+57*dt+tr_c} 0)
rct5 ct5_s ct5 1k
vct6 ct6_s 0 pwl(0 0 {t0+5*dt} 0 {t0+5*dt+tr_c} {vdd} {t0+56*dt} {vdd} {t0+56*dt+tr_c} 0)
rct6 ct6_s ct6 1k
vct7 ct7_s 0 pwl(0 0 {t0+6*dt} 0 {t0+6*dt+tr_c} {vdd} {t0+55*dt} {vdd} {t0+55*dt+tr_c} 0)
rct7 ct7_s ct7 1k
vct8 ct8_s 0 pwl(0 0 {t0+7*dt} 0 {t0+7*dt+tr_c} {vdd} {t0+54*dt} {vdd} {t0+54*dt+tr_c} 0)
rct8 ct8_s ct8 1k
vct9 ct9_s 0 pwl(0 0 {t0+8*dt} 0 {t0+8*dt+tr_c} {vdd} {t0+53*dt} {vdd} {t0+53*dt+tr_c} 0)
rct9 ct9_s ct9 1k
vct10 ct10_s 0 pwl(0 0 {t0+9*dt} 0 {t0+9*dt+tr_c} {vdd} {t0+52*dt} {vdd} {t0+52*dt+tr_c} 0)
rct10 ct10_s ct10 1k
vct11 ct11_s 0 pwl(0 0 {t0+10*dt} 0 {t0+10*dt+tr_c} {vdd} {t0+51*dt} {vdd} {t0+51*dt+tr_c} 0)
rct11 ct11_s ct11 1k
vct12 ct12_s 0 pwl(0 0 {t0+11*dt} 0 {t0+11*dt+tr_c} {vdd} {t0+50*dt} {vdd} {t0+50*dt+tr_c} 0)
rct12 ct12_s ct12 1k
vct13 ct13_s 0 pwl(0 0 {t0+12*dt} 0 {t0+12*dt+tr_c} {vdd} {t0+49*dt} {vdd} {t0+49*dt+tr_c} 0)
rct13 ct13_s ct13 1k
vct14 ct14_s 0 pwl(0 0 {t0+13*dt} 0 {t0+13*dt+tr_c} {vdd} {t0+48*dt} {vdd} {t0+48*dt+tr_c} 0)
rct14 ct14_s ct14 1k
vct15 ct15_s 0 pwl(0 0 {t0+14*dt} 0 {t0+14*dt+tr_c} {vdd} {t0+47*dt} {vdd} {t0+47*dt+tr_c} 0)
rct15 ct15_s ct15 1k
vct16 ct16_s 0 pwl(0 0 {t0+15*dt} 0 {t0+15*dt+tr_c} {vdd} {t0+46*dt} {vdd} {t0+46*dt+tr_c} 0)
rct16 ct16_s ct16 1k
vct17 ct17_s 0 pwl(0 0 {t0+16*dt} 0 {t0+16*dt+tr_c} {vdd} {t0+45*dt} {vdd} {t0+45*dt+tr_c} 0)
rct17 ct17_s ct17 1k
vct18 ct18_s 0 pwl(0 0 {t0+17*dt} 0 {t0+17*dt+tr_c} {vdd} {t0+44*dt} {vdd} {t0+44*dt+tr_c} 0)
rct18 ct18_s ct18 1k
vct19 ct19_s 0 pwl(0 0 {t0+18*dt} 0 {t0+18*dt+tr_c} {vdd} {t0+43*dt} {vdd} {t0+43*dt+tr_c} 0)
rct19 ct19_s ct19 1k
vct20 ct20_s 0 pwl(0 0 {t0+19*dt} 0 {t0+19*dt+tr_c} {vdd} {t0+42*dt} {vdd} {t0+42*dt+tr_c} 0)
rct20 ct20_s ct20 1k
vct21 ct21_s 0 pwl(0 0 {t0+20*dt} 0 {t0+20*dt+tr_c} {vdd} {t0+41*dt} {vdd} {t0+41*dt+tr_c} 0)
rct21 ct21_s ct21 1k
vct22 ct22_s 0 pwl(0 0 {t0+21*dt} 0 {t0+21*dt+tr_c} {vdd} {t0+40*dt} {vdd} {t0+40*dt+tr_c} 0)
rct22 ct22_s ct22 1k
vct23 ct23_s 0 pwl(0 0 {t0+22*dt} 0 {t0+22*dt+tr_c} {vdd} {t0+39*dt} {vdd} {t0+39*dt+tr_c} 0)
rct23 ct23_s ct23 1k
vct24 ct24_s 0 pwl(0 0 {t0+23*dt} 0 {t0+23*dt+tr_c} {vdd} {t0+38*dt} {vdd} {t0+38*dt+tr_c} 0)
rct24 ct24_s ct24 1k
vct25 ct25_s 0 pwl(0 0 {t0+24*dt} 0 {t0+24*dt+tr_c} {vdd} {t0+37*dt} {vdd} {t0+37*dt+tr_c} 0)
rct25 ct25_s ct25 1k
vct26 ct26_s 0 pwl(0 0 {t0+25*dt} 0 {t0+25*dt+tr_c} {vdd} {t0+36*dt} {vdd} {t0+36*dt+tr_c} 0)
rct26 ct26_s ct26 1k
vct27 ct27_s 0 pwl(0 0 {t0+26*dt} 0 {t0+26*dt+tr_c} {vdd} {t0+35*dt} {vdd} {t0+35*dt+tr_c} 0)
rct27 ct27_s ct27 1k
vct28 ct28_s 0 pwl(0 0 {t0+27*dt} 0 {t0+27*dt+tr_c} {vdd} {t0+34*dt} {vdd} {t0+34*dt+tr_c} 0)
rct28 ct28_s ct28 1k
vct29 ct29_s 0 pwl(0 0 {t0+28*dt} 0 {t0+28*dt+tr_c} {vdd} {t0+33*dt} {vdd} {t0+33*dt+tr_c} 0)
rct29 ct29_s ct29 1k
vct30 ct30_s 0 pwl(0 0 {t0+29*dt} 0 {t0+29*dt+tr_c} {vdd} {t0+32*dt} {vdd} {t0+32*dt+tr_c} 0)
rct30 ct30_s ct30 1k
vct31 ct31_s 0 pwl(0 0 {t0+30*dt} 0 {t0+30*dt+tr_c} {vdd} {t0+31*dt} {vdd} {t0+31*dt+tr_c} 0)
rct31 ct31_s ct31 1k

xrx in_p in_n rx_out rx_out_b vdd_rx 0 clkrx
xdut rx_out rx_out_b
+ ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15 ct16 ct17 ct18 ct19 ct20 ct21 ct22 ct23 ct24 ct25 ct26 ct27 ct28 ct29 ct30 ct31
+ out out_b vdd_dly 0 clkdly
* the lane's own bit's clkbuf input on each spine phase: one real inverter 0.42 / 0.84 um, its output 2 fF
xmsp_n sp_o out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp_p sp_o out vdd_sp vdd_sp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmspb_n sp_ob out_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmspb_p sp_ob out_b vdd_sp vdd_sp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
csp_o sp_o 0 2f
csp_ob sp_ob 0 2f

.control
set num_threads=1
save rx_out rx_out_b out out_b vdd_dly
tran 2p 285n 0 40p
let vhh = v(vdd_dly)[0]/2
set vhs = "$&vhh"
$ the code-0 delay at the start (in rising at 9 ns to out rising), for the record
meas tran t_i0 when v(rx_out)=$vhs rise=1 td=9n
let t0 = t_i0 + 150p
meas tran t_o0 when v(out)=$vhs rise=1 td=$&t0
let d0 = t_o0 - t_i0
let nexp = floor((t_b - t_a)/1n + 0.5)
$ each signal's edges over t_a .. t_b: count, shortest phases, largest period change
foreach k 1 2 3
  if $k = 1
    set sig = out
  end
  if $k = 2
    set sig = out_b
  end
  if $k = 3
    set sig = rx_out
  end
  let nr = 0
  let nf = 0
  let hmin = 1
  let lmin = 1
  let pmax = 0
  let ta = t_a
  let tb = t_b
  meas tran tr1 when v($sig)=$vhs rise=1 td=$&ta
  meas tran tf1 when v($sig)=$vhs fall=1 td=$&ta
  let tr = tr1
  let tf = tf1
  let tprev = 0
  $ walk the edges in order: a rising edge, then the falling one after it
  if tf lt tr
    $ high at t_a: the first falling edge opens a low phase
    let nf = 1
    let lo = tr - tf
    if lo lt lmin
      let lmin = lo
    end
    meas tran tfa when v($sig)=$vhs fall=1 td=$&tr
    let tf = tfa
  end
  while tr lt tb and nr lt 1000
    let nr = nr + 1
    if tprev gt 0
      let pc = abs(tr - tprev - 1n)
      if pc gt pmax
        let pmax = pc
      end
    end
    let tprev = tr
    if tf lt tb
      let nf = nf + 1
      let hi = tf - tr
      if hi lt hmin
        let hmin = hi
      end
    end
    meas tran trn when v($sig)=$vhs rise=1 td=$&tf
    if trn lt tb
      let lo = trn - tf
      if lo lt lmin
        let lmin = lo
      end
    end
    let tr = trn
    meas tran tfn when v($sig)=$vhs fall=1 td=$&tr
    let tf = tfn
  end
  let hps = hmin*1e12
  let lps = lmin*1e12
  let pps = pmax*1e12
  if $k = 1
    echo "min_high_ps_out = $&hps"
    echo "min_low_ps_out = $&lps"
    echo "edges_out_rise = $&nr"
    echo "edges_out_fall = $&nf"
    echo "max_period_change_ps_out = $&pps"
    let n_or = nr
    let n_of = nf
  end
  if $k = 2
    echo "min_high_ps_outb = $&hps"
    echo "min_low_ps_outb = $&lps"
    echo "edges_outb_rise = $&nr"
    echo "edges_outb_fall = $&nf"
    echo "max_period_change_ps_outb = $&pps"
    let n_obr = nr
    let n_obf = nf
  end
  if $k = 3
    echo "edges_in_rise = $&nr"
    echo "edges_in_fall = $&nf"
    echo "max_period_change_ps_in = $&pps"
  end
end
echo "edges_expected = $&nexp"
let ok = 0
if n_or eq nexp and n_obr eq nexp and n_of eq nexp and n_obf eq nexp
  let ok = 1
end
let d0ps = d0*1e12
echo "dly_out_rise_ps_c0 = $&d0ps"
echo "edge_count_ok = $&ok"
rusage all
.endc
.end
