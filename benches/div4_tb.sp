div4 bench: reset and phase of the divide-by-4, tdiv, duty. Run: python -m gapcap.runbench benches/div4_tb.sp --corner typical
* What is measured
*   A 1 GHz CMOS clock (pulse, 25 ps ramps, behind 100 ohm) drives clkbuf; ck/ck_b carry a slicer
*   clock pin (15 fF, the slicer's estimate) and a deser1to4 clock pin (2.2 fF, measured at 1 GHz)
*   besides div4 and clkbuf's own 20 fF wire. ck250/ck250_b carry 10 fF each for the two
*   deserialisers' pins and the logic's clk250 input.
*   The counter starts wherever the operating point leaves it. rst (active high) is held from
*   3.2 ns to 9.2 ns while the clock runs; ck250 must stay low during it (ck250_max_in_rst_v).
*   After rst falls (0.4 ns before a ck rising edge), the bench counts ck rising edges up to the
*   first ck250 rising edge (edges_to_first_rise, expected 2), then checks period and duty.
*   A second run releases rst 0.5 ns later (0.9 ns before the next ck rising edge) and must give
*   the same count: the phase follows the ck edge after rst's fall, not the exact release time.
* Good: ck250_max_in_rst_v near 0, edges_to_first_rise = 2 in both runs, ck250_period_ns = 4,
*   duty 50 +- 1 %, tdiv stated.

.include spice/clkbuf.spice
.include spice/div4.spice

.param trel=9.2n

vdd vdd 0 {vdd}
vdd_div vdd_div 0 {vdd}
vck ck_src 0 pulse(0 {vdd} 0.5n 25p 25p 0.475n 1n)
vckb ck_src_b 0 pulse({vdd} 0 0.5n 25p 25p 0.475n 1n)
rck ck_src ck_in 100
rckb ck_src_b ck_in_b 100
xbuf ck_in ck_in_b 0 0 0 0 ck ck_b vdd 0 clkbuf
cslc_e ck 0 15f
cslc_o ck_b 0 15f
cdes_e ck 0 2.2f
cdes_o ck_b 0 2.2f
vrst rst_src 0 pwl(0 0 3.2n 0 3.23n {vdd} {trel} {vdd} {trel+30p} 0)
rrst rst_src rst 100
xdut ck ck_b rst ck250 ck250_b vdd_div 0 div4
cl250 ck250 0 10f
cl250b ck250_b 0 10f

.control
set num_threads=1
foreach rel 9.2n 9.7n
  alterparam trel=$rel
  reset
  $ 2.5 ps steps: with 2 ps ngspice stopped at 16 ns ('timestep too small', a clock breakpoint)
  tran 2.5p 30n
  let vhh = v(vdd)[0]/2
  set vhs = "$&vhh"
  $ ck250 during reset (after the first edges have had time to flush the flops)
  meas tran v_rst max v(ck250) from=5.5n to=9.2n
  $ first ck250 rising edge after rst falls, and the ck rising edges up to it
  meas tran t_rel when v(rst)=$vhs fall=1
  meas tran t_r1 when v(ck250)=$vhs rise=1 td=$&t_rel
  meas tran t_r2 when v(ck250)=$vhs rise=2 td=$&t_rel
  meas tran t_f1 when v(ck250)=$vhs fall=1 td=$&t_r1
  meas tran t_b1 when v(ck250_b)=$vhs fall=1 td=$&t_rel
  let n = 0
  let k = 1
  while k < 6
    meas tran t_k when v(ck)=$vhs rise=$&k td=$&t_rel
    if t_k < t_r1
      let n = n + 1
      let t_last = t_k
    end
    let k = k + 1
  end
  let tdiv = (t_r1 - t_last)*1e12
  let per = (t_r2 - t_r1)*1e9
  let duty = (t_f1 - t_r1)/(t_r2 - t_r1)*100
  let skew = abs(t_b1 - t_r1)*1e12
  let relv = $rel
  if relv > 9.5n
    set sfx = "_late_release"
  else
    set sfx = ""
  end
  echo "ck250_max_in_rst_v$sfx = $&v_rst"
  echo "edges_to_first_rise$sfx = $&n"
  echo "tdiv_ps$sfx = $&tdiv"
  echo "ck250_period_ns$sfx = $&per"
  echo "ck250_duty_pct$sfx = $&duty"
  echo "ck250_pair_skew_ps$sfx = $&skew"
end
.endc
.end
