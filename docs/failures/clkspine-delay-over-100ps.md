# clkspine: clkrx's out to the far bit's spine input is over 100 ps at typical

- Symptom: benches/clkspine_tb.sp at typical (schematic, design-time runs): d_spine, clkrx's out to
  the far end of the spine, was 170 ps with a two-stage driver (3/7 um, 14/32 um; far-end edge
  85 ps) and is 181 ps with the three-stage driver kept (2/4.8, 6.5/15, 18/42 um; edge 66 ps),
  against the target of at most 100 ps.
- Cause: the load. The spine's estimate (its header) is about 300 fF a phase (1760 um of shielded
  metal 4 and 16 clkbuf inputs), and the driver's input should load clkrx's weak output stage
  with a few fF: a gain of 35..75. A stage at a fan-out of 4..5 takes 55..70 ps at typical here
  (debug decks of the two drivers, each node's crossing read), so two or three stages need
  150..180 ps. A larger first stage moves delay into clkrx instead: with 5/12 and 6/14 um first
  stages the driver took 146..150 ps, but clkrx's out edge grew from 75..89 to 131..145 ps
  (20..80 %), and the line-to-spine delay stayed at 305..320 ps in every variant tried (two
  stages 308 ps; three stages 306..322 ps).
- Fix: none within the block; the three-stage driver is the one with the shortest line-to-spine
  delay of those tried (d_line 311 ps at typical, benches/clkspine_tb.sp) at a far-end edge
  inside 60..80 ps. Less delay needs less load (a shorter spine, or a spine split into two
  halves, each with its own driver in the lane, which halves neither the load per driver stage
  nor the gain) or a faster clkrx output stage ahead of the spine.
