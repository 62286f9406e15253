# pad: the lane's transient stalled at its first steps

- Symptom: the whole lane found its operating point only by gmin stepping, then stopped at t = 40 fs
  with "Timestep too small" (the node named changed from run to run: vrst, vaggb, vvdd_pad); with the
  pads' p+/n-well diode removed the same deck ran at normal steps.
- Cause: the kit's p+/n-well diode model (sky130_fd_pr__diode_pd2nw_05v5, and its hvt, lvt and 11v0
  variants, each tried in the lane at typical) from each of the 32 pad pins to the ESD rail; in a
  lone transient of one pad it ran, but with 32 of them in the lane the solver stalled. Not studied
  further.
- Then: with the PMOS in, the lane's operating point (found by gmin stepping) put both line sides
  at -0.9 V with 18 mA into vdd_rx, and the transient kept that state for all 164 ns; the receive
  half alone found 1.12 V. The n+/p-well diode (sky130_fd_pr__diode_pw2nd_05v5) was the one diode model left.
- Fix: both clamps are MOSFETs; first the ESD path to vdd became a gate-tied-off PMOS (sky130_fd_pr__pfet_01v8, 4 x 10 um), whose drain
  junction is the same p+/n-well diode in the MOSFET model; the bump's plain capacitance was re-set
  to 91.3 fF; then the path to vss became a gate-tied-off NMOS (4 x 10 um) and the bump C 103.5 fF,
  so the pin stays at 150 fF (benches/channel_pad_cap.sp, typical: 150.0 fF at 1.1 V). Whether the
  pw2nd diode caused the -0.9 V state was not proven; the nodesets below were added at the same time. The lane deck
  also sets .nodeset on the line nodes, since dynamic latches leave its operating point soft.

# lane: a recovered operating-point warning read as a failed run

- Symptom: in CI's signoff run the fast corner's lane finished (0 errors of 264, eye 265 mV) but
  the bench exited 1: its log held "Warning: singular matrix: check node xlane.xcrx.xclkrx.g_n"
  from ngspice's source stepping, which then completed.
- Cause: gapcap.spice counted any line naming a singular matrix as a failure, warnings included.
- Fix: lines that ngspice marks "Warning:" are not failures; instead the lane deck's last line
  (`lane_done = 1`) must be in the log, so a run cut short still fails.
