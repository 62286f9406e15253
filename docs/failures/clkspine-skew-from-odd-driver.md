# clkspine: out/out_b crossing skew from the driver's odd number of inversions

- Symptom: benches/clkspine_tb.sp (schematic, design-time runs) gave a far-end crossing skew of 10.7
  / 26.7 / 3.0 / 6.2 ps at typical / slow / fast / slow_cold with the three-stage driver (2/4.8,
  6.5/15, 18/42 um, a 0.42/0.84 um cross pair on the second node), and 1.8 / 19.4 ps at tt -40 / 105
  C: a change of 0.07 / 0.12 / 0.22 ps per degree at ff / tt / ss (signed, -40 to 105 C).
- Cause: read node by node (a debug deck of the bench's circuit, one transient, every node's vdd/2
  crossing, slow and slow_cold), clkrx's own out/out_b skew under the driver's load is 11.2 ps at
  slow and 5.0 ps at slow_cold (benches/clkrx_temp_tb.sp at slow, with the same 2/4.8 um load, gives
  11.26 ps); the driver added +15.3 ps at slow and -10.5 ps at slow_cold. With three inversions one
  phase's edge goes through two pull-ups and a pull-down while the other's goes through two pull-
  downs and a pull-up, so one stage's rise/fall imbalance is left over, and that imbalance moves
  with temperature (a stage's rising delay was 13..22 ps longer than its falling one at slow_cold,
  and -9..+8 ps at slow): a 25.8 ps swing of the driver's part between ss at -40 and 105 C. The
  earlier note ("clkspine: out/out_b crossing skew 27 ps at slow, most of it from clkrx") put about
  19 ps of the 27 on clkrx; at vdd/2 clkrx's part is 11 ps and the driver's 15 ps.
- Tried: cross pairs (each also an inverter with its own imbalance, and contention): 0.6/1.4, 2/4.6,
  5.4/12.6 um pairs on all three nodes, 5.6 / 14.8 ps at slow / slow_cold for 33 ps more delay; one
  2/4.6 um pair on the second node, 17.6 / 4.8 ps; a 5.4/12.6 um pair on spc with the former weak
  one, 14.8 / 14.7 ps. A third low-Vt stage pair in clkrx (a 2x copy of stage 2) made clkrx's own
  part worse (an odd stage of its own): 16.5 / 24.8 ps, 32 ps more delay at typical.
- Fix: a four-stage driver (2/4, 4/9.2, 8.5/20, 15.6/42 um, no cross pair). With an even count each
  edge passes two pull-ups and two pull-downs, so the stages' imbalances cancel in pairs: at equal
  ratios the driver's part was -13.3 / -14.1 ps at slow / slow_cold, 0.8 ps apart, and the ratios of
  stages 0 and 3 centre what is left. The far end now carries 0.5 / 4.2 / 1.1 / 0.5 ps at typical /
  slow / fast / slow_cold (4.5 ps at ff 105 C), for 14 ps more delay and 6.6 % more energy at
  typical (clkspine's header; the attempt record "clock_skew, attempt 3: a four-stage spine
  driver").
