* deser1to4 stand-in (bring-up only): shift on ck falling, word load when ck250 (sampled on ck rising) was high
.subckt deser1to4 d ck ck250 ck250_b q0 q1 q2 q3 vdd vss
a_in [d ck ck250] [gd gc g250] sb_adc
a_inv gc gcb sb_inv
a_s0 gd gcb null null s0 ns0 sb_dff
a_s1 s0 gcb null null s1 ns1 sb_dff
a_s2 s1 gcb null null s2 ns2 sb_dff
a_s3 s2 gcb null null s3 ns3 sb_dff
a_e g250 gc null null en nen sb_dff
a_ed en gc null null en2 nen2 sb_dff
a_x [nen2 en] ld sb_and
a_ldc [ld gcb] ldc sb_and
a_o0 s3 ldc null null o0 no0 sb_dff
a_o1 s2 ldc null null o1 no1 sb_dff
a_o2 s1 ldc null null o2 no2 sb_dff
a_o3 s0 ldc null null o3 no3 sb_dff
a_out [o0 o1 o2 o3] [q0 q1 q2 q3] sb_dac
.ends deser1to4
