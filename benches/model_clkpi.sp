* model_clkpi -- the clock lane's phase interpolator for the link model: clkpi's delay at code 0 from the i phase, and the extra delay of its out rising and out_b rising at the 16 codes of one quadrant (0..15, and 16 to check the rotation) against code 0; one period of clkpi's output at code 0 for model_clk
* Run: `python -m gapcap.blocks --corner typical --out build/blocks/typical` (gapcap.blocks.clock puts signoff's
*   header and netlist, or the design-time ones, ahead of this body; the code's timing from the constants that
*   gapcap.blocks.clock checks its read-outs against).
* Why a deck of its own: benches/model_clk.sp reads the whole path (predrv, capdrv, route, pads, rxterm, clkrx,
*   clkspine, clkbuf, the slicers) and clkbuf's fine codes, from one period of clkpi's output at code 0 that this
*   deck writes (pi_wave.txt, below) and model_clk repeats; the shared code changes only clkpi's phase, ahead of
*   the clock lane's predriver, whose edge the linear line and the receive path carry the same at every code, so
*   the link model adds this deck's table to model_clk's path (t_cdly + t_dly).
* Path: the transmit die's quadrature 1 GHz clocks as the lane bench drives them (gapcap/lane.py: i = ck1g rising at
*   k ns, q = ck_q at k ns + 250 ps, i_b and q_b their complements; 0..vdd pulses with 30 ps ramps behind 50 ohm)
*   -> clkpi (its 64 code lines from bench sources, each behind 1 kOhm into 10 fF) -> out/out_b into the clock
*   lane's predriver, itself into capdrv at the long route's codes (cs 12, gm 6) with 1 pF a side standing in for
*   the line (clk_tx's loads: clkpi's phase is read at predriver's pins, where the lane's model_clk reads its launch).
* One quadrant: code c + 16 drives every unit from the phase a quarter period after the one it takes at code c
*   (unit j takes phase floor((c + j) / 16) mod 4), and the four phases reach clkpi through equal paths (the same
*   source, 50 ohm, input inverter and phase driver, each loaded by its 32 slices; clkpi's header): so clkpi at
*   code c + 16 is clkpi at code c with every input a quarter period later, its edges 250 ps later. The deck reads
*   codes 0..16; gapcap.blocks.clock builds the 64-code table from codes 0..15 and that rotation, and checks that
*   code 16 reads code 0 plus 250 ps (the clean-clone CI run of 64350f3 read all 64 codes: every code c + 16
*   within 0.6..1.8 ps of code c plus 250 ps at the four corners, the deck's own repeatability; schematic).
*   The in-flight walk over every code and the wrap 63 -> 0 are benches/clkpi_tb.sp's and clkpi_step_tb.sp's.
* Delay code: after settle_ns at code 0, one code a window on the running clock: 0, 1, .., 16. A window's lines
*   are set by `alter` at a stop and the run resumed, t_lead (400 ps) before a whole nanosecond;
*   the window reads the first rising crossing of i (vdd/2) t_settle after the switch and the falling one after
*   it: out rising (vdd/2) after i's rising crossing, out_b rising after i's falling one. Code 0's edges are
*   searched from t_skip after their crossing, every other window's from the window before's delay less t_back
*   (100 ps); a window lasts the fewest whole periods that put the next switch t_guard (50 ps) after its edges,
*   sized from the longest delay read so far (at least 1 ns) and t_ahead (100 ps) more (as benches/model_clk.sp
*   reads its codes). A step moves exactly one unit by one phase (clkpi's header).
* The launch's waveform: at the end of code 0's window the deck writes v(pi_p) and v(pi_n), the predriver's pins,
*   from the start of the run (pi_wave.txt: time and the two voltages, the simulator's own time points);
*   gapcap.blocks.clock takes its last whole period at code 0 and model_clk repeats it into the predriver.
* Printed:
*   t_pi_ps_C, t_pib_ps_C  i's rising crossing -> out rising, i's falling crossing -> out_b rising, code
*                  C = 0..16
*   t_hold_ps_C, t_settle_ps_C, t_win_ns_C  the window's hold (its edges before the next switch),
*                  settling (its crossing after its switch) and length
*   t_wave_end_ns  the time of the last point written to pi_wave.txt (code 0 holds until then)
*   e_pi_pj_per_ns_c0  clkpi's supply energy per ns over 4 cycles at code 0 (for docs: gapcap.blocks.clock adds
*                  it to model_clk's clock transmit energy, which no longer holds clkpi)
*   gapcap.blocks.clock gives t_pi_s = t_pi_ps_0 (the launch's delay at code 0, out rising), and
*   t_cdly_e_s[C] = t_pi_ps_(C mod 16) - t_pi_ps_0 + 250 ps x floor(C / 16), t_cdly_o_s from t_pib_ps the same.
* Pass rule: none here (the link model's parameters; gapcap.blocks checks them for sanity).
.param settle_ns=12
.param t_settle=300p t_skip=50p t_back=100p t_guard=50p t_ahead=100p t_lead=400p
.csparam settle_ns={settle_ns} vdd_c={vdd}
.csparam t_settle={t_settle} t_skip={t_skip} t_back={t_back} t_guard={t_guard} t_ahead={t_ahead} t_lead={t_lead}
vsup_pi vdd_cl 0 {vdd}
vhi hi 0 {vdd}
* --- the quadrature clocks, as gapcap/lane.py drives ck1g, ck1g_b, ck_q, ck_qb
vi i_src 0 pulse(0 {vdd} 0.985n 30p 30p 0.47n 1n)
vib ib_src 0 pulse({vdd} 0 0.985n 30p 30p 0.47n 1n)
vq q_src 0 pulse(0 {vdd} 0.235n 30p 30p 0.47n 1n)
vqb qb_src 0 pulse({vdd} 0 0.235n 30p 30p 0.47n 1n)
ri i_src i 50
rib ib_src i_b 50
rq q_src q 50
rqb qb_src q_b 50
* --- clkpi's code lines at code 0 (unit j takes phase floor(j / 16) = 0: every u<j>p0 high), each behind
*     1 kOhm into 10 fF; the windows alter them
vu0p0 u0p0_s 0 dc {vdd}
ru0p0 u0p0_s u0p0 1k
cu0p0 u0p0 0 10f
vu0p1 u0p1_s 0 dc 0
ru0p1 u0p1_s u0p1 1k
cu0p1 u0p1 0 10f
vu0p2 u0p2_s 0 dc 0
ru0p2 u0p2_s u0p2 1k
cu0p2 u0p2 0 10f
vu0p3 u0p3_s 0 dc 0
ru0p3 u0p3_s u0p3 1k
cu0p3 u0p3 0 10f
vu1p0 u1p0_s 0 dc {vdd}
ru1p0 u1p0_s u1p0 1k
cu1p0 u1p0 0 10f
vu1p1 u1p1_s 0 dc 0
ru1p1 u1p1_s u1p1 1k
cu1p1 u1p1 0 10f
vu1p2 u1p2_s 0 dc 0
ru1p2 u1p2_s u1p2 1k
cu1p2 u1p2 0 10f
vu1p3 u1p3_s 0 dc 0
ru1p3 u1p3_s u1p3 1k
cu1p3 u1p3 0 10f
vu2p0 u2p0_s 0 dc {vdd}
ru2p0 u2p0_s u2p0 1k
cu2p0 u2p0 0 10f
vu2p1 u2p1_s 0 dc 0
ru2p1 u2p1_s u2p1 1k
cu2p1 u2p1 0 10f
vu2p2 u2p2_s 0 dc 0
ru2p2 u2p2_s u2p2 1k
cu2p2 u2p2 0 10f
vu2p3 u2p3_s 0 dc 0
ru2p3 u2p3_s u2p3 1k
cu2p3 u2p3 0 10f
vu3p0 u3p0_s 0 dc {vdd}
ru3p0 u3p0_s u3p0 1k
cu3p0 u3p0 0 10f
vu3p1 u3p1_s 0 dc 0
ru3p1 u3p1_s u3p1 1k
cu3p1 u3p1 0 10f
vu3p2 u3p2_s 0 dc 0
ru3p2 u3p2_s u3p2 1k
cu3p2 u3p2 0 10f
vu3p3 u3p3_s 0 dc 0
ru3p3 u3p3_s u3p3 1k
cu3p3 u3p3 0 10f
vu4p0 u4p0_s 0 dc {vdd}
ru4p0 u4p0_s u4p0 1k
cu4p0 u4p0 0 10f
vu4p1 u4p1_s 0 dc 0
ru4p1 u4p1_s u4p1 1k
cu4p1 u4p1 0 10f
vu4p2 u4p2_s 0 dc 0
ru4p2 u4p2_s u4p2 1k
cu4p2 u4p2 0 10f
vu4p3 u4p3_s 0 dc 0
ru4p3 u4p3_s u4p3 1k
cu4p3 u4p3 0 10f
vu5p0 u5p0_s 0 dc {vdd}
ru5p0 u5p0_s u5p0 1k
cu5p0 u5p0 0 10f
vu5p1 u5p1_s 0 dc 0
ru5p1 u5p1_s u5p1 1k
cu5p1 u5p1 0 10f
vu5p2 u5p2_s 0 dc 0
ru5p2 u5p2_s u5p2 1k
cu5p2 u5p2 0 10f
vu5p3 u5p3_s 0 dc 0
ru5p3 u5p3_s u5p3 1k
cu5p3 u5p3 0 10f
vu6p0 u6p0_s 0 dc {vdd}
ru6p0 u6p0_s u6p0 1k
cu6p0 u6p0 0 10f
vu6p1 u6p1_s 0 dc 0
ru6p1 u6p1_s u6p1 1k
cu6p1 u6p1 0 10f
vu6p2 u6p2_s 0 dc 0
ru6p2 u6p2_s u6p2 1k
cu6p2 u6p2 0 10f
vu6p3 u6p3_s 0 dc 0
ru6p3 u6p3_s u6p3 1k
cu6p3 u6p3 0 10f
vu7p0 u7p0_s 0 dc {vdd}
ru7p0 u7p0_s u7p0 1k
cu7p0 u7p0 0 10f
vu7p1 u7p1_s 0 dc 0
ru7p1 u7p1_s u7p1 1k
cu7p1 u7p1 0 10f
vu7p2 u7p2_s 0 dc 0
ru7p2 u7p2_s u7p2 1k
cu7p2 u7p2 0 10f
vu7p3 u7p3_s 0 dc 0
ru7p3 u7p3_s u7p3 1k
cu7p3 u7p3 0 10f
vu8p0 u8p0_s 0 dc {vdd}
ru8p0 u8p0_s u8p0 1k
cu8p0 u8p0 0 10f
vu8p1 u8p1_s 0 dc 0
ru8p1 u8p1_s u8p1 1k
cu8p1 u8p1 0 10f
vu8p2 u8p2_s 0 dc 0
ru8p2 u8p2_s u8p2 1k
cu8p2 u8p2 0 10f
vu8p3 u8p3_s 0 dc 0
ru8p3 u8p3_s u8p3 1k
cu8p3 u8p3 0 10f
vu9p0 u9p0_s 0 dc {vdd}
ru9p0 u9p0_s u9p0 1k
cu9p0 u9p0 0 10f
vu9p1 u9p1_s 0 dc 0
ru9p1 u9p1_s u9p1 1k
cu9p1 u9p1 0 10f
vu9p2 u9p2_s 0 dc 0
ru9p2 u9p2_s u9p2 1k
cu9p2 u9p2 0 10f
vu9p3 u9p3_s 0 dc 0
ru9p3 u9p3_s u9p3 1k
cu9p3 u9p3 0 10f
vu10p0 u10p0_s 0 dc {vdd}
ru10p0 u10p0_s u10p0 1k
cu10p0 u10p0 0 10f
vu10p1 u10p1_s 0 dc 0
ru10p1 u10p1_s u10p1 1k
cu10p1 u10p1 0 10f
vu10p2 u10p2_s 0 dc 0
ru10p2 u10p2_s u10p2 1k
cu10p2 u10p2 0 10f
vu10p3 u10p3_s 0 dc 0
ru10p3 u10p3_s u10p3 1k
cu10p3 u10p3 0 10f
vu11p0 u11p0_s 0 dc {vdd}
ru11p0 u11p0_s u11p0 1k
cu11p0 u11p0 0 10f
vu11p1 u11p1_s 0 dc 0
ru11p1 u11p1_s u11p1 1k
cu11p1 u11p1 0 10f
vu11p2 u11p2_s 0 dc 0
ru11p2 u11p2_s u11p2 1k
cu11p2 u11p2 0 10f
vu11p3 u11p3_s 0 dc 0
ru11p3 u11p3_s u11p3 1k
cu11p3 u11p3 0 10f
vu12p0 u12p0_s 0 dc {vdd}
ru12p0 u12p0_s u12p0 1k
cu12p0 u12p0 0 10f
vu12p1 u12p1_s 0 dc 0
ru12p1 u12p1_s u12p1 1k
cu12p1 u12p1 0 10f
vu12p2 u12p2_s 0 dc 0
ru12p2 u12p2_s u12p2 1k
cu12p2 u12p2 0 10f
vu12p3 u12p3_s 0 dc 0
ru12p3 u12p3_s u12p3 1k
cu12p3 u12p3 0 10f
vu13p0 u13p0_s 0 dc {vdd}
ru13p0 u13p0_s u13p0 1k
cu13p0 u13p0 0 10f
vu13p1 u13p1_s 0 dc 0
ru13p1 u13p1_s u13p1 1k
cu13p1 u13p1 0 10f
vu13p2 u13p2_s 0 dc 0
ru13p2 u13p2_s u13p2 1k
cu13p2 u13p2 0 10f
vu13p3 u13p3_s 0 dc 0
ru13p3 u13p3_s u13p3 1k
cu13p3 u13p3 0 10f
vu14p0 u14p0_s 0 dc {vdd}
ru14p0 u14p0_s u14p0 1k
cu14p0 u14p0 0 10f
vu14p1 u14p1_s 0 dc 0
ru14p1 u14p1_s u14p1 1k
cu14p1 u14p1 0 10f
vu14p2 u14p2_s 0 dc 0
ru14p2 u14p2_s u14p2 1k
cu14p2 u14p2 0 10f
vu14p3 u14p3_s 0 dc 0
ru14p3 u14p3_s u14p3 1k
cu14p3 u14p3 0 10f
vu15p0 u15p0_s 0 dc {vdd}
ru15p0 u15p0_s u15p0 1k
cu15p0 u15p0 0 10f
vu15p1 u15p1_s 0 dc 0
ru15p1 u15p1_s u15p1 1k
cu15p1 u15p1 0 10f
vu15p2 u15p2_s 0 dc 0
ru15p2 u15p2_s u15p2 1k
cu15p2 u15p2 0 10f
vu15p3 u15p3_s 0 dc 0
ru15p3 u15p3_s u15p3 1k
cu15p3 u15p3 0 10f
xpi i i_b q q_b
+ u0p0 u0p1 u0p2 u0p3 u1p0 u1p1 u1p2 u1p3 u2p0 u2p1 u2p2 u2p3 u3p0 u3p1 u3p2 u3p3
+ u4p0 u4p1 u4p2 u4p3 u5p0 u5p1 u5p2 u5p3 u6p0 u6p1 u6p2 u6p3 u7p0 u7p1 u7p2 u7p3
+ u8p0 u8p1 u8p2 u8p3 u9p0 u9p1 u9p2 u9p3 u10p0 u10p1 u10p2 u10p3 u11p0 u11p1 u11p2 u11p3
+ u12p0 u12p1 u12p2 u12p3 u13p0 u13p1 u13p2 u13p3 u14p0 u14p1 u14p2 u14p3 u15p0 u15p1 u15p2 u15p3
+ pi_p pi_n vdd_cl 0 clkpi
* --- clk_tx's loads: the predriver into capdrv at the long route's codes (cs 12: cs2, cs3; gm 6: gm1, gm2)
vsup_cl vdd_d 0 {vdd}
xpdrv pi_p pi_n pd_p pd_n vdd_d 0 predrv
xcdrv pd_p pd_n 0 0 hi hi 0 hi hi 0 tx_p tx_n vdd_d 0 capdrv
ctx_p tx_p 0 1p
ctx_n tx_n 0 1p
rtx_p tx_p vl 2k
rtx_n tx_n vl 2k
vl vl 0 1.1
.options reltol=5e-3 abstol=1e-12 vntol=1e-6 method=trap

.control
set num_threads=1                                  $ one thread a run
save v(i) v(pi_p) v(pi_n) i(vsup_pi)
let tstop0 = settle_ns*1n - t_lead
set tss = "$&tstop0"
stop when time > $tss
tran 2p 120n 0 20p
delete all
let vh = vdd_c/2
let ts = settle_ns*1n - t_lead
let d_p = 0
let d_pb = 0
let d_p0 = 0
let d_pb0 = 0
let dmax = 1n
let w = 0
while w lt 17
  $ ---- window w: code w (0..16), set at the stop t_lead before a whole nanosecond
  $      a +1 step moves one unit: at code c (1..16) unit j = (16 - c mod 16) mod 16 takes phase floor((c + j)/16)
  $      mod 4 from the phase before it
  if w gt 0
    let cc = w
    let jj = 16 - (cc - 16*floor(cc/16))
    if jj eq 16
      let jj = 0
    end
    let pn = floor((cc + jj)/16) - 4*floor(floor((cc + jj)/16)/4)
    let po = pn - 1
    if po lt 0
      let po = 3
    end
    set jl = "$&jj"
    set pnl = "$&pn"
    set pol = "$&po"
    alter vu$jl{}p$pol{} dc = 0
    alter vu$jl{}p$pnl{} dc = $&vdd_c
  end
  let tsw = time[length(time)-1]
  let nwp = ceil((t_lead + 0.5n + dmax + t_ahead + t_guard)/1n)
  let tn = ts + nwp*1n
  set tns = "$&tn"
  stop when time > $tns
  resume
  delete all
  let tnx = time[length(time)-1]
  let t0 = tsw + t_settle
  meas tran tl_r when v(i)=$&vh rise=1 td=$&t0
  meas tran tl_f when v(i)=$&vh fall=1 td=$&tl_r
  if w eq 0
    let tc0 = tl_r + t_skip
    let tb0 = tl_f + t_skip
  else
    let tc0 = tl_r + d_p - t_back
    let tb0 = tl_f + d_pb - t_back
  end
  meas tran tc_r when v(pi_p)=$&vh rise=1 td=$&tc0
  meas tran tb_r when v(pi_n)=$&vh rise=1 td=$&tb0
  let d_p = tc_r - tl_r
  let d_pb = tb_r - tl_f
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
  let t_pi = (tc_r - tl_r)*1e12
  let t_pib = (tb_r - tl_f)*1e12
  let t_hold = (tnx - tc_r)*1e12
  if tb_r > tc_r
    let t_hold = (tnx - tb_r)*1e12
  end
  let t_set = (tl_r - tsw)*1e12
  let t_w = nwp
  set wl = "$&w"
  echo "t_pi_ps_$wl = $&t_pi"
  echo "t_pib_ps_$wl = $&t_pib"
  echo "t_hold_ps_$wl = $&t_hold"
  echo "t_settle_ps_$wl = $&t_set"
  echo "t_win_ns_$wl = $&t_w"
  $ code 0's window: the predriver's pins from the start of the run, for model_clk's launch
  if w eq 0
    set wr_singlescale
    set wr_vecnames
    wrdata pi_wave.txt v(pi_p) v(pi_n)
    let t_we = tnx*1e9
    echo "t_wave_end_ns = $&t_we"
  end
  $ clkpi's energy over code 0's last 4 whole periods
  if w eq 0
    let te1 = tnx - 0.2n
    let te0 = te1 - 4n
    meas tran qpi integ i(vsup_pi) from=$&te0 to=$&te1
    let epi = -qpi*vdd_c/4*1e12
    echo "e_pi_pj_per_ns_c0 = $&epi"
    unlet qpi
  end
  unlet tl_r tl_f tc0 tb0 tc_r tb_r t_pi t_pib t_hold t_set
  let ts = tn
  let w = w + 1
end
rusage all
echo "model_clkpi_done = 1"
.endc
.end
