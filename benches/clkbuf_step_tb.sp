clkbuf step bench: every single step of the thermometer code 0 -> 20 -> 0, each landing at ten clock phases, then the whole code 0 -> 20 and 20 -> 0 with the lines arriving spread over 8 ns: shortest high and low phases, largest period change, edges counted. Run: python -m gapcap.runbench benches/clkbuf_step_tb.sp --corner typical
* What is measured
*   The spine's far end, the code lines and the loads of benches/clkbuf_dly_tb.sp (the
*   stand-in for the spine with the other 15 inputs, each line from an inverter on the logic's
*   supply, the drawn slicer's extraction and a deser1to4 pin on ck and on ck_b).
*   Single steps (4 ns to 488 ns): the code lines toggle one at a time, 1.1 ns apart, so that
*   consecutive changes land 0.1 ns later in the 1 ns clock period (ten phases). Walk up: for
*   k = 1..20, line k toggles 11 times (up, down, ..., up: the steps k-1 -> k and k -> k-1),
*   then one idle slot of 1.1 ns; walk down: for k = 20..1, line k toggles 11 times (down, up,
*   ..., down). Over the two walks every step k-1 -> k and every step k -> k-1 (k = 1..20)
*   lands at each of the ten phases (440 changes; the schedule's phases were checked when it
*   was written). The design rule is one step at least 32 ns apart; 1.1 ns is more than one
*   clock period, so each period holds at most one change.
*   Spread changes (488 ns to 516 ns): from code 0, all 20 lines rise at 492 ns + 0.4 ns x n
*   (n = 0..19, spread over one clk125 period, 8 ns) in the order 8 20 10 6 12 3 18 5 14 11 1 2
*   15 4 13 7 16 9 19 17, then fall from 504 ns in the order 16 6 20 5 2 17 12 10 11 9 7 1 3 13
*   18 14 15 19 4 8. The two orders are Python's random.Random(125).sample(range(1, 21), 20),
*   drawn twice in that order, and written here as drawn.
*   For ck and for ck_b at vdd/2, over the single steps (_walk) and over the spread changes
*   (_spread):
*     min_high_ps_ck_X, min_low_ps_ck_X (and _ckb_X)   the shortest high and low phase
*     max_period_change_ps_ck_X (and _ckb_X)           the largest |period - 1 ns|, rising to rising
*   Over the whole run (3 ns to 515 ns):
*     edges_in, edges_inb     rising edges of in (in_b) from the first after 3 ns to the last before 515 ns
*     edges_ck, edges_ckb     rising edges of ck (ck_b) from the one after in's (in_b's) first counted
*                             edge to the one after its last counted edge
*     edge_error              |edges_ck - edges_in| + |edges_ckb - edges_inb|
*     min_phase_ps            the shortest of all the high and low phases above
* Good: edge_error = 0; every phase at least the drawn slicer's slowest clk->q at the clock's
*   real edge plus 100 ps; max_period_change at most one largest step (edge_step_max_ps of
*   benches/clkbuf_dly_tb.sp at the same corner).

.include spice/clkbuf.spice
.include spice/slicer.spice

vref vref 0 {vdd}
vdd_sp vdd_sp 0 {vdd}
vdd_buf vdd_buf 0 {vdd}
vdd_lg vdd_lg 0 {vdd}

* the spine's far end (stand-in): complementary ramps behind 200 ohm, a four-section wire ladder,
* the other 15 bits' clkbuf input inverters (0.6 / 1.5 um) on it
vsrc src 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
vsrcb srcb 0 pulse({vdd} 0 0.5n 50p 50p 450p 1n)
r0 src sp0 200
r1 sp0 sp1 40
c1 sp1 0 30f
r2 sp1 sp2 40
c2 sp2 0 30f
r3 sp2 sp3 40
c3 sp3 0 30f
r4 sp3 in 40
c4 in 0 30f
r0b srcb sp0b 200
r1b sp0b sp1b 40
c1b sp1b 0 30f
r2b sp1b sp2b 40
c2b sp2b 0 30f
r3b sp2b sp3b 40
c3b sp3b 0 30f
r4b sp3b in_b 40
c4b in_b 0 30f
xo1n on1 sp2 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=8
xo1p on1 sp2 vdd_sp vdd_sp sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8
con1 on1 0 8f
xo2n on2 in 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=7
xo2p on2 in vdd_sp vdd_sp sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=7
con2 on2 0 7f
xo1nb on1b sp2b 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=8
xo1pb on1b sp2b vdd_sp vdd_sp sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8
con1b on1b 0 8f
xo2nb on2b in_b 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=7
xo2pb on2b in_b vdd_sp vdd_sp sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=7
con2b on2b 0 7f

