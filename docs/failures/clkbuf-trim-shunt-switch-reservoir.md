# clkbuf: resistive fine trim with wide shunt switches was not monotonic

- Symptom: the first resistive trim (the sources of the first two inverters through shared
  ladders of four binary poly resistors, each shunted by a switch, nfet switches 2 um and pfet
  switches 4 um) stepped 0 -> 1 by 19 ps but 3 -> 4 by -13 ps and 7 -> 8 by -23 ps at typical:
  bit weights 19 / 28 / 37 / 64 ps instead of 1 : 2 : 4 : 8 (a design-time copy of
  benches/clkbuf_dly_tb.sp, the code stepped on the running clock, drawn slicer's extraction).
- Cause: the shared source node and the ladder's inner nodes carried the wide switches'
  junctions, about as much capacitance as the stage's output node (3 to 6 fF). At each edge the
  stage first discharges its output into that capacitance, which the resistors do not slow; only
  the rest of the charge goes through the ladder, so the first kilohms count for much more than
  the later ones and the delay is far from linear in the ladder's resistance.
- Fix: minimum switches (0.42 um nfet, 0.84 um pfet), bit 0 nearest the stage: weights 9.6 /
  19.5 / 38.7 / 75.9 ps from code 0 (the same bench, typical), for 75 ps more delay at code 0
  (347 against 271 ps) from the switches' resistance in series.
- Outcome: the trim by resistance was not kept; spice/clkbuf.spice now carries a capacitive fine trim on two nodes (its header, Sizing, names this version).
