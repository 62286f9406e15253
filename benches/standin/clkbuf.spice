* clkbuf stand-in (bring-up only): ideal buffers; the fine code's 20 lines are ignored
.subckt clkbuf in in_b dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dt16 dt17 dt18 dt19 dt20 ck ck_b vdd vss
bo ck vss v = v(in) > v(vdd)/2 ? v(vdd) : 0
bob ck_b vss v = v(in_b) > v(vdd)/2 ? v(vdd) : 0
.ends clkbuf
