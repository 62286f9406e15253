# faults: a slip in the slicer's schematic alone crashed the model bench once the slicer was drawn

- Symptom: `.ci/run` on a clean clone of 6ee0ea3 failed (rc 2): the circuit fault
  slicer_trim_pins_swapped (the trim DAC instantiated with x_p and x_n swapped in
  spice/slicer.spice) turned no item of spec:training_long from pass to fail; the model bench
  exited with "the slicer ... has no net o_p, o_n, x_p, x_n".
- Cause: every bench now simulates the drawn slicer's extraction, which takes its net names from
  the LVS match against the schematic; a patched schematic no longer matches the unchanged
  layout, so the extraction has no names, and a crash is no catch.
- Fix: a circuit fault on the drawn cell must be made in the schematic and the layout alike:
  tests/faults/trimdac_bit4_follows_bit3.patch (bit 4's select wired to trim3_b in both), caught
  by offset_trimmed in signoff/gapcap.toml. The schematic-only swap stands in signoff/slicer.toml,
  where LVS catches it.
