# clkpi bench: a window read an edge that was mixing while its code switched

- Symptom: the first full run of benches/clkpi_tb.sp at typical (design-time) read code 29's delay 5.8
  ps below code 28's and code 30's 28.9 ps above it, out/out_b skew 16.2 ps and a duty of 52.0 % at
  code 29, where every other code read steps of 13.1..18.6 ps and skews of 3.1..3.9 ps.
- Cause: each window read out's first rising edge 600 ps after its switch; from code 29 on (a delay
  past about 1.07 ns) that edge belonged to an i edge from before the switch, whose phases were
  already mixing when the unit moved, so it read a delay between the two codes'.
- Fix: each window reads the first i crossing 200 ps after its switch and the out edge that follows
  from it (searched from that crossing plus the code before's delay less 150 ps); the windows grew from
  3 to 3.5 ns so that out_b's edges after it stay ahead of the next switch. The same run then read
  steps of 13.1..18.4 ps at every code and skews of at most 3.9 ps.
