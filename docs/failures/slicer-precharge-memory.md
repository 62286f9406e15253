# slicer: the drawn slicer remembered its last decision (precharge too weak for the wiring)

- Symptom: the first extraction of the drawn slicer (C-only, typical, no mismatch; a scratch
  transient deck of this work, not kept in the project: 1 kOhm and 50 fF per input, a decision of
  +-100 mV before each test level, levels 1 mV apart) flipped at -4.5 mV after a 1
  and at +8.5 mV after a 0: 13 mV of memory, against 1 mV for the schematic. slicer_tb's clk->q
  measure at +-10 mV failed (q never rose).
- Cause: the wiring doubled the precharged loads: x_p / x_n carried 10.3 fF of wire (a 24 um x
  bus over the capacitor groups spread along the decode slices) and o_p / o_n 8 fF (their channel
  tracks ran the whole half). With 0.84 um precharge devices (~4 kOhm), o_p and o_n were still
  37-39 mV apart and x_p, x_n up to 46 mV apart when the clock rose after 470 ps of precharge
  (the same scratch deck, reading the nodes at the clock edge).
- Fix: the precharge devices widened to 1.68 um (spice/slicer.spice w_pre_um, the layout's
  W_PRE): on the same extraction with only those widths changed, the same scratch deck read
  0.1 mV between o_p and o_n and under 3 mV between x_p and x_n at the clock edge. The layout was then compacted: the 31 units of each side in two rows about one
  poly bar next to the axis (x wiring 10.3 -> 6.6 fF) and each channel track ending at its last
  stub (o wiring 8.1 -> 6.5 fF).
