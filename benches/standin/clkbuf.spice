* clkbuf stand-in (bring-up only): ideal buffers
.subckt clkbuf in in_b dly0 dly1 dly2 dly3 ck ck_b vdd vss
bo ck vss v = v(in) > v(vdd)/2 ? v(vdd) : 0
bob ck_b vss v = v(in_b) > v(vdd)/2 ? v(vdd) : 0
.ends clkbuf
