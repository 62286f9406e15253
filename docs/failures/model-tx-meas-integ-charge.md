# model_tx: energies from `meas integ` moved by 2-4 % with the time points

- Symptom: with the held and line instances of benches/model_tx.sp on one code sweep and one data
  pair (three events a slot in place of five, for fewer time points), e_tr_fj read 2.2 % under a
  20-ps run of the deck before at cs 0 with the data 800 ps wide, and 3.8 % and 3.0 % under it at
  cs 5 and 7 with the data one UI wide, at the deck's 100-ps largest step (typical, design-time
  runs, `gapcap.blocks.driver` decks alone). Nothing in the circuit had changed at those codes;
  the same sweeps at a 20-ps step read within 0.9 % of the reference.
- Cause: the deck integrated the supply currents (and the held pins' currents for Cs_on) with
  `meas tran ... integ` over the saved points, a trapezoid of the currents. After a breakpoint
  ngspice takes its first step by backward Euler, and the trapezoid of those currents is not the
  charge the transient itself moved, so each edge left an error that depends on where the steps
  fell. Moving the events moved the steps and the error.
- Fix: each current is copied by a current-controlled current source into 1 pF (1 GOhm to ground
  for a DC path), integrated by the transient's own method at every step; a window's charge is
  the difference of two readings of that node. With the shared sweep every e_tr is then within
  0.8 % of the 20-ps reference at ngspice's default trtol, and 1.1 % at the trtol of 14 the deck
  now runs (Cs_on within 0.54 %). docs/model.md, "The block benches' cost", has the runs.
