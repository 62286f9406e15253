* predrv stand-in (bring-up only): ideal buffers
.subckt predrv in in_b out_p out_n vdd vss
bp out_p vss v = v(in) > v(vdd)/2 ? v(vdd) : 0
bn out_n vss v = v(in_b) > v(vdd)/2 ? v(vdd) : 0
.ends predrv
