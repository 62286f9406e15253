# div4: ck250/ck250_b skew

- Symptom: ck250 and ck250_b crossed 22 ps apart (typical).
- Cause: ck250 came from the slave's driven node b_sb and ck250_b from b_s, one inverter
  earlier; later, the long-channel delay stage (L = 0.3 um) at Wp/Wn = 2 made the pull-up path
  slower than the pull-down path (52 ps).
- Fix: the b_s side's first inverter smaller (0.6/1.2 against 0.84/1.68 um) and the long-channel
  stage at Wp/Wn = 4: 3.6 ps (typical), 2.7 ps (slow), 0.2 ps (fast) at L = 0.3 um. As built now
  (the stage at L = 0.35 um and Wp/Wn = 4.3 since the note "deser1to4: word-clock setup margin
  under 100 ps at the slow corner", and the reset synchroniser): 2.0 ps (typical), 9.1 ps
  (slow), 0.15 ps (fast), ck250_b's first fall against ck250's first rise, the same in each of
  the 40 release-sweep runs of a corner (benches/div4_tb.sp, schematic); benches/clkpath_tb.sp
  gives 2.0 / 9.1 / 0.14 ps.
