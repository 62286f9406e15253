# link model: a Gm-only code stopped the model

- Symptom: with the logic fault planted (the search picking one past the best run, cs wrapping to
  0), the logic bench's long and reset cases did not run: LinkModel raised "latency_bits = 21 is
  shorter than the 25 bits sent after a bit before it is sampled". A crash is no catch, and a
  real cs = 0 (a Gm-only driver) is a legal code the link must survive.
- Cause: each code set numbered its bits from its own pulse's main lobe; a Gm-only driver's pulse
  peaks many UIs late, so the bit a clock edge decides moved with the code, past the bench's
  pipeline latency.
- Fix: every code set of a LinkModel numbers its bits from one reference main lobe (the route's
  preset; gapcap.model.pulse_set's t_mid_ref_s), so the decided bit depends on the timing alone,
  as in silicon, and a weak code decides with the little it passes. The fault then ends in
  "errors in check" (failures = 3), and the model's tests were rerun.
