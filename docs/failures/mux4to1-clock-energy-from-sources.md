# mux4to1: clock energy read off the bench sources came out near zero

**Symptom.** benches/serialiser_tb.sp first integrated -v*i of the four 500 MHz and 1 GHz clock
sources: 1.7 fJ a bit, where the pins' charge (about 9-14 fF each) says tens of fJ.

**Cause.** A bench source ramps in 30 ps into a 50 ohm x ~10 fF = 0.5 ps network: it charges the
pins almost adiabatically and takes most of the energy back on the falling ramp. A CMOS clock driver
spends C*vdd^2 a cycle instead.

**Fix.** The benches measure each clock pin's charge over one rising edge and report
e_clk_fj_per_bit = sum(q*vdd*f_clock)/2 Gb/s (53 fJ a bit at typical) beside the supply figure.
