# cid: the deck's figures came out empty and negative from the control block

- Symptom: the first typical run of the cid deck printed `Error: ambiguous output redirect`,
  `slicer_ok_long =` with no value, and level_long_mv = -214 mV while the waveforms at the slicer
  inputs were right (first bit of each run +163 / +150 mV).
- Cause: two slips in the .control block. In ngspice's control language `>` and `<` inside a
  `let` are output and input redirects, not comparisons, so the 0/1 decision figures were never
  made. And `linearize` resamples on the .tran step (1 ps in that run), while the index
  arithmetic assumed a 5 ps grid: every index pointed five times too early or too late, so the
  windows of the runs fell on other bits.
- Fix: comparisons written `gt` / `lt`; the .tran step set to 5 ps and the grid step read back
  from the linearized time vector (dt = time[1] - time[0]). A known-answer run of the control
  block on synthetic slicer-input waveforms (a drooping run of ones, then a growing run of
  zeros, in both orders) then gave the expected least levels within 0.01 mV.
