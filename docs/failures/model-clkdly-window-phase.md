# model_clkdly: the code switched 954 ps before the crossing it read, not t_lead

- Symptom: benches/model_clkdly.sp's header said each window's code changes t_lead (400 ps) before
  the rising crossing the window reads, and that a window is sized for the longest delay read so far
  "at least 1 ns"; its own t_settle_ps_C figures read 954 ps at every code (design-time runs at
  typical and slow_cold, extracted slicer), and every window was 3 ns long. Trying to shorten the
  windows to 2 ns by taking the 1-ns floor out alone left out_b's edge outside its window from
  code 1 on (no t_spb_ps_1 read: a failed run, not a reading).
- Cause: the bench source's rising crossing comes 0.55 ns into each nanosecond (its 0.5-ns delay
  and half its 80-ps ramp), while the deck switches at a whole nanosecond less t_lead; the window
  formula assumes the crossing t_lead after the switch, and the 1-ns floor of the delay covered
  the 554 ps it was out by.
- What was tried: the first switch placed t_lead before a measured rising crossing (as
  benches/model_clk.sp places its own) and the windows sized from the delays read: 2-ns windows up
  to code 18 at typical, 14 % fewer Newton iterations, but the rising edge read up to 0.54 ps later
  at codes 5, 9, .., 29 (growing with the code; the falling edge, read 0.5 ns later in the window,
  within 0.03 ps): 400 ps after the switch those codes have not quite settled.
- Fix: the deck keeps its phase and its windows (its tables are read 954 ps after the switch);
  the header now says so (its Window phase paragraph) and the 3-ns windows are recorded as what
  the settled reading needs. The record "ci_cost, attempt 3" has the runs.
