# clock_skew, attempt 1: a stronger cross pair after the spine driver's first stage

- Target: ck/ck_b crossing skew under 5 ps at every corner (typical, slow, fast, slow_cold); here
  its part at the spine's far end (benches/clkspine_tb.sp's skew_far_ps), without more than about 15
  ps of delay at typical or 10 % of the spine's energy (the receive path's delay and the clock's
  energy are over their targets already).
- Start: the three-stage spine driver (2/4.8, 6.5/15, 18/42 um a phase, a 0.42/0.84 um cross pair
  on the second node n1/n1_b): 10.7 / 26.7 / 3.0 / 6.2 ps at typical / slow / fast / slow_cold,
  line to the far end 311.1 / 408.6 / 231.4 / 385.2 ps, 3.16 / 2.89 / 3.45 / 2.81 pJ/ns
  (benches/clkspine_tb.sp, design-time runs, schematic).

## What was changed

The cross pair on n1/n1_b, after the first stage, grown from 0.42/0.84 to 2/4.6 um (W n/p, L 0.15,
0.3 of the second stage it sits beside, 6.5/15 um), to pull the two phases' crossings together
harder; nothing else. Screened first at slow and slow_cold with a debug deck of the bench's circuit
(one transient, each node's vdd/2 crossing read; design-time runs), beside two other pairs:
0.6/1.4, 2/4.6 and 5.4/12.6 um on all three nodes (n0, n1, spc) gave 5.6 / 14.8 ps at slow /
slow_cold for 33 ps more delay at slow and 23 % more energy; a 5.4/12.6 um pair on spc with the
former weak one on n1 gave 14.8 / 14.7 ps. The n1 pair alone cost least, so it is the one
recorded.

## What it gave (benches/clkspine_tb.sp with this clkspine, design-time runs, schematic)

| | typical | slow | fast | slow_cold |
|---|---|---|---|---|
| crossing skew at the far end | 7.07 ps | 17.74 | 1.23 | 5.01 |
| line to the far end | 318.0 ps | 417.2 | 236.7 | 392.8 |
| clkrx out to the far end | 188.3 ps | 238.8 | 144.0 | 227.4 |
| edge 20..80 %, far end | 66.3 ps | 77.6 | 56.2 | 84.9 |
| duty of out | 50.73 % | 51.92 | 50.12 | 49.69 |
| energy, clkspine | 3.302 pJ/ns | 3.020 | 3.602 | 2.906 |
| supply sensitivity, clkspine / with clkrx's | 0.110 / 0.224 ps/mV | 0.143 / 0.341 | 0.078 / 0.142 | 0.213 / 0.490 |

Against the start: the skew is smaller at typical and slow (-3.6 / -9.0 ps), for 6.9 ps more delay
at typical and 4.3 % more energy; slow_cold and fast stay near 5 and 1 ps. Not met: 5 ps at
typical, slow and slow_cold.

## What is left, and why

A cross pair only pulls the two crossings towards each other in proportion to its strength
against the stage driving the node, and it is an inverter with a rise/fall imbalance of its own;
the skew it works on is mostly the driver's own rise/fall imbalance, which an odd number of
inversions leaves at the output and which changes sign between -40 and 105 C (failure note
"clkspine: out/out_b crossing skew from the driver's odd number of inversions"). To take 17.7 ps
to under 5 the pair would have to hold its node nearly as a latch, which the pairs on every node
show costs 33 ps of delay and does not hold at slow_cold (14.8 ps). Attempt 3 removes the
imbalance at its source instead.
