# clock_skew, attempt 2: a third stage pair in clkrx, so its stage 2 drives a light load

- Target: as attempt 1.
- Start: as attempt 1 (the three-stage spine driver; 10.7 / 26.7 / 3.0 / 6.2 ps at the far end at
  typical / slow / fast / slow_cold). clkrx's own out/out_b skew under the spine driver's first
  stage (2/4.8 um) is 1.96..11.38 ps over the six points of benches/clkrx_temp_tb.sp and both
  swings, 11.26 ps at ss 105 C, 250 mV, with its out duty 48.86..50.09 % (`make clkrx-temp`,
  schematic, design-time run of this session), and 11.2 ps at slow under the real driver (a debug
  deck of benches/clkspine_tb.sp's circuit, each node's vdd/2 crossing read).

## What was changed

clkrx (a design-time copy; spice/clkrx.spice is unchanged): stage 2 (1.15/2.76 um low-Vt) now
drives only a third stage pair and 2 fF of wire; the third stage is a 2x scaled copy of stage 2
(nfet_01v8_lvt 2.3 um / 0.15, pfet_01v8_lvt 5.52 um / 0.35, Wp/Wn 2.40, so its trip point is stage
1's and stage 2's), crossed so that out still follows in_p (out is the third stage of the in_n
side), with clkrx's 10 fF output wire on out/out_b; no cross pair. The spine driver as at the
start.

## What it gave (design-time runs, schematic)

benches/clkspine_tb.sp with this clkrx:

| | typical | slow | fast | slow_cold |
|---|---|---|---|---|
| crossing skew at the far end | 15.13 ps | 16.49 | 12.32 | 24.82 |
| line to the far end | 343.3 ps | 452.2 | 255.5 | 417.0 |
| clkrx out to the far end | 168.1 ps | 211.5 | 129.1 | 203.8 |
| edge 20..80 %, far end | 66.1 ps | 77.2 | 56.1 | 85.0 |
| duty of out | 48.53 % | 48.69 | 48.78 | 47.75 |
| energy, clkspine | 3.173 pJ/ns | 2.889 | 3.457 | 2.814 |
| supply sensitivity, clkspine / with clkrx's | 0.100 / 0.237 ps/mV | 0.133 / 0.362 | 0.069 / 0.150 | 0.193 / 0.498 |

benches/clkrx_temp_tb.sp with this clkrx (its six points; the start's clkrx in brackets):

| point | skew 250 / 150 mV | duty of out 250 / 150 mV | d_rx 250 mV | idle current |
|---|---|---|---|---|
| tt -40 C | 15.1 / 17.6 ps [7.0 / 7.4] | 51.5 / 51.8 % [49.3 / 49.3] | 158.8 ps [119.2] | 618 uA [388] |
| tt 105 C | 21.3 / 18.5 [6.2 / 1.9] | 52.1 / 51.9 [49.4 / 49.8] | 192.7 [140.8] | 833 [483] |
| ss -40 C | 12.4 / 20.7 [4.7 / 9.9] | 51.2 / 52.1 [49.5 / 49.0] | 213.1 [165.2] | 216 [178] |
| ss 105 C | 30.2 / 33.7 [11.3 / 11.4] | 53.0 / 53.4 [48.9 / 48.9] | 240.6 [178.6] | 442 [291] |
| ff -40 C | 11.4 / 8.1 [5.4 / 2.0] | 51.1 / 50.8 [49.5 / 49.8] | 126.4 [92.9] | 1174 [682] |
| ff 105 C | 11.3 / 7.4 [2.0 / 1.0] | 51.1 / 50.7 [49.8 / 50.1] | 156.8 [112.8] | 1295 [731] |

The change of d_rx from -40 to 105 C: +34.0 / +36.5 ps at tt, +27.5 / +28.3 at ss, +30.4 / +33.4
at ff (250 / 150 mV; the start's +21.6 / +23.3, +13.4 / +13.4, +19.9 / +21.9).

Worse on every count: the far-end skew at typical, fast and slow_cold, 32 ps more delay at
typical, clkrx's own skew and duty, its drift over temperature, and 1.2..1.8x its idle current
(the third stage's input sits at its trip point with no clock, as stage 2's does).

## What is left, and why

A third inverter makes clkrx's own chain odd: out's rising edge then passes two pull-ups and one
pull-down, out_b's the reverse, and a stage's rising and falling delays are not equal, so the third
stage adds its own imbalance (clkrx's skew 30.2 against 11.3 ps at ss 105 C) where it was only to
take the load off stage 2. Under the old driver the far end would still carry the driver's own
imbalance, +15.3 ps at slow and -10.5 ps at slow_cold even with a perfect clkrx (failure note
"clkspine: out/out_b crossing skew from the driver's odd number of inversions"); a fourth stage in
clkrx to make it even again would cost two stages of delay. Attempt 3 takes the even count in the
spine driver instead.