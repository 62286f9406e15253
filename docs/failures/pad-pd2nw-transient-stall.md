# pad: the lane's transient stalled at its first steps

- Symptom: the whole lane found its operating point only by gmin stepping, then stopped at t = 40 fs
  with "Timestep too small" (the node named changed from run to run: vrst, vaggb, vvdd_pad); with the
  pads' p+/n-well diode removed the same deck ran at normal steps.
- Cause: the kit's p+/n-well diode model (sky130_fd_pr__diode_pd2nw_05v5, and its hvt, lvt and 11v0
  variants, each tried in the lane at typical) from each of the 32 pad pins to the ESD rail; in a
  lone transient of one pad it ran, but with 32 of them in the lane the solver stalled. Not studied
  further.
- Fix: the ESD path to vdd is a gate-tied-off PMOS (sky130_fd_pr__pfet_01v8, 4 x 10 um), whose drain
  junction is the same p+/n-well diode in the MOSFET model; the bump's plain capacitance was re-set
  to 91.3 fF so the pin stays at 150 fF (benches/channel_pad_cap.sp, typical: 150.0 fF at 1.1 V).
