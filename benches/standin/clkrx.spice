* clkrx stand-in (bring-up only): ideal comparator
.subckt clkrx in_p in_n out out_b vdd vss
bo out vss v = v(vdd)/2 + v(vdd)/2*tanh(40*(v(in_p)-v(in_n)))
bob out_b vss v = v(vdd)/2 - v(vdd)/2*tanh(40*(v(in_p)-v(in_n)))
.ends clkrx
