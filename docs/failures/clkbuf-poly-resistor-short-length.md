# clkbuf: trim ladders with xhigh_po resistors settled beyond the rails

- Symptom: two trim candidates whose ladders used sky130_fd_pr__res_xhigh_po_0p35 (one with its
  smallest resistors at l = 0.1 um, a length clamped by the exploration script, one with every
  length between 0.43 and 1.76 um) drew 2 to 17 pJ/ns through the ladders or held ck at 0 V, with
  inner nodes at -0.9 V and 3.3 V for the whole transient (typical, design-time runs with the
  retiming latches); a third xhigh_po candidate ran normally, and every candidate with
  sky130_fd_pr__res_high_po_0p35 only (nine runs) did.
- Cause: not found. The xhigh_po subcircuit's resistances depend on the voltage across them
  (abs() terms in the body and head); a state far outside the rails that the transient then
  keeps is a solver or model artefact, not a circuit behaviour. The exploration's length formula
  had also used the nominal sheet resistance: an op run measured R = 963 + 995 l ohm for
  high_po 0.35 and about -214 + 7376 l ohm for xhigh_po 0.35 (l in um, typical).
- Fix: high_po 0.35 only, lengths from the measured law and none below 0.35 um.
- Outcome: the trim by resistance was not kept; spice/clkbuf.spice now carries a capacitive fine trim on two nodes (its header, Sizing, names this version).
