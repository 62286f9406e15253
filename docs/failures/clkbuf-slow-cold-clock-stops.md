# clkbuf: at slow_cold the clock stops above code 11

- Symptom: benches/clkbuf_dly_tb.sp at slow_cold (ss, 1.71 V, -40 C) read codes 0..11 and then
  found no edge on ck or ck_b: ck's duty fell from 39.4 % at code 0 to 22.7 % at code 11
  (rising delay 489.9 -> 680.0 ps, falling 447.7 -> 473.8 ps), and the bench stopped at code 12.
  A design-time copy with the code held at 15 from the start: n1 swung 0.04..1.71 V but n2 only
  0.10..1.05 V, n3 stayed at 0.96..1.74 V and ck at 0 V.
- Cause: stage 2 (x2, 0.42/0.84 um, its pfet's source through the p-ladder sp2) cannot pull n2
  up through most of the ladder within a half period in the cold slow corner, where the pfet is
  weakest near its threshold and the ladder's source drop takes most of its overdrive; its
  rising edge slows much faster with the code than its falling one, so the duty collapses before
  the node stops crossing x3's trip point at all. The spine-like driver of the bench adds to it
  at this corner (in rises in 247 ps, 20..80 %, and in and in_b cross 63.5 ps apart). The weights
  were set at typical, where the same ladder moves the rising and falling delays alike.
- Fix: not made in the time of this work. What it needs: less of the range on stage 2's pfet
  side (a wider x2 pfet with smaller resistors, or the trim moved to nodes with a stronger pull-up)
  and a check of every code at slow_cold before the weights are set.
- Outcome: the trim by resistance was not kept; spice/clkbuf.spice now carries a capacitive fine trim on two nodes (its header, Sizing, names this version).
