# model_clk: the clock path's delay read on the clock line's start-up

- Symptom: benches/model_clk.sp gave the clock path's delay at slow as 335 ps to ck rising and
  439 ps to ck_b rising (cycles 3 to 6 ns): a 104-ps duty error, which put the odd slicer's
  sampling instant on the next data transition in the link model, and training at slow failed
  ("no code error-free"). Run to 40 ns and read at 34-40 ns, the same deck gave 379 / 381 ps.
- Cause: from its operating point (ck_q low) the series Cs hold the rest state's charge; once the
  clock runs, the line's differential mean starts at about one swing and decays with
  (Cs + Cwire) / (G + 1/RL), about 30 ns, so the first cycles' crossings are skewed and clkrx sees
  an offset input.
- Fix: `.ic` starts the line's nodes at the running state's low (p) and high (n) levels, the
  common mode and swing estimated from the same run's driver and receiver figures
  (gapcap.blocks.clock.running_line_v), and the deck reads the cycles from 10 to 16 ns: slow
  371 / 393 ps, typical 266 / 281 ps, fast 194 / 201 ps (design-time runs, schematic). What is left
  of the rise/fall difference is the estimate's error and the path's own duty error; the deck
  costs about 10 CPU s more a corner.
