# capdrv (benches/driver_line_tb.sp): the transient stopped at its first steps with the pads in

Symptom: with spice/pad.spice (first version, the kit's p+/n-well diode to vdd) at the four pins
of each route, the driver-and-channel deck stopped at t = 0.4 ps: "Timestep too small ... trouble
with node vdatb#branch"; with the long route alone it stopped at 156 ps. The initial solution
showed the lines at 1.24-1.55 V, where rxterm alone holds 1.12 V. The same deck with each pad
replaced by 1.5 ohm and 150 fF ran.
Cause: one such pad, its pin on 16 kOhm to 1.1 V, sat 26 mV high at the operating point with
1.64 uA flowing out of it while its two diodes reported 1 pA each: Kirchhoff's law at the pin did
not close. The kit's diode subcircuits carry an internal series resistance of 600e-12 ohm
(rs_int, ~1.7e9 S), which can hide uA of current error from the convergence test; on nodes held
by 16 kOhm that is tens of mV, and the transient could not start from it. The pad's own note
(pad-diode-models-in-lane.md) traced the same stall to the p+/n-well diode.
Fix: the pad now makes its vdd-side ESD junction with a tied-off PMOS; with it the same pin
sits at 1.100003 V with 0.16 nA, and this bench runs with spice/pad.spice at every corner.