* the code lines: the logic's output inverters on vdd_lg (ctl low = line high)
vctl1 ctl1 0 pwl(0 {vdd} 4.00n {vdd} 4.05n 0 5.10n 0 5.15n {vdd} 6.20n {vdd} 6.25n 0 
+ 7.30n 0 7.35n {vdd} 8.40n {vdd} 8.45n 0 9.50n 0 9.55n {vdd} 10.60n {vdd} 10.65n 0 
+ 11.70n 0 11.75n {vdd} 12.80n {vdd} 12.85n 0 13.90n 0 13.95n {vdd} 15.00n {vdd} 15.05n 0 
+ 477.00n 0 477.05n {vdd} 478.10n {vdd} 478.15n 0 479.20n 0 479.25n {vdd} 
+ 480.30n {vdd} 480.35n 0 481.40n 0 481.45n {vdd} 482.50n {vdd} 482.55n 0 
+ 483.60n 0 483.65n {vdd} 484.70n {vdd} 484.75n 0 485.80n 0 485.85n {vdd} 
+ 486.90n {vdd} 486.95n 0 488.00n 0 488.05n {vdd} 496.00n {vdd} 496.05n 0 
+ 508.40n 0 508.45n {vdd})
vctl2 ctl2 0 pwl(0 {vdd} 16.10n {vdd} 16.15n 0 17.20n 0 17.25n {vdd} 18.30n {vdd} 18.35n 0 
+ 19.40n 0 19.45n {vdd} 20.50n {vdd} 20.55n 0 21.60n 0 21.65n {vdd} 22.70n {vdd} 22.75n 0 
+ 23.80n 0 23.85n {vdd} 24.90n {vdd} 24.95n 0 26.00n 0 26.05n {vdd} 27.10n {vdd} 27.15n 0 
+ 464.90n 0 464.95n {vdd} 466.00n {vdd} 466.05n 0 467.10n 0 467.15n {vdd} 
+ 468.20n {vdd} 468.25n 0 469.30n 0 469.35n {vdd} 470.40n {vdd} 470.45n 0 
+ 471.50n 0 471.55n {vdd} 472.60n {vdd} 472.65n 0 473.70n 0 473.75n {vdd} 
+ 474.80n {vdd} 474.85n 0 475.90n 0 475.95n {vdd} 496.40n {vdd} 496.45n 0 
+ 505.60n 0 505.65n {vdd})
vctl3 ctl3 0 pwl(0 {vdd} 28.20n {vdd} 28.25n 0 29.30n 0 29.35n {vdd} 30.40n {vdd} 30.45n 0 
+ 31.50n 0 31.55n {vdd} 32.60n {vdd} 32.65n 0 33.70n 0 33.75n {vdd} 34.80n {vdd} 34.85n 0 
+ 35.90n 0 35.95n {vdd} 37.00n {vdd} 37.05n 0 38.10n 0 38.15n {vdd} 39.20n {vdd} 39.25n 0 
+ 452.80n 0 452.85n {vdd} 453.90n {vdd} 453.95n 0 455.00n 0 455.05n {vdd} 
+ 456.10n {vdd} 456.15n 0 457.20n 0 457.25n {vdd} 458.30n {vdd} 458.35n 0 
+ 459.40n 0 459.45n {vdd} 460.50n {vdd} 460.55n 0 461.60n 0 461.65n {vdd} 
+ 462.70n {vdd} 462.75n 0 463.80n 0 463.85n {vdd} 494.00n {vdd} 494.05n 0 
+ 508.80n 0 508.85n {vdd})
vctl4 ctl4 0 pwl(0 {vdd} 40.30n {vdd} 40.35n 0 41.40n 0 41.45n {vdd} 42.50n {vdd} 42.55n 0 
+ 43.60n 0 43.65n {vdd} 44.70n {vdd} 44.75n 0 45.80n 0 45.85n {vdd} 46.90n {vdd} 46.95n 0 
+ 48.00n 0 48.05n {vdd} 49.10n {vdd} 49.15n 0 50.20n 0 50.25n {vdd} 51.30n {vdd} 51.35n 0 
+ 440.70n 0 440.75n {vdd} 441.80n {vdd} 441.85n 0 442.90n 0 442.95n {vdd} 
+ 444.00n {vdd} 444.05n 0 445.10n 0 445.15n {vdd} 446.20n {vdd} 446.25n 0 
+ 447.30n 0 447.35n {vdd} 448.40n {vdd} 448.45n 0 449.50n 0 449.55n {vdd} 
+ 450.60n {vdd} 450.65n 0 451.70n 0 451.75n {vdd} 497.20n {vdd} 497.25n 0 
+ 511.20n 0 511.25n {vdd})
vctl5 ctl5 0 pwl(0 {vdd} 52.40n {vdd} 52.45n 0 53.50n 0 53.55n {vdd} 54.60n {vdd} 54.65n 0 
+ 55.70n 0 55.75n {vdd} 56.80n {vdd} 56.85n 0 57.90n 0 57.95n {vdd} 59.00n {vdd} 59.05n 0 
+ 60.10n 0 60.15n {vdd} 61.20n {vdd} 61.25n 0 62.30n 0 62.35n {vdd} 63.40n {vdd} 63.45n 0 
+ 428.60n 0 428.65n {vdd} 429.70n {vdd} 429.75n 0 430.80n 0 430.85n {vdd} 
+ 431.90n {vdd} 431.95n 0 433.00n 0 433.05n {vdd} 434.10n {vdd} 434.15n 0 
+ 435.20n 0 435.25n {vdd} 436.30n {vdd} 436.35n 0 437.40n 0 437.45n {vdd} 
+ 438.50n {vdd} 438.55n 0 439.60n 0 439.65n {vdd} 494.80n {vdd} 494.85n 0 
+ 505.20n 0 505.25n {vdd})
vctl6 ctl6 0 pwl(0 {vdd} 64.50n {vdd} 64.55n 0 65.60n 0 65.65n {vdd} 66.70n {vdd} 66.75n 0 
+ 67.80n 0 67.85n {vdd} 68.90n {vdd} 68.95n 0 70.00n 0 70.05n {vdd} 71.10n {vdd} 71.15n 0 
+ 72.20n 0 72.25n {vdd} 73.30n {vdd} 73.35n 0 74.40n 0 74.45n {vdd} 75.50n {vdd} 75.55n 0 
+ 416.50n 0 416.55n {vdd} 417.60n {vdd} 417.65n 0 418.70n 0 418.75n {vdd} 
+ 419.80n {vdd} 419.85n 0 420.90n 0 420.95n {vdd} 422.00n {vdd} 422.05n 0 
+ 423.10n 0 423.15n {vdd} 424.20n {vdd} 424.25n 0 425.30n 0 425.35n {vdd} 
+ 426.40n {vdd} 426.45n 0 427.50n 0 427.55n {vdd} 493.20n {vdd} 493.25n 0 
+ 504.40n 0 504.45n {vdd})
vctl7 ctl7 0 pwl(0 {vdd} 76.60n {vdd} 76.65n 0 77.70n 0 77.75n {vdd} 78.80n {vdd} 78.85n 0 
+ 79.90n 0 79.95n {vdd} 81.00n {vdd} 81.05n 0 82.10n 0 82.15n {vdd} 83.20n {vdd} 83.25n 0 
+ 84.30n 0 84.35n {vdd} 85.40n {vdd} 85.45n 0 86.50n 0 86.55n {vdd} 87.60n {vdd} 87.65n 0 
+ 404.40n 0 404.45n {vdd} 405.50n {vdd} 405.55n 0 406.60n 0 406.65n {vdd} 
+ 407.70n {vdd} 407.75n 0 408.80n 0 408.85n {vdd} 409.90n {vdd} 409.95n 0 
+ 411.00n 0 411.05n {vdd} 412.10n {vdd} 412.15n 0 413.20n 0 413.25n {vdd} 
+ 414.30n {vdd} 414.35n 0 415.40n 0 415.45n {vdd} 498.00n {vdd} 498.05n 0 
+ 508.00n 0 508.05n {vdd})
vctl8 ctl8 0 pwl(0 {vdd} 88.70n {vdd} 88.75n 0 89.80n 0 89.85n {vdd} 90.90n {vdd} 90.95n 0 
+ 92.00n 0 92.05n {vdd} 93.10n {vdd} 93.15n 0 94.20n 0 94.25n {vdd} 95.30n {vdd} 95.35n 0 
+ 96.40n 0 96.45n {vdd} 97.50n {vdd} 97.55n 0 98.60n 0 98.65n {vdd} 99.70n {vdd} 99.75n 0 
+ 392.30n 0 392.35n {vdd} 393.40n {vdd} 393.45n 0 394.50n 0 394.55n {vdd} 
+ 395.60n {vdd} 395.65n 0 396.70n 0 396.75n {vdd} 397.80n {vdd} 397.85n 0 
+ 398.90n 0 398.95n {vdd} 400.00n {vdd} 400.05n 0 401.10n 0 401.15n {vdd} 
+ 402.20n {vdd} 402.25n 0 403.30n 0 403.35n {vdd} 492.00n {vdd} 492.05n 0 
+ 511.60n 0 511.65n {vdd})
vctl9 ctl9 0 pwl(0 {vdd} 100.80n {vdd} 100.85n 0 101.90n 0 101.95n {vdd} 
+ 103.00n {vdd} 103.05n 0 104.10n 0 104.15n {vdd} 105.20n {vdd} 105.25n 0 
+ 106.30n 0 106.35n {vdd} 107.40n {vdd} 107.45n 0 108.50n 0 108.55n {vdd} 
+ 109.60n {vdd} 109.65n 0 110.70n 0 110.75n {vdd} 111.80n {vdd} 111.85n 0 
+ 380.20n 0 380.25n {vdd} 381.30n {vdd} 381.35n 0 382.40n 0 382.45n {vdd} 
+ 383.50n {vdd} 383.55n 0 384.60n 0 384.65n {vdd} 385.70n {vdd} 385.75n 0 
+ 386.80n 0 386.85n {vdd} 387.90n {vdd} 387.95n 0 389.00n 0 389.05n {vdd} 
+ 390.10n {vdd} 390.15n 0 391.20n 0 391.25n {vdd} 498.80n {vdd} 498.85n 0 
+ 507.60n 0 507.65n {vdd})
vctl10 ctl10 0 pwl(0 {vdd} 112.90n {vdd} 112.95n 0 114.00n 0 114.05n {vdd} 
+ 115.10n {vdd} 115.15n 0 116.20n 0 116.25n {vdd} 117.30n {vdd} 117.35n 0 
+ 118.40n 0 118.45n {vdd} 119.50n {vdd} 119.55n 0 120.60n 0 120.65n {vdd} 
+ 121.70n {vdd} 121.75n 0 122.80n 0 122.85n {vdd} 123.90n {vdd} 123.95n 0 
+ 368.10n 0 368.15n {vdd} 369.20n {vdd} 369.25n 0 370.30n 0 370.35n {vdd} 
+ 371.40n {vdd} 371.45n 0 372.50n 0 372.55n {vdd} 373.60n {vdd} 373.65n 0 
+ 374.70n 0 374.75n {vdd} 375.80n {vdd} 375.85n 0 376.90n 0 376.95n {vdd} 
+ 378.00n {vdd} 378.05n 0 379.10n 0 379.15n {vdd} 492.80n {vdd} 492.85n 0 
+ 506.80n 0 506.85n {vdd})
vctl11 ctl11 0 pwl(0 {vdd} 125.00n {vdd} 125.05n 0 126.10n 0 126.15n {vdd} 
+ 127.20n {vdd} 127.25n 0 128.30n 0 128.35n {vdd} 129.40n {vdd} 129.45n 0 
+ 130.50n 0 130.55n {vdd} 131.60n {vdd} 131.65n 0 132.70n 0 132.75n {vdd} 
+ 133.80n {vdd} 133.85n 0 134.90n 0 134.95n {vdd} 136.00n {vdd} 136.05n 0 
+ 356.00n 0 356.05n {vdd} 357.10n {vdd} 357.15n 0 358.20n 0 358.25n {vdd} 
+ 359.30n {vdd} 359.35n 0 360.40n 0 360.45n {vdd} 361.50n {vdd} 361.55n 0 
+ 362.60n 0 362.65n {vdd} 363.70n {vdd} 363.75n 0 364.80n 0 364.85n {vdd} 
+ 365.90n {vdd} 365.95n 0 367.00n 0 367.05n {vdd} 495.60n {vdd} 495.65n 0 
+ 507.20n 0 507.25n {vdd})
vctl12 ctl12 0 pwl(0 {vdd} 137.10n {vdd} 137.15n 0 138.20n 0 138.25n {vdd} 
+ 139.30n {vdd} 139.35n 0 140.40n 0 140.45n {vdd} 141.50n {vdd} 141.55n 0 
+ 142.60n 0 142.65n {vdd} 143.70n {vdd} 143.75n 0 144.80n 0 144.85n {vdd} 
+ 145.90n {vdd} 145.95n 0 147.00n 0 147.05n {vdd} 148.10n {vdd} 148.15n 0 
+ 343.90n 0 343.95n {vdd} 345.00n {vdd} 345.05n 0 346.10n 0 346.15n {vdd} 
+ 347.20n {vdd} 347.25n 0 348.30n 0 348.35n {vdd} 349.40n {vdd} 349.45n 0 
+ 350.50n 0 350.55n {vdd} 351.60n {vdd} 351.65n 0 352.70n 0 352.75n {vdd} 
+ 353.80n {vdd} 353.85n 0 354.90n 0 354.95n {vdd} 493.60n {vdd} 493.65n 0 
+ 506.40n 0 506.45n {vdd})
vctl13 ctl13 0 pwl(0 {vdd} 149.20n {vdd} 149.25n 0 150.30n 0 150.35n {vdd} 
+ 151.40n {vdd} 151.45n 0 152.50n 0 152.55n {vdd} 153.60n {vdd} 153.65n 0 
+ 154.70n 0 154.75n {vdd} 155.80n {vdd} 155.85n 0 156.90n 0 156.95n {vdd} 
+ 158.00n {vdd} 158.05n 0 159.10n 0 159.15n {vdd} 160.20n {vdd} 160.25n 0 
+ 331.80n 0 331.85n {vdd} 332.90n {vdd} 332.95n 0 334.00n 0 334.05n {vdd} 
+ 335.10n {vdd} 335.15n 0 336.20n 0 336.25n {vdd} 337.30n {vdd} 337.35n 0 
+ 338.40n 0 338.45n {vdd} 339.50n {vdd} 339.55n 0 340.60n 0 340.65n {vdd} 
+ 341.70n {vdd} 341.75n 0 342.80n 0 342.85n {vdd} 497.60n {vdd} 497.65n 0 
+ 509.20n 0 509.25n {vdd})
vctl14 ctl14 0 pwl(0 {vdd} 161.30n {vdd} 161.35n 0 162.40n 0 162.45n {vdd} 
+ 163.50n {vdd} 163.55n 0 164.60n 0 164.65n {vdd} 165.70n {vdd} 165.75n 0 
+ 166.80n 0 166.85n {vdd} 167.90n {vdd} 167.95n 0 169.00n 0 169.05n {vdd} 
+ 170.10n {vdd} 170.15n 0 171.20n 0 171.25n {vdd} 172.30n {vdd} 172.35n 0 
+ 319.70n 0 319.75n {vdd} 320.80n {vdd} 320.85n 0 321.90n 0 321.95n {vdd} 
+ 323.00n {vdd} 323.05n 0 324.10n 0 324.15n {vdd} 325.20n {vdd} 325.25n 0 
+ 326.30n 0 326.35n {vdd} 327.40n {vdd} 327.45n 0 328.50n 0 328.55n {vdd} 
+ 329.60n {vdd} 329.65n 0 330.70n 0 330.75n {vdd} 495.20n {vdd} 495.25n 0 
+ 510.00n 0 510.05n {vdd})
vctl15 ctl15 0 pwl(0 {vdd} 173.40n {vdd} 173.45n 0 174.50n 0 174.55n {vdd} 
+ 175.60n {vdd} 175.65n 0 176.70n 0 176.75n {vdd} 177.80n {vdd} 177.85n 0 
+ 178.90n 0 178.95n {vdd} 180.00n {vdd} 180.05n 0 181.10n 0 181.15n {vdd} 
+ 182.20n {vdd} 182.25n 0 183.30n 0 183.35n {vdd} 184.40n {vdd} 184.45n 0 
+ 307.60n 0 307.65n {vdd} 308.70n {vdd} 308.75n 0 309.80n 0 309.85n {vdd} 
+ 310.90n {vdd} 310.95n 0 312.00n 0 312.05n {vdd} 313.10n {vdd} 313.15n 0 
+ 314.20n 0 314.25n {vdd} 315.30n {vdd} 315.35n 0 316.40n 0 316.45n {vdd} 
+ 317.50n {vdd} 317.55n 0 318.60n 0 318.65n {vdd} 496.80n {vdd} 496.85n 0 
+ 510.40n 0 510.45n {vdd})
vctl16 ctl16 0 pwl(0 {vdd} 185.50n {vdd} 185.55n 0 186.60n 0 186.65n {vdd} 
+ 187.70n {vdd} 187.75n 0 188.80n 0 188.85n {vdd} 189.90n {vdd} 189.95n 0 
+ 191.00n 0 191.05n {vdd} 192.10n {vdd} 192.15n 0 193.20n 0 193.25n {vdd} 
+ 194.30n {vdd} 194.35n 0 195.40n 0 195.45n {vdd} 196.50n {vdd} 196.55n 0 
+ 295.50n 0 295.55n {vdd} 296.60n {vdd} 296.65n 0 297.70n 0 297.75n {vdd} 
+ 298.80n {vdd} 298.85n 0 299.90n 0 299.95n {vdd} 301.00n {vdd} 301.05n 0 
+ 302.10n 0 302.15n {vdd} 303.20n {vdd} 303.25n 0 304.30n 0 304.35n {vdd} 
+ 305.40n {vdd} 305.45n 0 306.50n 0 306.55n {vdd} 498.40n {vdd} 498.45n 0 
+ 504.00n 0 504.05n {vdd})
vctl17 ctl17 0 pwl(0 {vdd} 197.60n {vdd} 197.65n 0 198.70n 0 198.75n {vdd} 
+ 199.80n {vdd} 199.85n 0 200.90n 0 200.95n {vdd} 202.00n {vdd} 202.05n 0 
+ 203.10n 0 203.15n {vdd} 204.20n {vdd} 204.25n 0 205.30n 0 205.35n {vdd} 
+ 206.40n {vdd} 206.45n 0 207.50n 0 207.55n {vdd} 208.60n {vdd} 208.65n 0 
+ 283.40n 0 283.45n {vdd} 284.50n {vdd} 284.55n 0 285.60n 0 285.65n {vdd} 
+ 286.70n {vdd} 286.75n 0 287.80n 0 287.85n {vdd} 288.90n {vdd} 288.95n 0 
+ 290.00n 0 290.05n {vdd} 291.10n {vdd} 291.15n 0 292.20n 0 292.25n {vdd} 
+ 293.30n {vdd} 293.35n 0 294.40n 0 294.45n {vdd} 499.60n {vdd} 499.65n 0 
+ 506.00n 0 506.05n {vdd})
vctl18 ctl18 0 pwl(0 {vdd} 209.70n {vdd} 209.75n 0 210.80n 0 210.85n {vdd} 
+ 211.90n {vdd} 211.95n 0 213.00n 0 213.05n {vdd} 214.10n {vdd} 214.15n 0 
+ 215.20n 0 215.25n {vdd} 216.30n {vdd} 216.35n 0 217.40n 0 217.45n {vdd} 
+ 218.50n {vdd} 218.55n 0 219.60n 0 219.65n {vdd} 220.70n {vdd} 220.75n 0 
+ 271.30n 0 271.35n {vdd} 272.40n {vdd} 272.45n 0 273.50n 0 273.55n {vdd} 
+ 274.60n {vdd} 274.65n 0 275.70n 0 275.75n {vdd} 276.80n {vdd} 276.85n 0 
+ 277.90n 0 277.95n {vdd} 279.00n {vdd} 279.05n 0 280.10n 0 280.15n {vdd} 
+ 281.20n {vdd} 281.25n 0 282.30n 0 282.35n {vdd} 494.40n {vdd} 494.45n 0 
+ 509.60n 0 509.65n {vdd})
vctl19 ctl19 0 pwl(0 {vdd} 221.80n {vdd} 221.85n 0 222.90n 0 222.95n {vdd} 
+ 224.00n {vdd} 224.05n 0 225.10n 0 225.15n {vdd} 226.20n {vdd} 226.25n 0 
+ 227.30n 0 227.35n {vdd} 228.40n {vdd} 228.45n 0 229.50n 0 229.55n {vdd} 
+ 230.60n {vdd} 230.65n 0 231.70n 0 231.75n {vdd} 232.80n {vdd} 232.85n 0 
+ 259.20n 0 259.25n {vdd} 260.30n {vdd} 260.35n 0 261.40n 0 261.45n {vdd} 
+ 262.50n {vdd} 262.55n 0 263.60n 0 263.65n {vdd} 264.70n {vdd} 264.75n 0 
+ 265.80n 0 265.85n {vdd} 266.90n {vdd} 266.95n 0 268.00n 0 268.05n {vdd} 
+ 269.10n {vdd} 269.15n 0 270.20n 0 270.25n {vdd} 499.20n {vdd} 499.25n 0 
+ 510.80n 0 510.85n {vdd})
vctl20 ctl20 0 pwl(0 {vdd} 233.90n {vdd} 233.95n 0 235.00n 0 235.05n {vdd} 
+ 236.10n {vdd} 236.15n 0 237.20n 0 237.25n {vdd} 238.30n {vdd} 238.35n 0 
+ 239.40n 0 239.45n {vdd} 240.50n {vdd} 240.55n 0 241.60n 0 241.65n {vdd} 
+ 242.70n {vdd} 242.75n 0 243.80n 0 243.85n {vdd} 244.90n {vdd} 244.95n 0 
+ 247.10n 0 247.15n {vdd} 248.20n {vdd} 248.25n 0 249.30n 0 249.35n {vdd} 
+ 250.40n {vdd} 250.45n 0 251.50n 0 251.55n {vdd} 252.60n {vdd} 252.65n 0 
+ 253.70n 0 253.75n {vdd} 254.80n {vdd} 254.85n 0 255.90n 0 255.95n {vdd} 
+ 257.00n {vdd} 257.05n 0 258.10n 0 258.15n {vdd} 492.40n {vdd} 492.45n 0 
+ 504.80n 0 504.85n {vdd})
xlg1n dt1 ctl1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg1p dt1 ctl1 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt1 dt1 0 5f
xlg2n dt2 ctl2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg2p dt2 ctl2 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt2 dt2 0 5f
xlg3n dt3 ctl3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg3p dt3 ctl3 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt3 dt3 0 5f
xlg4n dt4 ctl4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg4p dt4 ctl4 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt4 dt4 0 5f
xlg5n dt5 ctl5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg5p dt5 ctl5 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt5 dt5 0 5f
xlg6n dt6 ctl6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg6p dt6 ctl6 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt6 dt6 0 5f
xlg7n dt7 ctl7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg7p dt7 ctl7 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt7 dt7 0 5f
xlg8n dt8 ctl8 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg8p dt8 ctl8 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt8 dt8 0 5f
xlg9n dt9 ctl9 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg9p dt9 ctl9 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt9 dt9 0 5f
xlg10n dt10 ctl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg10p dt10 ctl10 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt10 dt10 0 5f
xlg11n dt11 ctl11 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg11p dt11 ctl11 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt11 dt11 0 5f
xlg12n dt12 ctl12 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg12p dt12 ctl12 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt12 dt12 0 5f
xlg13n dt13 ctl13 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg13p dt13 ctl13 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt13 dt13 0 5f
xlg14n dt14 ctl14 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg14p dt14 ctl14 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt14 dt14 0 5f
xlg15n dt15 ctl15 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg15p dt15 ctl15 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt15 dt15 0 5f
xlg16n dt16 ctl16 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg16p dt16 ctl16 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt16 dt16 0 5f
xlg17n dt17 ctl17 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg17p dt17 ctl17 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt17 dt17 0 5f
xlg18n dt18 ctl18 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg18p dt18 ctl18 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt18 dt18 0 5f
xlg19n dt19 ctl19 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg19p dt19 ctl19 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt19 dt19 0 5f
xlg20n dt20 ctl20 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg20p dt20 ctl20 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_dt20 dt20 0 5f

