* mux4to1 stand-in (bring-up only): d sampled on ck500 falling; 500-MHz 2:1 pairs (d0,d2) (d1,d3); 1-GHz 2:1
.subckt mux4to1 d0 d1 d2 d3 ck500 ck500_b ck1g ck1g_b out out_b vdd vss
a_in [d0 d1 d2 d3 ck500 ck500_b ck1g ck1g_b] [g0 g1 g2 g3 c5 c5b c1 c1b] sb_adc
a_s0 g0 c5b null null s0 ns0 sb_dff
a_s1 g1 c5b null null s1 ns1 sb_dff
a_s2 g2 c5b null null s2 ns2 sb_dff
a_s3 g3 c5b null null s3 ns3 sb_dff
a_l2 s2 c5 null null l2 nl2 sb_lat
a_l3 s3 c5 null null l3 nl3 sb_lat
* ck500 high selects s0/s1, low selects the latched s2/s3
x_m0 s0 l2 c5 m0 sb_mux2
x_m1 s1 l3 c5 m1 sb_mux2
a_t0 m0 c1b null null t0 nt0 sb_dff
a_t1 m1 c1b null null t1 nt1 sb_dff
a_l1 t1 c1 null null lt1 nlt1 sb_lat
x_m t0 lt1 c1 o sb_mux2
a_inv o ob sb_inv
a_out [o ob] [out out_b] sb_dac
.ends mux4to1
