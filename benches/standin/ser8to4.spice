* ser8to4 stand-in (bring-up only): flops on ck250 rising, d4..d7 latched while ck250 high, q_i = ck250 ? d_i : d_(i+4)
.subckt ser8to4 d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250_b q0 q1 q2 q3 vdd vss
a_in [d0 d1 d2 d3 d4 d5 d6 d7 ck250] [g0 g1 g2 g3 g4 g5 g6 g7 gck] sb_adc
a_f0 g0 gck null null f0 nf0 sb_dff
a_f1 g1 gck null null f1 nf1 sb_dff
a_f2 g2 gck null null f2 nf2 sb_dff
a_f3 g3 gck null null f3 nf3 sb_dff
a_f4 g4 gck null null f4 nf4 sb_dff
a_f5 g5 gck null null f5 nf5 sb_dff
a_f6 g6 gck null null f6 nf6 sb_dff
a_f7 g7 gck null null f7 nf7 sb_dff
a_l4 f4 gck null null l4 nl4 sb_lat
a_l5 f5 gck null null l5 nl5 sb_lat
a_l6 f6 gck null null l6 nl6 sb_lat
a_l7 f7 gck null null l7 nl7 sb_lat
x_m0 f0 l4 gck m0 sb_mux2
x_m1 f1 l5 gck m1 sb_mux2
x_m2 f2 l6 gck m2 sb_mux2
x_m3 f3 l7 gck m3 sb_mux2
a_out [m0 m1 m2 m3] [q0 q1 q2 q3] sb_dac
.ends ser8to4
