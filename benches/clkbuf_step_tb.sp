clkbuf step bench: every single step of the thermometer code 0 -> 20 -> 0, each landing at ten clock phases, then the whole code 0 -> 20 and 20 -> 0 with the lines arriving spread over 8 ns: shortest high and low phases, largest period change, edges counted. Run: python -m gapcap.runbench benches/clkbuf_step_tb.sp --corner typical
* What is measured
*   The spine's far end, the code lines and the loads of benches/clkbuf_dly_tb.sp (the
*   stand-in for the spine with the other 15 inputs, each line from an inverter on the logic's
*   supply, the drawn slicer's extraction and a deser1to4 pin on ck and on ck_b).
*   Single steps (4 ns to 488 ns): the code lines toggle one at a time, 1.1 ns apart (from
*   4.013 ns: 13 ps off the clock source's own breakpoints, on which the transient stopped with
*   a time step too small at 31.5 ns), so that
*   consecutive changes land 0.1 ns later in the 1 ns clock period (ten phases). Walk up: for
*   k = 1..20, line k toggles 11 times (up, down, ..., up: the steps k-1 -> k and k -> k-1),
*   then one idle slot of 1.1 ns; walk down: for k = 20..1, line k toggles 11 times (down, up,
*   ..., down). Over the two walks every step k-1 -> k and every step k -> k-1 (k = 1..20)
*   lands at each of the ten phases (440 changes; the schedule's phases were checked when it
*   was written). The design rule is one step at least 32 ns apart; 1.1 ns is more than one
*   clock period, so each period holds at most one change.
*   Spread changes (488 ns to 516 ns): from code 0, all 20 lines rise at 492.013 ns + 0.4 ns x n
*   (n = 0..19, spread over one clk125 period, 8 ns) in the order 8 20 10 6 12 3 18 5 14 11 1 2
*   15 4 13 7 16 9 19 17, then fall from 504.013 ns in the order 16 6 20 5 2 17 12 10 11 9 7 1 3 13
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
vctl1 ctl1 0 pwl(0 {vdd} 4.013n {vdd} 4.063n 0 5.113n 0 5.163n {vdd} 6.213n {vdd} 6.263n 0 
+ 7.313n 0 7.363n {vdd} 8.413n {vdd} 8.463n 0 9.513n 0 9.563n {vdd} 10.613n {vdd} 10.663n 0 
+ 11.713n 0 11.763n {vdd} 12.813n {vdd} 12.863n 0 13.913n 0 13.963n {vdd} 15.013n {vdd} 15.063n 0 
+ 477.013n 0 477.063n {vdd} 478.113n {vdd} 478.163n 0 479.213n 0 479.263n {vdd} 
+ 480.313n {vdd} 480.363n 0 481.413n 0 481.463n {vdd} 482.513n {vdd} 482.563n 0 
+ 483.613n 0 483.663n {vdd} 484.713n {vdd} 484.763n 0 485.813n 0 485.863n {vdd} 
+ 486.913n {vdd} 486.963n 0 488.013n 0 488.063n {vdd} 496.013n {vdd} 496.063n 0 
+ 508.413n 0 508.463n {vdd})
vctl2 ctl2 0 pwl(0 {vdd} 16.113n {vdd} 16.163n 0 17.213n 0 17.263n {vdd} 18.313n {vdd} 18.363n 0 
+ 19.413n 0 19.463n {vdd} 20.513n {vdd} 20.563n 0 21.613n 0 21.663n {vdd} 22.713n {vdd} 22.763n 0 
+ 23.813n 0 23.863n {vdd} 24.913n {vdd} 24.963n 0 26.013n 0 26.063n {vdd} 27.113n {vdd} 27.163n 0 
+ 464.913n 0 464.963n {vdd} 466.013n {vdd} 466.063n 0 467.113n 0 467.163n {vdd} 
+ 468.213n {vdd} 468.263n 0 469.313n 0 469.363n {vdd} 470.413n {vdd} 470.463n 0 
+ 471.513n 0 471.563n {vdd} 472.613n {vdd} 472.663n 0 473.713n 0 473.763n {vdd} 
+ 474.813n {vdd} 474.863n 0 475.913n 0 475.963n {vdd} 496.413n {vdd} 496.463n 0 
+ 505.613n 0 505.663n {vdd})
vctl3 ctl3 0 pwl(0 {vdd} 28.213n {vdd} 28.263n 0 29.313n 0 29.363n {vdd} 30.413n {vdd} 30.463n 0 
+ 31.513n 0 31.563n {vdd} 32.613n {vdd} 32.663n 0 33.713n 0 33.763n {vdd} 34.813n {vdd} 34.863n 0 
+ 35.913n 0 35.963n {vdd} 37.013n {vdd} 37.063n 0 38.113n 0 38.163n {vdd} 39.213n {vdd} 39.263n 0 
+ 452.813n 0 452.863n {vdd} 453.913n {vdd} 453.963n 0 455.013n 0 455.063n {vdd} 
+ 456.113n {vdd} 456.163n 0 457.213n 0 457.263n {vdd} 458.313n {vdd} 458.363n 0 
+ 459.413n 0 459.463n {vdd} 460.513n {vdd} 460.563n 0 461.613n 0 461.663n {vdd} 
+ 462.713n {vdd} 462.763n 0 463.813n 0 463.863n {vdd} 494.013n {vdd} 494.063n 0 
+ 508.813n 0 508.863n {vdd})
vctl4 ctl4 0 pwl(0 {vdd} 40.313n {vdd} 40.363n 0 41.413n 0 41.463n {vdd} 42.513n {vdd} 42.563n 0 
+ 43.613n 0 43.663n {vdd} 44.713n {vdd} 44.763n 0 45.813n 0 45.863n {vdd} 46.913n {vdd} 46.963n 0 
+ 48.013n 0 48.063n {vdd} 49.113n {vdd} 49.163n 0 50.213n 0 50.263n {vdd} 51.313n {vdd} 51.363n 0 
+ 440.713n 0 440.763n {vdd} 441.813n {vdd} 441.863n 0 442.913n 0 442.963n {vdd} 
+ 444.013n {vdd} 444.063n 0 445.113n 0 445.163n {vdd} 446.213n {vdd} 446.263n 0 
+ 447.313n 0 447.363n {vdd} 448.413n {vdd} 448.463n 0 449.513n 0 449.563n {vdd} 
+ 450.613n {vdd} 450.663n 0 451.713n 0 451.763n {vdd} 497.213n {vdd} 497.263n 0 
+ 511.213n 0 511.263n {vdd})
vctl5 ctl5 0 pwl(0 {vdd} 52.413n {vdd} 52.463n 0 53.513n 0 53.563n {vdd} 54.613n {vdd} 54.663n 0 
+ 55.713n 0 55.763n {vdd} 56.813n {vdd} 56.863n 0 57.913n 0 57.963n {vdd} 59.013n {vdd} 59.063n 0 
+ 60.113n 0 60.163n {vdd} 61.213n {vdd} 61.263n 0 62.313n 0 62.363n {vdd} 63.413n {vdd} 63.463n 0 
+ 428.613n 0 428.663n {vdd} 429.713n {vdd} 429.763n 0 430.813n 0 430.863n {vdd} 
+ 431.913n {vdd} 431.963n 0 433.013n 0 433.063n {vdd} 434.113n {vdd} 434.163n 0 
+ 435.213n 0 435.263n {vdd} 436.313n {vdd} 436.363n 0 437.413n 0 437.463n {vdd} 
+ 438.513n {vdd} 438.563n 0 439.613n 0 439.663n {vdd} 494.813n {vdd} 494.863n 0 
+ 505.213n 0 505.263n {vdd})
vctl6 ctl6 0 pwl(0 {vdd} 64.513n {vdd} 64.563n 0 65.613n 0 65.663n {vdd} 66.713n {vdd} 66.763n 0 
+ 67.813n 0 67.863n {vdd} 68.913n {vdd} 68.963n 0 70.013n 0 70.063n {vdd} 71.113n {vdd} 71.163n 0 
+ 72.213n 0 72.263n {vdd} 73.313n {vdd} 73.363n 0 74.413n 0 74.463n {vdd} 75.513n {vdd} 75.563n 0 
+ 416.513n 0 416.563n {vdd} 417.613n {vdd} 417.663n 0 418.713n 0 418.763n {vdd} 
+ 419.813n {vdd} 419.863n 0 420.913n 0 420.963n {vdd} 422.013n {vdd} 422.063n 0 
+ 423.113n 0 423.163n {vdd} 424.213n {vdd} 424.263n 0 425.313n 0 425.363n {vdd} 
+ 426.413n {vdd} 426.463n 0 427.513n 0 427.563n {vdd} 493.213n {vdd} 493.263n 0 
+ 504.413n 0 504.463n {vdd})
vctl7 ctl7 0 pwl(0 {vdd} 76.613n {vdd} 76.663n 0 77.713n 0 77.763n {vdd} 78.813n {vdd} 78.863n 0 
+ 79.913n 0 79.963n {vdd} 81.013n {vdd} 81.063n 0 82.113n 0 82.163n {vdd} 83.213n {vdd} 83.263n 0 
+ 84.313n 0 84.363n {vdd} 85.413n {vdd} 85.463n 0 86.513n 0 86.563n {vdd} 87.613n {vdd} 87.663n 0 
+ 404.413n 0 404.463n {vdd} 405.513n {vdd} 405.563n 0 406.613n 0 406.663n {vdd} 
+ 407.713n {vdd} 407.763n 0 408.813n 0 408.863n {vdd} 409.913n {vdd} 409.963n 0 
+ 411.013n 0 411.063n {vdd} 412.113n {vdd} 412.163n 0 413.213n 0 413.263n {vdd} 
+ 414.313n {vdd} 414.363n 0 415.413n 0 415.463n {vdd} 498.013n {vdd} 498.063n 0 
+ 508.013n 0 508.063n {vdd})
vctl8 ctl8 0 pwl(0 {vdd} 88.713n {vdd} 88.763n 0 89.813n 0 89.863n {vdd} 90.913n {vdd} 90.963n 0 
+ 92.013n 0 92.063n {vdd} 93.113n {vdd} 93.163n 0 94.213n 0 94.263n {vdd} 95.313n {vdd} 95.363n 0 
+ 96.413n 0 96.463n {vdd} 97.513n {vdd} 97.563n 0 98.613n 0 98.663n {vdd} 99.713n {vdd} 99.763n 0 
+ 392.313n 0 392.363n {vdd} 393.413n {vdd} 393.463n 0 394.513n 0 394.563n {vdd} 
+ 395.613n {vdd} 395.663n 0 396.713n 0 396.763n {vdd} 397.813n {vdd} 397.863n 0 
+ 398.913n 0 398.963n {vdd} 400.013n {vdd} 400.063n 0 401.113n 0 401.163n {vdd} 
+ 402.213n {vdd} 402.263n 0 403.313n 0 403.363n {vdd} 492.013n {vdd} 492.063n 0 
+ 511.613n 0 511.663n {vdd})
vctl9 ctl9 0 pwl(0 {vdd} 100.813n {vdd} 100.863n 0 101.913n 0 101.963n {vdd} 
+ 103.013n {vdd} 103.063n 0 104.113n 0 104.163n {vdd} 105.213n {vdd} 105.263n 0 
+ 106.313n 0 106.363n {vdd} 107.413n {vdd} 107.463n 0 108.513n 0 108.563n {vdd} 
+ 109.613n {vdd} 109.663n 0 110.713n 0 110.763n {vdd} 111.813n {vdd} 111.863n 0 
+ 380.213n 0 380.263n {vdd} 381.313n {vdd} 381.363n 0 382.413n 0 382.463n {vdd} 
+ 383.513n {vdd} 383.563n 0 384.613n 0 384.663n {vdd} 385.713n {vdd} 385.763n 0 
+ 386.813n 0 386.863n {vdd} 387.913n {vdd} 387.963n 0 389.013n 0 389.063n {vdd} 
+ 390.113n {vdd} 390.163n 0 391.213n 0 391.263n {vdd} 498.813n {vdd} 498.863n 0 
+ 507.613n 0 507.663n {vdd})
vctl10 ctl10 0 pwl(0 {vdd} 112.913n {vdd} 112.963n 0 114.013n 0 114.063n {vdd} 
+ 115.113n {vdd} 115.163n 0 116.213n 0 116.263n {vdd} 117.313n {vdd} 117.363n 0 
+ 118.413n 0 118.463n {vdd} 119.513n {vdd} 119.563n 0 120.613n 0 120.663n {vdd} 
+ 121.713n {vdd} 121.763n 0 122.813n 0 122.863n {vdd} 123.913n {vdd} 123.963n 0 
+ 368.113n 0 368.163n {vdd} 369.213n {vdd} 369.263n 0 370.313n 0 370.363n {vdd} 
+ 371.413n {vdd} 371.463n 0 372.513n 0 372.563n {vdd} 373.613n {vdd} 373.663n 0 
+ 374.713n 0 374.763n {vdd} 375.813n {vdd} 375.863n 0 376.913n 0 376.963n {vdd} 
+ 378.013n {vdd} 378.063n 0 379.113n 0 379.163n {vdd} 492.813n {vdd} 492.863n 0 
+ 506.813n 0 506.863n {vdd})
vctl11 ctl11 0 pwl(0 {vdd} 125.013n {vdd} 125.063n 0 126.113n 0 126.163n {vdd} 
+ 127.213n {vdd} 127.263n 0 128.313n 0 128.363n {vdd} 129.413n {vdd} 129.463n 0 
+ 130.513n 0 130.563n {vdd} 131.613n {vdd} 131.663n 0 132.713n 0 132.763n {vdd} 
+ 133.813n {vdd} 133.863n 0 134.913n 0 134.963n {vdd} 136.013n {vdd} 136.063n 0 
+ 356.013n 0 356.063n {vdd} 357.113n {vdd} 357.163n 0 358.213n 0 358.263n {vdd} 
+ 359.313n {vdd} 359.363n 0 360.413n 0 360.463n {vdd} 361.513n {vdd} 361.563n 0 
+ 362.613n 0 362.663n {vdd} 363.713n {vdd} 363.763n 0 364.813n 0 364.863n {vdd} 
+ 365.913n {vdd} 365.963n 0 367.013n 0 367.063n {vdd} 495.613n {vdd} 495.663n 0 
+ 507.213n 0 507.263n {vdd})
vctl12 ctl12 0 pwl(0 {vdd} 137.113n {vdd} 137.163n 0 138.213n 0 138.263n {vdd} 
+ 139.313n {vdd} 139.363n 0 140.413n 0 140.463n {vdd} 141.513n {vdd} 141.563n 0 
+ 142.613n 0 142.663n {vdd} 143.713n {vdd} 143.763n 0 144.813n 0 144.863n {vdd} 
+ 145.913n {vdd} 145.963n 0 147.013n 0 147.063n {vdd} 148.113n {vdd} 148.163n 0 
+ 343.913n 0 343.963n {vdd} 345.013n {vdd} 345.063n 0 346.113n 0 346.163n {vdd} 
+ 347.213n {vdd} 347.263n 0 348.313n 0 348.363n {vdd} 349.413n {vdd} 349.463n 0 
+ 350.513n 0 350.563n {vdd} 351.613n {vdd} 351.663n 0 352.713n 0 352.763n {vdd} 
+ 353.813n {vdd} 353.863n 0 354.913n 0 354.963n {vdd} 493.613n {vdd} 493.663n 0 
+ 506.413n 0 506.463n {vdd})
vctl13 ctl13 0 pwl(0 {vdd} 149.213n {vdd} 149.263n 0 150.313n 0 150.363n {vdd} 
+ 151.413n {vdd} 151.463n 0 152.513n 0 152.563n {vdd} 153.613n {vdd} 153.663n 0 
+ 154.713n 0 154.763n {vdd} 155.813n {vdd} 155.863n 0 156.913n 0 156.963n {vdd} 
+ 158.013n {vdd} 158.063n 0 159.113n 0 159.163n {vdd} 160.213n {vdd} 160.263n 0 
+ 331.813n 0 331.863n {vdd} 332.913n {vdd} 332.963n 0 334.013n 0 334.063n {vdd} 
+ 335.113n {vdd} 335.163n 0 336.213n 0 336.263n {vdd} 337.313n {vdd} 337.363n 0 
+ 338.413n 0 338.463n {vdd} 339.513n {vdd} 339.563n 0 340.613n 0 340.663n {vdd} 
+ 341.713n {vdd} 341.763n 0 342.813n 0 342.863n {vdd} 497.613n {vdd} 497.663n 0 
+ 509.213n 0 509.263n {vdd})
vctl14 ctl14 0 pwl(0 {vdd} 161.313n {vdd} 161.363n 0 162.413n 0 162.463n {vdd} 
+ 163.513n {vdd} 163.563n 0 164.613n 0 164.663n {vdd} 165.713n {vdd} 165.763n 0 
+ 166.813n 0 166.863n {vdd} 167.913n {vdd} 167.963n 0 169.013n 0 169.063n {vdd} 
+ 170.113n {vdd} 170.163n 0 171.213n 0 171.263n {vdd} 172.313n {vdd} 172.363n 0 
+ 319.713n 0 319.763n {vdd} 320.813n {vdd} 320.863n 0 321.913n 0 321.963n {vdd} 
+ 323.013n {vdd} 323.063n 0 324.113n 0 324.163n {vdd} 325.213n {vdd} 325.263n 0 
+ 326.313n 0 326.363n {vdd} 327.413n {vdd} 327.463n 0 328.513n 0 328.563n {vdd} 
+ 329.613n {vdd} 329.663n 0 330.713n 0 330.763n {vdd} 495.213n {vdd} 495.263n 0 
+ 510.013n 0 510.063n {vdd})
vctl15 ctl15 0 pwl(0 {vdd} 173.413n {vdd} 173.463n 0 174.513n 0 174.563n {vdd} 
+ 175.613n {vdd} 175.663n 0 176.713n 0 176.763n {vdd} 177.813n {vdd} 177.863n 0 
+ 178.913n 0 178.963n {vdd} 180.013n {vdd} 180.063n 0 181.113n 0 181.163n {vdd} 
+ 182.213n {vdd} 182.263n 0 183.313n 0 183.363n {vdd} 184.413n {vdd} 184.463n 0 
+ 307.613n 0 307.663n {vdd} 308.713n {vdd} 308.763n 0 309.813n 0 309.863n {vdd} 
+ 310.913n {vdd} 310.963n 0 312.013n 0 312.063n {vdd} 313.113n {vdd} 313.163n 0 
+ 314.213n 0 314.263n {vdd} 315.313n {vdd} 315.363n 0 316.413n 0 316.463n {vdd} 
+ 317.513n {vdd} 317.563n 0 318.613n 0 318.663n {vdd} 496.813n {vdd} 496.863n 0 
+ 510.413n 0 510.463n {vdd})
vctl16 ctl16 0 pwl(0 {vdd} 185.513n {vdd} 185.563n 0 186.613n 0 186.663n {vdd} 
+ 187.713n {vdd} 187.763n 0 188.813n 0 188.863n {vdd} 189.913n {vdd} 189.963n 0 
+ 191.013n 0 191.063n {vdd} 192.113n {vdd} 192.163n 0 193.213n 0 193.263n {vdd} 
+ 194.313n {vdd} 194.363n 0 195.413n 0 195.463n {vdd} 196.513n {vdd} 196.563n 0 
+ 295.513n 0 295.563n {vdd} 296.613n {vdd} 296.663n 0 297.713n 0 297.763n {vdd} 
+ 298.813n {vdd} 298.863n 0 299.913n 0 299.963n {vdd} 301.013n {vdd} 301.063n 0 
+ 302.113n 0 302.163n {vdd} 303.213n {vdd} 303.263n 0 304.313n 0 304.363n {vdd} 
+ 305.413n {vdd} 305.463n 0 306.513n 0 306.563n {vdd} 498.413n {vdd} 498.463n 0 
+ 504.013n 0 504.063n {vdd})
vctl17 ctl17 0 pwl(0 {vdd} 197.613n {vdd} 197.663n 0 198.713n 0 198.763n {vdd} 
+ 199.813n {vdd} 199.863n 0 200.913n 0 200.963n {vdd} 202.013n {vdd} 202.063n 0 
+ 203.113n 0 203.163n {vdd} 204.213n {vdd} 204.263n 0 205.313n 0 205.363n {vdd} 
+ 206.413n {vdd} 206.463n 0 207.513n 0 207.563n {vdd} 208.613n {vdd} 208.663n 0 
+ 283.413n 0 283.463n {vdd} 284.513n {vdd} 284.563n 0 285.613n 0 285.663n {vdd} 
+ 286.713n {vdd} 286.763n 0 287.813n 0 287.863n {vdd} 288.913n {vdd} 288.963n 0 
+ 290.013n 0 290.063n {vdd} 291.113n {vdd} 291.163n 0 292.213n 0 292.263n {vdd} 
+ 293.313n {vdd} 293.363n 0 294.413n 0 294.463n {vdd} 499.613n {vdd} 499.663n 0 
+ 506.013n 0 506.063n {vdd})
vctl18 ctl18 0 pwl(0 {vdd} 209.713n {vdd} 209.763n 0 210.813n 0 210.863n {vdd} 
+ 211.913n {vdd} 211.963n 0 213.013n 0 213.063n {vdd} 214.113n {vdd} 214.163n 0 
+ 215.213n 0 215.263n {vdd} 216.313n {vdd} 216.363n 0 217.413n 0 217.463n {vdd} 
+ 218.513n {vdd} 218.563n 0 219.613n 0 219.663n {vdd} 220.713n {vdd} 220.763n 0 
+ 271.313n 0 271.363n {vdd} 272.413n {vdd} 272.463n 0 273.513n 0 273.563n {vdd} 
+ 274.613n {vdd} 274.663n 0 275.713n 0 275.763n {vdd} 276.813n {vdd} 276.863n 0 
+ 277.913n 0 277.963n {vdd} 279.013n {vdd} 279.063n 0 280.113n 0 280.163n {vdd} 
+ 281.213n {vdd} 281.263n 0 282.313n 0 282.363n {vdd} 494.413n {vdd} 494.463n 0 
+ 509.613n 0 509.663n {vdd})
vctl19 ctl19 0 pwl(0 {vdd} 221.813n {vdd} 221.863n 0 222.913n 0 222.963n {vdd} 
+ 224.013n {vdd} 224.063n 0 225.113n 0 225.163n {vdd} 226.213n {vdd} 226.263n 0 
+ 227.313n 0 227.363n {vdd} 228.413n {vdd} 228.463n 0 229.513n 0 229.563n {vdd} 
+ 230.613n {vdd} 230.663n 0 231.713n 0 231.763n {vdd} 232.813n {vdd} 232.863n 0 
+ 259.213n 0 259.263n {vdd} 260.313n {vdd} 260.363n 0 261.413n 0 261.463n {vdd} 
+ 262.513n {vdd} 262.563n 0 263.613n 0 263.663n {vdd} 264.713n {vdd} 264.763n 0 
+ 265.813n 0 265.863n {vdd} 266.913n {vdd} 266.963n 0 268.013n 0 268.063n {vdd} 
+ 269.113n {vdd} 269.163n 0 270.213n 0 270.263n {vdd} 499.213n {vdd} 499.263n 0 
+ 510.813n 0 510.863n {vdd})
vctl20 ctl20 0 pwl(0 {vdd} 233.913n {vdd} 233.963n 0 235.013n 0 235.063n {vdd} 
+ 236.113n {vdd} 236.163n 0 237.213n 0 237.263n {vdd} 238.313n {vdd} 238.363n 0 
+ 239.413n 0 239.463n {vdd} 240.513n {vdd} 240.563n 0 241.613n 0 241.663n {vdd} 
+ 242.713n {vdd} 242.763n 0 243.813n 0 243.863n {vdd} 244.913n {vdd} 244.963n 0 
+ 247.113n 0 247.163n {vdd} 248.213n {vdd} 248.263n 0 249.313n 0 249.363n {vdd} 
+ 250.413n {vdd} 250.463n 0 251.513n 0 251.563n {vdd} 252.613n {vdd} 252.663n 0 
+ 253.713n 0 253.763n {vdd} 254.813n {vdd} 254.863n 0 255.913n 0 255.963n {vdd} 
+ 257.013n {vdd} 257.063n 0 258.113n 0 258.163n {vdd} 492.413n {vdd} 492.463n 0 
+ 504.813n 0 504.863n {vdd})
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
    let told = t
    meas tran tn when v($inp)=$&vh rise=1 td=$&t
    if tn < 515n
      let nin = nin + 1
      let tlast = tn
    end
    let t = tn + 0.1n
    $ a failed meas keeps its old value: stop rather than loop
    if t <= told
      let t = 600n
    end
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
    let trold = tr
    meas tran tr2 when v($sig)=$&vh rise=1 td=$&tf
    if tr2 <= trold
      let tr2 = 600n
    end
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
