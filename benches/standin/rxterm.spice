* rxterm stand-in (bring-up only): 12 kohm a side to an ideal 1.1 V
.subckt rxterm in_p in_n rl0 rl1 rl2 vdd vss
vref ref vss 1.1
rp in_p ref 12k
rn in_n ref 12k
.ends rxterm
