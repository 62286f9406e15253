# clkdly: the decoder's hazards passed the thermometer latches at slow

- Symptom: the first version of clkdly (thermometer lines held by latches transparent while the
  code clock ckc is low) read irregular steps at slow from code 12 on in benches/clkdly_dly_tb.sp
  (design-time run): out rising stepped by 11.2 ps into code 24 and by 29.6 ps out of it, where
  the steps around were 21 to 23 ps, and likewise at codes 12, 16, 20 and 28. A design-time deck
  of the same circuit stepping 22 -> 23 -> 24 every 6 ns at slow, every edge read: after the
  step to 24 the edges read 1148.3, 1129.7, 1138.9 ps before settling at 1139.1 ps; sel25 rose
  at 30.75 ns for a code of 24.
- Cause: r changes on ckc rising; at slow its output (rn3) came 310 ps after ckc rising, and the
  decoder's two levels after it were still settling when ckc fell about 450 ps after rising and
  the latches opened. A step that moves several bits makes static hazards in the decoder
  (23 -> 24: step 25 is on when g7 or (g6 and m1), and g6 rose before m1 fell), and an open latch
  passed them: one unit switched on and off again while the line ran, and its capacitor's charge
  moved the next edges.
- Fix: a flop on ckc rising on each thermometer line in place of the latch: the decoder has a
  whole period to settle before it is sampled, and every sel line changes on one clock edge. The
  same bench at slow then read steps of 17.5..23.7 ps at every edge, regular at every code.
- Outcome: the code logic was taken out of clkdly: the logic drives its 31 unit lines as a thermometer code from one flip-flop a line (rtl/codestep.sv), so there is no decoder in the block (its header, Code).
