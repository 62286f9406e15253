# capdrv: the lane's operating point settled inside a Gm resistor chain at -660 V

- Symptom: in the whole lane at typical the line sat 0.23 V apart at the operating point (tx_p
  1.41 V, tx_n 1.18 V), both slicers always decided 1 for the whole 164 ns, and vdd_tx took in
  1.6 mA on average. The operating point showed the off Gm segment 0 (long-route code gm = 6) at
  -220, -439 and -658 V inside its chain of xhigh_po units and the Gm driver's output at -1.05 V.
- Cause: the kit's poly resistor model (sky130_fd_pr__res_xhigh_po) has a voltage coefficient
  r = rbody (1 - bp2 + bp2 sqrt(1 + (bq2 |V| Efac)^2)) with bp2 < 0, which turns negative beyond
  about 210 V across a 30-um unit: a false solution that the search found from the lane's start.
  The block's own bench (benches/capdrv_tb.sp) found the physical point from its start. A park
  NMOS at each off chain's end (tried) did not help: the block bench then landed at -107 V.
- Fix: the lane deck starts the operating-point search with every Gm chain node and every line
  node at the line's level, 1.1 V (.nodeset); the circuit is unchanged.
