# clkrx: the line-to-ck delay moves by up to 0.5 UI over temperature at ss

- Symptom: the specification's block list asks clkrx for at most 0.1 UI (50 ps) of delay change
  between -40 and 105 C at each process corner. benches/clkpath_tb.sp (clkrx -> clkbuf at code
  0 -> div4, the drawn slicer's extraction on ck and ck_b; the 250 and 150 mV runs of a
  design-time copy of the bench, at slow_cold and slow for ss, fast and fast at 105 C for ff,
  typical at -40 and 105 C for tt) gives the line-to-ck delay D_rx at -40 / 105 C:
  ss 781 / 614 ps at 250 mV per side (167 ps, 0.33 UI) and 918 / 667 ps at 150 mV (251 ps,
  0.50 UI); tt 492 / 473 ps and 544 / 505 ps (19 and 39 ps); ff 365 / 386 ps and 393 / 408 ps
  (21 and 15 ps). tt and ff meet the target; ss misses it by more than three times.
- Cause: at ss the change is clkrx's own: clkbuf's part (clkrx's output to ck, rising) is 432 ps
  at both ends at 250 mV (450 / 438 ps at 150 mV), while D_rx less that part goes from 182 ps at
  105 C to 349 ps at -40 C (230 to 469 ps at 150 mV). clkrx's first stage is a self-biased
  standard-Vt inverter held at its trip point; at ss, 1.71 V and -40 C the higher threshold
  outweighs the higher mobility there and its current falls (clkrx's energy while clocking 0.32
  pJ/ns at 105 C, 0.19 at -40 C, the same runs), so its gain-bandwidth and its edge into stage 2
  fall, most at the small swing. At tt and ff the two parts move less and partly cancel (tt:
  clkbuf +16 ps, the rest -35 ps from -40 to 105 C at 250 mV).
- Fix: stage 1 is now a self-biased low-Vt inverter (nfet_01v8_lvt 1.9 um / 0.15, pfet_01v8_lvt
  4.6 um / 0.35, the lvt pfet's shortest length), stage 2 a scaled low-Vt copy of it (1.15 / 2.76
  um, the same trip point, so it slices stage 1's output at its self-biased middle), the cross
  pair is gone and the feedback resistor is 12 um long (88 kOhm, was 27 um): spice/clkrx.spice's
  header has the reasons and the variants tried. Low-Vt thresholds leave overdrive at the cold
  slow end: idle current 178 / 291 uA at ss -40 / 105 C (was 24.6 / 207). The new bench
  benches/clkrx_temp_tb.sp (clkrx alone, out and out_b each loaded by one inverter 1/2 um like
  clkdly's input and the 10 fF wire; `make clkrx-temp` runs the six points) gives the delay from
  the line crossing to clkrx's out at -40 / 105 C:

  | process | 250 mV: -40 / 105 C | change | 150 mV: -40 / 105 C | change |
  |---|---|---|---|---|
  | tt (1.8 V) | 110.0 / 127.9 ps | +17.9 ps | 128.1 / 147.4 ps | +19.3 ps |
  | ss (1.71 V) | 154.7 / 164.5 ps | +9.8 ps | 184.6 / 194.2 ps | +9.6 ps |
  | ff (1.89 V) | 84.1 / 100.8 ps | +16.7 ps | 94.8 / 113.5 ps | +18.7 ps |

  The previous design on the same bench: -36.5 / -49.9 ps at tt, -158.7 / -222.3 ps at ss,
  -1.4 / -3.9 ps at ff. At every point and both swings: duty 49.5..50.4 %, out/out_b skew at most
  4.5 ps (was up to 52.8 ps), input capacitance at most 14.5 fF. At typical (27 C) the delay to
  out is 118.9 / 138.1 ps (250 / 150 mV). Not yet run: benches/clkpath_tb.sp at the six points
  (the clock path after clkrx is being redesigned, so clkbuf's own temperature change is not in
  these figures; the delay now rises with temperature, the same sign as CMOS buffers), and
  benches/model_clk.sp (noise and jitter with the new first stage and the shorter resistor).
