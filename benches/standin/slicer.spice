* slicer stand-in (bring-up only): ideal comparator flop on clk rising
.subckt slicer in_p in_n clk trim0 trim1 trim2 trim3 trim4 trim5 q q_b vdd vss
bd dif vss v = v(in_p) - v(in_n) + v(vdd)/2
a_in [dif clk] [gd gc] sb_adc
a_f gd gc null null gq gqb sb_dff
a_out [gq gqb] [q q_b] sb_dac
.ends slicer
