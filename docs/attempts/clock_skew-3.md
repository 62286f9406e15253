# clock_skew, attempt 3: a four-stage spine driver, an even number of inversions

- Target: as attempt 1.
- Start: as attempt 1 (the three-stage spine driver; 10.7 / 26.7 / 3.0 / 6.2 ps at the far end at
  typical / slow / fast / slow_cold, 19.4 ps at tt 105 C, 12.5 ps at ff 105 C).

## What was found first

Read node by node at slow and slow_cold (a debug deck of benches/clkspine_tb.sp's circuit, one
transient, every node's vdd/2 crossing; design-time runs, schematic), the far-end skew is clkrx's
own out/out_b skew under the driver's load (11.2 ps at slow, 5.0 at slow_cold) plus the driver's
own rise/fall imbalance (+15.3 ps at slow, -10.5 ps at slow_cold). The driver's part is left over
because it has three inversions: one phase's edge passes two pull-ups and a pull-down, the other's
the reverse, and a stage's imbalance moves with temperature (failure note "clkspine: out/out_b
crossing skew from the driver's odd number of inversions"). Attempts 1 and 2 worked on the
symptom (a cross pair) or on clkrx's part alone.

## What was changed

spice/clkspine.spice: the driver is four inverters a phase, in -> n0 -> n1 -> n2 -> spc (spc still
follows in; ports unchanged), 2/4, 4/9.2, 8.5/20 and 15.6/42 um (W n/p, L 0.15), no cross pair;
2 fF of wire estimate on n2/n2_b; 16 transistors as before. The steps (the same debug deck, skew
signed as out_b's crossing minus out's, slow / slow_cold):

| driver | slow | slow_cold | line to far end, slow |
|---|---|---|---|
| three stages (the start) | +26.5 ps | -5.5 | 408.6 ps |
| four stages, equal ratios 2/4.8, 4/9.2, 8.5/20, 18/42 um | -24.5 | -18.9 | 423.7 |
| stage 0 2/4.0 | -12.2 | -6.9 | 423.4 |
| stage 0 2/4.0, stage 3 15/42 | -1.6 | +1.6 | 425.9 |
| stage 0 2/3.3 alone | +1.8 | +7.0 | 424.6 |
| stage 0 2/4.0, stage 3 15.6/42 (kept) | -4.0 | -0.3 | 425.2 |

With equal ratios the driver's own part is -13.3 / -14.1 ps at slow / slow_cold: 0.8 ps apart where
the three-stage driver's moved by 25.8 ps. The ratios of stages 0 and 3 then centre clkrx's part
(which the even driver takes with the opposite sign) and the driver's constant part. Stage 3's
nfet at 15.6 rather than 15 um puts ss and ff at 105 C at about the same 4.2..4.5 ps of opposite
sign (15 um: 2.35 / 1.79 / 0.35 / 2.17 ps at the four corners but 6.37 ps at ff 105 C).

## What it gave (benches/clkspine_tb.sp, design-time runs, schematic)

| | typical | slow | fast | slow_cold |
|---|---|---|---|---|
| crossing skew at the far end | 0.50 ps | 4.16 | 1.09 | 0.52 |
| the start | 10.67 ps | 26.70 | 3.0 | 6.2 |
| line to the far end | 324.6 ps | 425.2 | 241.4 | 403.4 |
| the start | 311.1 ps | 408.6 | 231.4 | 385.2 |
| clkrx out to the far end | 197.0 ps | 249.5 | 150.4 | 240.2 |
| edge 20..80 %, far end | 65.0 ps | 75.4 | 55.5 | 83.9 |
| duty of out | 50.08 % | 49.80 | 49.90 | 50.18 |
| energy, clkspine | 3.384 pJ/ns | 3.089 | 3.680 | 3.003 |
| the start | 3.165 pJ/ns | 2.888 | 3.45 | 2.81 |
| supply sensitivity, clkspine / with clkrx's | 0.128 / 0.236 ps/mV | 0.171 / 0.356 | 0.088 / 0.151 | 0.234 / 0.511 |
| the start | 0.105 / 0.222 ps/mV | 0.140 / 0.337 | 0.074 / 0.142 | 0.197 / 0.485 |

At the design-time points (--temp): 0.29 / 2.07 ps at tt -40 / 105 C, 4.52 ps at ff 105 C (the
start 1.8 / 19.4 / 12.5 ps).

At ck, through clkbuf at code 0 with the drawn slicer's extraction on ck and ck_b
(benches/clkpath_tb.sp, design-time runs; the start is the same bench with the three-stage driver,
run beside it):

| | typical | slow | fast | slow_cold |
|---|---|---|---|---|
| ck/ck_b skew, 250 / 150 / 350 mV | 2.24 / 0.73 / 1.34 ps | 4.71 / 4.25 / 3.17 | 4.35 / 2.11 / 4.03 | 7.84 / 9.49 / 5.93 |
| the start | 0.34 / 0.81 / 0.60 ps | 5.29 / 5.37 / 3.84 | 3.64 / 5.51 / 3.97 | 10.83 / 8.95 / 12.65 |
| duty of ck, 250 mV | 49.78 % | 49.56 | 49.57 | 49.25 |
| the start | 50.03 % | 50.56 | 49.64 | 48.95 |
| line to ck (D_rx), 250 mV | 548.8 ps | 715.1 | 412.8 | 686.3 |
| the start | 534.2 ps | 697.2 | 402.1 | 666.6 |
| clkspine's delay (clkrx out to the far end) | 193.8 ps | 247.0 | 148.8 | 239.0 |
| the start | 172.4 ps | 211.3 | 134.6 | 220.1 |

clkbuf passes only part of the spine's skew to ck (about a quarter, an estimate from the typical and
slow runs that takes ck's skew as clkbuf's own plus a share of the spine's) and adds its own: at
typical the former spine's +10.7 ps happened to cancel clkbuf's own (0.34 ps at ck), and the clean
spine leaves clkbuf's 2.24 ps; at slow_cold the ck skew is 7.84 ps with 0.5 ps at the spine's far
end, so it is clkbuf's (its ck duty 49.25 %: about 10 ps of skew per % of duty error).

Met: under 5 ps at the far end at all four corners and the three design-time points; at ck, over the
three swings, at most 2.24 / 4.71 / 4.35 ps at typical / slow / fast (0.81 / 5.37 / 5.51 ps before),
but 9.49 ps at slow_cold (12.65 before). The cost: 14 ps more from the line at typical (10..19 ps
over the corners), 6.4..6.6 % more spine energy, 0.02..0.04 ps/mV more supply sensitivity (spine
alone) and 0.01..0.03 with clkrx's; inside the 15 ps and 10 % asked, so spice/clkspine.spice takes
it (its header has the sizing and the table).

div4 on the new spine (benches/div4_tb.sp, design-time runs at slow and fast): release_bad 0 of 40
and bisect_bad 0 of 14 at both, tdiv 600.9 / 380.8 ps (596.2 / 377.6 in its header's last runs),
ck250 pair skew 17.9 / 35.4 ps (18.0 / 35.4).

## What is left, and why

The margin at the hot points is under 1 ps (4.2 ps at ss 105 C, 4.5 ps at ff 105 C, of opposite
sign): what is left after the pairing is a process term (ss against ff at the same temperature),
which the ratios can only split between the two. At ck the skew is now clkbuf's own: 7.84 / 9.49 /
5.93 ps at slow_cold (250 / 150 / 350 mV) behind a spine with 0.5 ps, against 3.33..4.50 ps on
clkbuf's own bench (benches/clkbuf_dly_tb.sp, whose input is a stand-in for the spine's far end), so
clkbuf's chain under the real spine's edge needs the same look (its number of inversions and their
ratios); clkbuf is outside this attempt. The receive path's delay (clock_insertion_delay) grows by
14 ps at typical. Mismatch between the two phases' devices is not in these runs.
