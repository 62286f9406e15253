# clock_phase_interpolator, attempt 2: a twin mixer on the complementary phases

- Target: as attempt 1.
- Start: attempt 1 (duty 40..47 % at slow_cold, steps to 24 ps, 0.23..1.06 ps/mV).

## What was changed

A second mixer takes each unit's complementary phase (p_j + 2) through its own chain to out_b,
with cross-coupled pairs between the two chains, so that out_b's edges are out's half a period on
by construction and the duty and skew come from symmetry; the code lines arrive at clkpi's own
levels (the transmit die's code register runs on the clock lane's supply), one inverter a line;
wire estimates on z<p>, m<j>, mb<j>. 424 transistors (458 devices with the resistors and capacitors).
Tried and dropped on the way, each with a failure note: a slow-RC twin with nfet-only switches (its
switches passed too low a high level in the cold, and out stopped), and an AC-coupled first stage
on the single mixer (slow_cold duty 39.9..45.2 %).

## What it gave (the same benches, design-time runs, schematic)

| | typical | slow | fast | slow_cold |
|---|---|---|---|---|
| i -> out at code 0 | 626.4 ps | 794.7 | 483.2 | 793.2 |
| steps out / out_b, max | 17.4 / 17.4 ps | 17.4 / 16.6 | 20.7 / 20.7 | 20.6 / 20.2 |
| duty | 50.01..50.15 % | 50.17..50.55 | 50.05..50.19 | 49.05..49.53 |
| skew | 1.4 ps | 3.5 | 1.9 | 9.3 |
| supply sensitivity, codes 0 / 21 / 42 | 0.40 / 0.40 / 0.37 ps/mV | 0.51 / 0.63 / 0.51 | 0.28 / 0.29 / 0.24 | 0.87 / 0.88 / 0.84 |
| energy | 3.28 pJ/ns | 2.74 | 3.68 | 2.70 |
| walk: shortest phase / largest one-period change (out / out_b) | 477.6 / 22.6, 25.4 ps | 470.8 / 25.2, 24.8 | 470.3 / 30.6, 28.5 | 461.6 / 24.7, 26.0 |

The drift at code 0 between -40 and 105 C, out / out_b: tt -39.4 / -26.2 ps, ss -1.5 / +18.8 ps,
ff -59.1 / -50.1 ps. The per-code step spread over the corners: -21.2 % / +28.0 %. Met now: the
duty at every corner, the skew at typical, slow and fast, monotonic, the walk's edges. Not met:
the steps at fast and slow_cold (20.7 / 20.6 ps against 20), the spread, the skew at slow_cold, the
one-period change (about 1.3 to 1.5 largest steps), the walk's shortest phase at slow_cold
(461.6 ps) against the glitch rule, the sensitivity and the drift, the device count.

## What is left, and why

The path from the pins to out is still 480..800 ps of CMOS: its delay, not the mixing, sets the
sensitivity (about 0.8 ps/mV per ns here) and the drift; and the 70 ps mixing node is fast against
the 250 ps phase spacing, so the mixing is not linear without the fitted weights, which hold at one
corner. A third attempt would slow the mixing inputs to ramps near 250 ps (linear mixing, no fit),
shorten the chain to out, and join out and out_b with a cross pair at the outputs.
