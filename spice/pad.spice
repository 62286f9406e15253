* pad -- microbump pad and ESD of one pin, 150 fF at the line's DC level (bench model, not IP)
* Topology: at the bump (pin) a gate-tied-off NMOS to vss (sky130_fd_pr__nfet_01v8, gate, source
*   and p-well on vss, drain on the pin: its drain junction is the n+/p-well ESD diode) and a
*   gate-tied-off PMOS to vdd (sky130_fd_pr__pfet_01v8, gate, source and n-well on vdd: the p+/n-well
*   diode); the kit's devices. The bump, its
*   landing and the top-metal pad as one plain capacitor to vss (bench model); a series resistor
*   pin -> core for the pad's via stack down to the core's input.
* Ports: pin (microbump side, to the channel; low-swing line) core (to the IP's line node) vdd vss.
* Sizing:
*   ESD to vss and to vdd: NMOS and PMOS w = 4 x 10 um, l = 0.15 um, drain area 0.29 um x w: 40 um
*     of junction edge each, a first cut for a die-to-die microbump's reduced ESD target (the
*     compact models say nothing of ESD current; no ESD design claimed). They replaced the kit's
*     diode models (sky130_fd_pr__diode_pd2nw_05v5, then sky130_fd_pr__diode_pw2nd_05v5), under
*     which the lane's transient stalled or its operating point landed at -0.9 V on the line
*     (docs/failures/pad-diode-models-in-lane.md); the MOSFET junctions are the same diodes.
*   Their capacitance at the line's DC level, pin = 1.1 V, vdd = 1.8 V (typical, tt 27 C), from
*     benches/channel_pad_cap.sp run with the bump C set to 0: 46.5 fF for both clamps (junctions
*     and gate overlap).
*   c_bump_ff = 150 - 46.5 = 103.5 fF: the bump's remaining capacitance (25 um microbump, landing
*     and pad over the substrate), so that the pin's total is 150 fF at 1.1 V.
*   r_series_ohm = 1.5 ohm: pad via stack and the short strap to the core (R x 150 fF = 0.2 ps).
* Measured (benches/channel_pad_cap.sp, .ac at 1 GHz, pin at 1.1 V DC, core open):
*   typical 150.0 fF; slow (ss, 1.71 V, 105 C) 154.3 fF; fast (ff, 1.89 V, -40 C) 145.5 fF;
*   over the line's DC range at typical: 150.0 fF at 0.95 V, 150.2 fF at 1.25 V.
* Known limits: one lumped node (the bump, the clamps and the pad share the pin node); the bump C
*   does not move with the corner; no ESD clamp between vdd and vss; no bond or bump inductance.
.subckt pad pin core vdd vss
.param c_bump_ff=103.5 r_series_ohm=1.5
* ESD: gate-tied-off NMOS, drain n+ (pin) to p-well (vss): the n+/p-well diode
xm_esd_vss pin vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ESD: gate-tied-off PMOS, drain p+ (pin) to n-well (vdd): the p+/n-well diode
xm_esd_vdd pin vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* bump, landing and pad: the remaining capacitance (bench model)
c_bump pin vss {c_bump_ff*1e-15}
* via stack and strap to the core
r_series pin core {r_series_ohm}
.ends pad
