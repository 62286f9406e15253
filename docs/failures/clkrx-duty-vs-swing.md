# clkrx: duty cycle moved with input swing

- Symptom: ck duty 52.9 % at 350 mV per side and 50.0 % at 150 mV (typical) with stage 1 at
  Wp/Wn = 2 (trip point 0.87 V).
- Cause: the feedback resistor holds the average of stage 1's output at stage 1's trip point.
  When the output swings nearly rail to rail, its high fraction follows trip/vdd, so a trip point
  below vdd/2 shortens one phase; the larger the swing the closer to a square wave and the
  larger the error. Stage 1's pull-down was also faster than its pull-up at large swing.
- Fix: stage 1 at Wp/Wn = 7/2.2 (3.2), trip point 0.88 V: duty 49.6..50.9 % over 150..350 mV at
  typical (benches/clkpath_tb.sp).
