# clkbuf: the delay trim's range is short of 1.1 UI at every corner

- Symptom: the specification's block list now asks clkbuf for at least 1.1 UI (550 ps) of range
  at every corner in steps of at most 0.05 UI (25 ps), so that every phase scan holds an eye
  edge. benches/clkbuf_dly_tb.sp (design-time runs, the drawn slicer's extraction as the clock
  load) gives a range of 327 / 354 / 293 / 380 ps (0.65 / 0.71 / 0.59 / 0.76 UI) at typical /
  slow / fast / slow_cold, with largest steps of 24.8 / 27.5 / 21.7 / 27.3 ps: the range misses
  at every corner, and the step misses at slow and slow_cold.
- Cause: the trim has a 4-bit code, 15 steps. Fifteen steps of at most 0.05 UI give at most
  0.75 UI, so no sizing of this code meets both bounds at any corner; the line was designed
  for the earlier target of 0.6 UI (docs/attempts/clock_delay_trim-1.md, -2.md). The step also
  moves with the corner (mean step 21.8 ps at typical, 23.6 at slow, 25.4 at slow_cold, 19.6 at fast),
  so the step bound binds at the slow corners and the range bound at fast.
- Fix: not made here (a measurement only). 1.1 UI in steps of at most 0.05 UI needs at least 22
  steps, so a fifth code bit (31 steps); with the step spread of this line the largest step at
  the slow corners over the mean step at fast must stay under 25 / (550 / 31) = 1.41, where this line
  gives 1.39 (27.3 ps at slow_cold over 19.6 ps at fast) and 1.41 with slow's 27.5 ps: a fifth
  bit on this line would meet both bounds with no room left, so the step's spread over the
  corners has to shrink as well. The row stays in signoff/pending (clock_delay_trim).
- Fix (later): the long trim moved into clkdly, a 31-step trim shared by the 16 bits in the clock lane (range 1.16..1.32 UI, steps 14.4..23.4 ps at the four corners, benches/model_clkdly.sp design-time runs), and clkbuf kept a 4-bit fine trim of its own (0.20..0.23 UI); the note "Forwarded clock: receive path, delay trims and phase training" has the split and its reasons.
