# The drawn slicer: the StrongARM, its output latch and the trim DAC

The slicer (spice/slicer.spice with spice/trimdac.spice) is drawn by one short gdstk script,
layout/slicer.py: `make layout` writes build/gds/slicer.gds (never committed) and prints its
size, `make extract` has signoff write the C-only extraction build/extracted/slicer.spice that
every bench then simulates, `make plot-layout` draws the picture below. The script's opening
comment gives the floorplan and the matching choices; this note gives the results.

![the drawn slicer](slicer_layout.png)

## Floorplan and matching, in short

- One flat cell, 44.60 x 23.77 um = 1060 um^2 (layout/slicer.py's own bounding box; signoff's
  slicer.area_um2 is the same figure).
- Mirror symmetry about x = 0: the x_n half is drawn once and placed again mirrored for the x_p
  half, so the input devices, the cross-coupled pairs, the precharge devices, the integrating
  nodes' wiring and the 31 trim units of each side are mirror images by construction
  (tests/test_layout.py checks the device layers against their mirror image). The input pair is
  mirrored, not common-centroid: min_p and min_n have 2 fingers of 3 um each, in their own
  diffusions on either side of the tail's strip (10 fingers of 1 um) on the axis. Narrow fingers
  cost mismatch in the kit's model (docs/failures/slicer-narrow-input-fingers.md).
- Bottom to top: the trim DAC's met2 code buses; its decode (a NOR and a drive inverter a bit a
  side, the six shared inverters on the axis); the 31 unit capacitors of each side in two rows
  about one poly bar next to the axis (the x bus is only as long as the block); the tail's strip and
  the input devices with the in_p, clk and in_n poly bars under them; the latch above them, from the axis outward the
  cross-coupled inverter, the precharge pair, the decision inverter, the q driver and the keeper;
  a short channel for q and q_b.
- The clock: one poly bar under the tail's strip on the axis, strapped in li1 and met1, feeds its
  fingers, and a met2 drop on each side (mirrored) feeds the precharge pair's gate bar.
- The one asymmetry is the crossing on the axis of each side's o node (and q) to the other side:
  one net crosses in met2, the other in met3.

## Checks (`signoff run signoff/slicer.toml`, whole)

