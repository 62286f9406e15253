# lane: the forwarded clock ran on the data bit's trained codes

- Symptom: the lane bench at slow (schematic, `python -m gapcap.bench lane --corner slow`) ran the
  codes that the logic trained on the model (cs 9, gm 4, rl 4) and made 12 bit errors of 263,
  with an open slicer-input eye (246 mV, 0.988 UI); the model had trained those codes error-free,
  and at the route presets (cs 12, gm 6) the same lane was error-free.
- Cause: spice/lane.spice drove the clock lane's driver and its receiver load from the data bit's
  code nets. A lower trained cs shrank the forwarded clock's swing too, the clock receiver's delay
  grew, and the slicers' sampling instant, already late at slow (about 0.9 UI after the data
  crossing), moved onto the next transition. The model measures the clock path at the presets
  and kept it fixed, so it could not see this.
- Fix: the clock lane has its own codes (ports ccs, cgm, cidle, crl of spice/lane.spice), held at
  the route's preset by the bench, as a clock lane that serves 16 bits would be: each bit trains
  its own codes and none of them moves the shared clock. The model computes the clock line at
  the same preset codes.
