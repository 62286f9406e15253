# signoff: the lane, model and pad benches ran without clkdly in signoff's netlist

- Symptom: the clean-clone CI run of e3a994b failed every lane, model and pad row at every corner
  on "unknown subckt: xcdly ... clkdly" in the block benches' model_rx deck, and the model-row
  fault then could catch nothing; the same benches had run at all four corners at design time.
- Cause: signoff builds a command bench's netlist from that bench's `cell` list in
  signoff/gapcap.toml, and clkdly had been added to the library's cells but not to the lane, model
  and pad benches' lists; the design-time runs (gapcap.simenv) take every library cell.
- Fix: clkdly in the three lists, and a unit test (tests/test_simenv.py) that reads the cells the
  levels instantiate (continuation lines joined) and fails if one of those benches does not list one.
