# clkbuf delay bench: a vector element in `set` stopped the deck after its transient

- Symptom: the first run of benches/clkbuf_dly_tb.sp (the 21-code version) finished its
  transient at fast and slow, printed the code table, and then stopped with `Error:
  &codes[i]: no such variable`, so its supply-sensitivity figures were never printed and
  runbench reported the run as failed (design-time runs).
- Cause: `set cs = "$&codes[i]"` asks for a vector element inside a string substitution;
  ngspice's `$&` takes a plain vector name only.
- Fix: the element is copied to a vector first (`let cc = codes[i]`, then `set cs = "$&cc"`).
