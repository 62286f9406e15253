# slicer: the drawn input pair's narrow fingers raised the raw offset by half

- Symptom: with the drawn slicer's first input pair (min_p and min_n as six 1-um fingers each, in
  one 1-um-high strip with the tail), the raw offset's sigma over slicer_mm's 30 mismatch samples
  at typical was 13.30 mV (`.ci/run` on a clean clone of 6ee0ea3, signoff/gapcap.toml and
  signoff/slicer.toml alike) against 8.65 mV for the schematic's single 6-um devices.
- Cause: the kit's mismatch for nfet_01v8 scales its threshold spread by small-geometry factors
  in 1/W and 1/(W L) besides 1/sqrt(W L): at L = 0.15 um they come to 2.36 for a 1-um finger
  against 1.51 for a 6-um device, so six 1-um fingers in parallel spread 2.36 / 1.51 = 1.56 times
  as much as one 6-um device (13.3 / 8.65 = 1.54).
- Fix: each input device drawn as 2 fingers of 3 um (factor 1.67, 1.10 times one 6-um device),
  in its own 3-um-high diffusion beside the tail's strip (layout/slicer.py PAIR_W): 9.16 mV at
  typical (`signoff sim signoff/slicer.toml slicer_mm --corner typical --samples 30`, extracted
  layout). The tail keeps its 1-um fingers: its mismatch is common to both sides.