| check | result | run |
|---|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | 0 errors (antennas not run, as signoff states; density rules only on cells marked dense, which this block is not) | signoff drc, on build/gds/slicer.gds |
| LVS, Magic's extraction and netgen against spice/slicer.spice with its trim DAC | match: ports, devices and sizes (parallel devices merged, the trim units' m as parallel gates) | signoff lvs |
| extraction | C only; every bench in signoff/gapcap.toml and signoff/slicer.toml simulates it | signoff pex, `signoff extract` |
| layout fault (tests/faults/layout_xbus_via_missing.patch: the via from the x bus to the input device's x column left out) | caught by LVS | signoff faults |
| schematic-only fault (tests/faults/slicer_trim_pins_swapped.patch: the trim DAC's x pins swapped in the schematic, not in the drawing) | caught by LVS | signoff faults |
| offset after the logic's trim search, worst of 30 mismatch samples (the drawn slicer's row) | see the README's table | slicer_mm deck, extracted layout |

## Wiring the extraction adds (fF, build/extracted/slicer.spice's C elements)

Read by gapcap/slicer_compare.py (`make slicer-compare`, the capacitance table of
build/slicer_compare/compare.md); no simulation, so one figure for all corners.

| node | total | to ground | largest couplings |
|---|---|---|---|
| x_p / x_n | 6.878 / 6.882 | 3.02 / 3.02 | trim drive nodes sd4 0.69, sd3 0.53, tail, vdd, clk, o of the other side |
| o_p / o_n | 3.73 / 3.87 | | each other about 1 |
| q / q_b | 3.96 / 3.78 | | |
| dec_p / dec_n | 1.02 / 1.02 | | |
| clk, tail | 4.60, 3.57 | | |

x_p and x_n agree to 0.004 fF, against the 0.1 fF that the integrating nodes must match to (one
trim unit is 0.31 fF). o_n carries 0.14 fF and q 0.18 fF more than o_p and q_b: the
crossings on the axis. The first layout carried 10.3 fF on each x node and 8 fF on each o node
(docs/failures/slicer-precharge-memory.md): the capacitor block was then folded next to the axis
and the latch redrawn over the input devices.

## The drawn slicer against its schematic

Design-time runs of `make slicer-compare` (benches/slicer_tb.sp and benches/model_slicer_timing.sp,
no mismatch, common mode 1.1 V, each corner's locked models), on build/extracted/slicer.spice
(extracted layout) and on spice/slicer.spice (schematic, no wiring at all):

| figure | typical | slow | fast |
|---|---|---|---|
| offset at code 000000, extracted / schematic | 0.75 / 0.03 mV | 1.28 / 0.00 mV | 0.75 / 0.03 mV |
| offset at code 100000, extracted / schematic | 0.69 / -0.03 mV | 1.22 / 0.00 mV | 0.72 / -0.03 mV |
| clk->q at +-10 mV, slower edge, extracted / schematic | 285 / 192 ps | 358 / 239 ps | 234 / 151 ps |
| sampling instant after the clk pin's 50 % crossing, extracted / schematic | 47.0 / 34.4 ps | 58.6 / 41.2 ps | 37.8 / 21.8 ps |
| first trim step, extracted / schematic | 1.94 / 2.84 mV | 1.69 / 2.56 mV | 2.13 / 3.25 mV |
| mean trim step (code 31 to 63 over 62), extracted / schematic | 1.69 / 2.36 mV | 1.47 / 2.07 mV | 1.87 / 2.73 mV |
| trim reach on the weaker side, extracted / schematic | 52.2 / 73.3 mV | 45.6 / 64.0 mV | 57.9 / 84.7 mV |
| hysteresis at code 0 (after a 0 minus after a 1), extracted / schematic | 0.81 / 1.00 mV | 2.38 / 0.44 mV | 1.19 / 2.00 mV |
| input capacitance, decided, extracted / schematic | 9.5 / 8.9 fF | 9.3 / 8.7 fF | 9.8 / 9.1 fF |
| clock pin, extracted / schematic | 26.4 / 21.1 fF | 26.2 / 20.9 fF | 26.6 / 21.4 fF |
| energy a decision, alternating data, extracted / schematic | 305 / 229 fJ | 283 / 216 fJ | 328 / 243 fJ |

The offset at codes 000000 and 100000 with no mismatch is the layout's systematic part; the
schematic's is zero by symmetry. The trim units are unchanged, but each x node carries 6.9 fF
more, so a unit moves the threshold by about 30 % less; the reach stays above the 30 mV that
the slicer bench's header takes as good (benches/slicer_tb.sp). The drawn slicer is 83 to
119 ps slower at 10 mV, most of it from the o nodes' wiring (a scratch deck of this work that
deleted each node's extracted capacitors in turn, not kept); at slow it keeps a memory of its
last decision of about 2.4 mV (hysteresis above), and near threshold its output stage resolves
late (the same kind of scratch deck on the first drawn version at slow, a +1.4 mV decision
after a 0: q crossed mid-supply 470 ps after the clock, 30 ps before clk falls). The model's trim deck (benches/model_slicer_trim.sp)
therefore lets q decide where it and the StrongARM's output difference disagree, and tests a code
that keeps failing 2 and 4 times wider, leaving a code at the StrongARM's estimate after six
tries (one code, 29, of the data table at slow); its header has the details.

## Not done

- The input pair is mirrored, not common-centroid; its random mismatch is what slicer_mm measures.
- Antennas are not checked (signoff does not run them); the block has no LEF (analog, not placed
  by a flow here).
- The o crossing's asymmetry (0.14 fF) and its 0.97 fF coupling between o_p and o_n are left as
  drawn.
