* pad stand-in (bring-up only): 150 fF and 1 ohm
.subckt pad pin core vdd vss
r1 pin core 1
c1 pin vss 150f
.ends pad