xdut in in_b dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dt16 dt17 dt18 dt19 dt20 ck ck_b vdd_buf 0 clkbuf
* the two slicers' clock pins: the drawn slicer itself (even on ck, odd on ck_b, own supply,
*   trim code 000000); inputs at 1.1 V common mode with 100 mV across
vdd_slc vdd_slc 0 {vdd}
vslc_p slc_p 0 1.15
vslc_n slc_n 0 1.05
xslicer_e slc_p slc_n ck 0 0 0 0 0 0 qs_e qs_e_b vdd_slc 0 slicer
xslicer_o slc_n slc_p ck_b 0 0 0 0 0 0 qs_o qs_o_b vdd_slc 0 slicer
cw_qs_e qs_e 0 4f
cw_qs_e_b qs_e_b 0 4f
cw_qs_o qs_o 0 4f
cw_qs_o_b qs_o_b 0 4f
cdes_e ck 0 2.2f
cdes_o ck_b 0 2.2f

.control
set num_threads=1
save in in_b ck ck_b vref
tran 4p 516n
let vh = v(vref)[0]/2
let tseg = 488n
let err = 0
let phmin = 1
let nsig = 0
foreach sig ck ck_b
  if nsig = 0
    set sfx = "ck"
    set sw = "ck_walk"
    set ss = "ck_spread"
    set inp = "in"
    set isfx = "in"
  else
    set sfx = "ckb"
    set sw = "ckb_walk"
    set ss = "ckb_spread"
    set inp = "in_b"
    set isfx = "inb"
  end
  $ the input's rising edges from the first after 3 ns to the last before 515 ns
  meas tran ti1 when v($inp)=$&vh rise=1 td=3n
  let t = ti1
  let nin = 1
  let tlast = ti1
  while t < 514n
    meas tran tn when v($inp)=$&vh rise=1 td=$&t
    if tn < 515n
      let nin = nin + 1
      let tlast = tn
    end
    let t = tn + 0.1n
  end
  echo "edges_$isfx = $&nin"
  $ this output's rising edges from the one after ti1 to the one after tlast
  meas tran tc1 when v($sig)=$&vh rise=1 td=$&ti1
  meas tran tcl when v($sig)=$&vh rise=1 td=$&tlast
  let tr = tc1
  let n = 1
  let hw = 1
  let lw = 1
  let pw = 0
  let hs = 1
  let ls = 1
  let ps = 0
  while tr < tcl - 0.05n
    meas tran tf when v($sig)=$&vh fall=1 td=$&tr
    meas tran tr2 when v($sig)=$&vh rise=1 td=$&tf
    let hi = tf - tr
    let lo = tr2 - tf
    let pd = abs(tr2 - tr - 1n)
    if tr2 < tseg
      if hi < hw
        let hw = hi
      end
      if lo < lw
        let lw = lo
      end
      if pd > pw
        let pw = pd
      end
    else
      if hi < hs
        let hs = hi
      end
      if lo < ls
        let ls = lo
      end
      if pd > ps
        let ps = pd
      end
    end
    let n = n + 1
    let tr = tr2
  end
  let x = hw*1e12
  echo "min_high_ps_$sw = $&x"
  let x = lw*1e12
  echo "min_low_ps_$sw = $&x"
  let x = pw*1e12
  echo "max_period_change_ps_$sw = $&x"
  let x = hs*1e12
  echo "min_high_ps_$ss = $&x"
  let x = ls*1e12
  echo "min_low_ps_$ss = $&x"
  let x = ps*1e12
  echo "max_period_change_ps_$ss = $&x"
  echo "edges_$sfx = $&n"
  let err = err + abs(n - nin)
  let m = hw
  if lw < m
    let m = lw
  end
  if hs < m
    let m = hs
  end
  if ls < m
    let m = ls
  end
  if m < phmin
    let phmin = m
  end
  let nsig = nsig + 1
end
let x = phmin*1e12
echo "min_phase_ps = $&x"
echo "edge_error = $&err"
.endc
.end
