# clkbuf: the retimed code reached the trim while the next edge was in the trimmed stages

- Symptom: with the code's master/slave latches clocked by ck and ck_b (the slave transparent
  while ck is low), benches/clkbuf_step_tb.sp at typical gave a shortest high phase of ck of
  413.5 ps (ck_b's shortest low 459.4 ps) against at least 458, no extra or missing edge and a
  largest period change of 21.3 ps. The short phases came one clock after the steps 7 -> 8,
  11 -> 12 and 15 -> 14: at 7 -> 8 ck's rising edge came 52 ps late and its falling edge 5 ps
  late (a design-time copy of the bench that wrote the waveforms).
- Cause: the slave latches let the code through just after ck falls, which is the block's whole
  delay after in falls: 348 ps at code 0 but up to 494 ps at code 15, so above about code 7 the
  new code reached the ladders (s0 fell 28 ps, s3 rose 52 ps after in rose) while in's next
  rising edge was discharging n1. Switching the ladders under a flowing edge (bit 3's shunt
  opening while bits 0..2's close) slowed that edge by more than the step: its stage saw nearly
  the whole ladder for a while.
- Tried: the latches clocked by n2 and n2_b directly (the stage after the trim): the code
  arrives early enough, but the transmission gates' gate capacitance on n2 depends on the data
  they pass and differs between n2 and n2_b, and it moved ck's phases: shortest high 388 ps,
  shortest low 533 ps (typical); not kept.
- Tried as well: one minimum inverter on each of n2 and n2_b driving the latches' clock (the
  trimmed node then sees one gate, alike on both phases and for every code): shortest high phase
  of ck 367.6 ps, largest period change 46.9 ps (typical, the same bench), worse; its cause was
  not found in the time of this work, and it was not kept.
- Fix: not made. The committed block keeps the latches on ck and ck_b. What is needed is a
  clock for the latches that changes after the edge has left the second trimmed stage and early
  enough that the code settles before in's next edge at every code and corner (about t(n2) + 100
  ps at the latest, 250..300 ps after the input edge at typical, about 1.3 times that at slow),
  without a load on n2 that depends on the data; or a shorter block (the trimmed stages take
  250..300 ps of the 348..494 ps at typical).
- Outcome: the trim by resistance was not kept; spice/clkbuf.spice now carries a capacitive fine trim on two nodes (its header, Sizing, names this version).
