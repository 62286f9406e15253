* Test input for tests/test_slicer_mm.py (written for this project): a slicer with a known threshold,
*   in the slicer cell's ports, to check benches/slicer_mm.sp's search and offset reading.
* threshold = off_mv + step_mv * t - (hyst_mv/2) * (2 q - 1) for cm = idle; + cm_gain_mv_per_v*(cm - 1.1)
.subckt slicer in_p in_n clk trim0 trim1 trim2 trim3 trim4 trim5 q q_b vdd vss
bt tval vss v = ((v(trim0)+2*v(trim1)+4*v(trim2)+8*v(trim3)+16*v(trim4))/v(vdd)) * (v(trim5) > v(vdd)/2 ? -1 : 1)
bd dif vss v = v(in_p) - v(in_n) - 1e-3*({off_mv} + {step_mv}*v(tval) + {cmk_mv_per_v}*((v(in_p)+v(in_n))/2 - 1.1) - ({hyst_mv}/2)*(2*v(q)/v(vdd) - 1)) + v(vdd)/2
a_in [dif clk] [gd gc] sb_adc
a_f gd gc null null gq gqb sb_dff
a_out [gq gqb] [q q_b] sb_dac
.ends slicer
