* pad -- microbump pad and ESD of one pin, 150 fF at the line's DC level (bench model, not IP)
* Topology: at the bump (pin) an n+/pwell diode to vss (sky130_fd_pr__diode_pw2nd_05v5) and, to vdd,
*   a gate-tied-off PMOS (sky130_fd_pr__pfet_01v8, gate, source and n-well on vdd, drain on the pin)
*   whose drain junction is the p+/n-well ESD diode; the kit's devices. The bump, its
*   landing and the top-metal pad as one plain capacitor to vss (bench model); a series resistor
*   pin -> core for the pad's via stack down to the core's input.
* Ports: pin (microbump side, to the channel; low-swing line) core (to the IP's line node) vdd vss.
* Sizing:
*   ESD to vss: four 10 um x 1 um stripes, area 40 um^2, perimeter 88 um: a first cut for a
*     die-to-die microbump's reduced ESD target, with current-handling set by the perimeter (not
*     modelled by the kit's compact diode model; no ESD design claimed).
*   ESD to vdd: PMOS w = 4 x 10 um, l = 0.15 um, drain area 0.29 um x w: the same 40 um of junction
*     edge as the n+ diode's stripes. It replaced the kit's p+/n-well diode model
*     (sky130_fd_pr__diode_pd2nw_05v5), under which the lane's transient stalled at its first steps
*     (docs/failures/pad-pd2nw-transient-stall.md); the PMOS junction uses the MOSFET model's diode.
*   Their capacitance at the line's DC level, pin = 1.1 V, vdd = 1.8 V (typical, tt 27 C), from
*     benches/channel_pad_cap.sp: n+/pwell to vss (1.1 V reverse) 39.2 fF (operating point);
*     the PMOS (junction and gate overlap) 19.5 fF (the pin total less the diode with no bump C): 58.7 fF of devices.
*   c_bump_ff = 150 - 58.7 = 91.3 fF: the bump's remaining capacitance (25 um microbump, landing
*     and pad over the substrate), so that the pin's total is 150 fF at 1.1 V.
*   r_series_ohm = 1.5 ohm: pad via stack and the short strap to the core (R x 150 fF = 0.2 ps).
* Measured (benches/channel_pad_cap.sp, .ac at 1 GHz, pin at 1.1 V DC, core open):
*   typical 150.0 fF; slow (ss, 1.71 V, 105 C) 160.5 fF; fast (ff, 1.89 V, -40 C) 139.0 fF;
*   over the line's DC range at typical: 150.4 fF at 0.95 V, 150.0 fF at 1.25 V.
* Known limits: one lumped node (the bump, the diodes and the pad share the pin node); the bump C
*   does not move with the corner; no ESD clamp between vdd and vss; no bond or bump inductance.
.subckt pad pin core vdd vss
.param esd_area_um2=40 esd_perim_um=88 c_bump_ff=91.3 r_series_ohm=1.5
* ESD: n+/pwell diode, anode pwell (vss), cathode n+ (pin)
xd_esd_vss vss pin sky130_fd_pr__diode_pw2nd_05v5 area={esd_area_um2} perim={esd_perim_um}
* ESD: gate-tied-off PMOS, drain p+ (pin) to n-well (vdd): the p+/n-well diode
xm_esd_vdd pin vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* bump, landing and pad: the remaining capacitance (bench model)
c_bump pin vss {c_bump_ff*1e-15}
* via stack and strap to the core
r_series pin core {r_series_ohm}
.ends pad
