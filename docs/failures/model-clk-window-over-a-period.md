# model_clk: at slow_cold the code windows were too short for a path over one period

- Symptom: the block benches at slow_cold failed in benches/model_clk.sp with "measure tb_r
  when(WHEN): out of interval" in the first code window (design-time run, clkdly in the path): ck
  rose 1137.7 ps after the line's rising crossing, and ck_b's edge 1139 ps after the falling one
  fell after the window's end.
- Cause: the path from the line to ck at code 0 is longer than a period at slow_cold (clkrx,
  clkdly's eight stages, clkbuf). The settled reading takes the first edge within a period of its
  crossing (137.9 ps), while code 0's window searches from t_skip (150 ps) and so reads the edge a
  period later; the windows' length was sized from the settled reading alone.
- Fix: the windows are sized from the settled delay plus a period where that reading is under
  t_skip (the deck's Delay code part); the tables stay differences against code 0's reading.
