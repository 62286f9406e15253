# clock_phase_interpolator, attempt 1: sixteen resistor-weighted units, weights fitted at typical

- Target: the clock lane's transmit-side interpolator (clkpi) at every corner, typical, slow, fast
  and slow_cold: steps at most 0.04 UI (20 ps), each code's step within +-20 % over the corners,
  monotonic, a code change moving an edge in flight by at most one step, duty 50 +- 1 %, out/out_b
  skew under 5 ps, its own supply sensitivity at most 0.25 ps/mV and drift at most 15 ps (its part
  of the clock path's 0.5 ps/mV and 30 ps).
- Start: no interpolator; the phase was a receive-side CMOS delay line (clkdly).

## What was built

Each phase pin into an inverter and a phase driver (z<p>); per unit and phase a transmission gate
from z<p> to the unit's node; a poly resistor a unit (32 kOhm / f_j) into one mixing node with
20 fF; two inverters; a splitter (inverter and an always-on transmission gate) to out/out_b. The
code lines through two minimum inverters each. The unit weights f_j (0.78..1.34) were fitted at
typical so that its steps came out even. 433 devices.

## What it gave (benches/clkpi_tb.sp, benches/clkpi_step_tb.sp; design-time runs, schematic)

| | typical | slow | fast | slow_cold |
|---|---|---|---|---|
| i -> out at code 0 | 621.4 ps | 784.8 | 479.3 | 823.1 |
| steps out / out_b, max | 18.4 / 17.3 ps | 20.2 / 19.3 | 21.3 / 24.0 | 23.4 / 22.6 |
| duty | 49.1..50.9 % | 50.8..53.4 | 47.4..50.3 | 40.2..47.3 |
| skew | 3.9 ps | 4.9 | 4.2 | 6.0 |
| supply sensitivity, codes 0 / 21 / 42 | 0.50 / 0.43 / 0.45 ps/mV | 0.55 / 0.60 / 0.53 | 0.39 / 0.31 / 0.30 | 1.06 / 0.95 / 0.92 |
| walk: shortest phase / largest one-period change | 467.1 / 23.0 ps | 440.5 / 25.2 | 440.9 / 28.4 | 375.8 / 30.5 |

Met: monotonic, the mean step 15.625 ps at every corner, the walk's edges exact. Not met: the
steps at slow, fast and slow_cold; the spread (-39 % / +61 % at slow_cold), since the fitted
weights hold at typical only; the duty at slow_cold (the mixing node's swing against the first
inverter's threshold in the cold; failure note "clkpi: duty and step tilt at slow_cold"); the
sensitivity and drift (480..820 ps of CMOS in the path); the one-period change.

## Kept or not

Replaced by attempt 2 (the twin mixer), which keeps the units and the weights.
