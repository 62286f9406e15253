# slicer_mm: the reference lines in the deck made each run five times as slow

Symptom: the first version of benches/slicer_mm.sp made its two input common modes from the
blocks in the deck: an rxterm on the long route's code (rl = 4) for the idle line, and a second
rxterm with a capdrv on the long route's preset (cs 12, gm 6, static data) for the line with the
data running, both read by the input sources. The same 20 decisions took 18.7 CPU s with them and
3.6 CPU s without them (design-time deck, typical, ngspice in signoff's hsa mode; the same 4937
Newton iterations; transient load time 11.7 s against 1.9 s). The whole search of 138 decisions
would have taken about 90 s a run, 30 samples at three corners in CI.

Cause: the kit's poly resistor (sky130_fd_pr__res_xhigh_po) is a behavioural card, its body
resistance an expression of its own voltages, which ngspice evaluates at every iteration and
never bypasses; the three reference blocks hold 70 of them (28 in each rxterm, 14 in capdrv's
Gm), against none in the slicer. Leaving them out of the transient after an operating point was
tried with ngspice's `.if` on a parameter (`alterparam`, `reset`): any `.if` in a deck makes
ngspice evaluate every model card, and the kit's files hold unused cards whose parameters it
never defines (cp1f, crdlm1 ... 45 names, then more behind them), so the deck stops with
"Undefined parameter". An instance multiplier of 0 does not take a subcircuit out either.

Fix: the deck states the two levels: idle = 0.622 vdd (rxterm's resistor ratio) and data =
(idle + g vdd/2) / (1 + g) with g = 0.092, both checked against the operating point of those
blocks at typical, slow and fast (the header has the figures: idle within 0.5 mV, data within
1.4 / 3.5 mV at slow / fast). One run's deck now takes 9.0 CPU s (typical, 138 decisions).
