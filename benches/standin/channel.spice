* channel stand-in (bring-up only): 8 RLC sections a conductor, 5 ohm/mm, 0.4 nH/mm, 0.19 pF/mm, no coupling
.subckt channel a_p a_n b_p b_n agg_a_p agg_a_n agg_b_p agg_b_n gnd params: len_mm=8
xp a_p b_p gnd sb_line len_mm={len_mm}
xn a_n b_n gnd sb_line len_mm={len_mm}
xap agg_a_p agg_b_p gnd sb_line len_mm={len_mm}
xan agg_a_n agg_b_n gnd sb_line len_mm={len_mm}
.ends channel
.subckt sb_line a b gnd params: len_mm=8
r1 a 1 {5*len_mm/8}
l1 1 2 {0.4n*len_mm/8}
c1 2 gnd {0.19p*len_mm/8}
r2 2 3 {5*len_mm/8}
l2 3 4 {0.4n*len_mm/8}
c2 4 gnd {0.19p*len_mm/8}
r3 4 5 {5*len_mm/8}
l3 5 6 {0.4n*len_mm/8}
c3 6 gnd {0.19p*len_mm/8}
r4 6 7 {5*len_mm/8}
l4 7 8 {0.4n*len_mm/8}
c4 8 gnd {0.19p*len_mm/8}
r5 8 9 {5*len_mm/8}
l5 9 10 {0.4n*len_mm/8}
c5 10 gnd {0.19p*len_mm/8}
r6 10 11 {5*len_mm/8}
l6 11 12 {0.4n*len_mm/8}
c6 12 gnd {0.19p*len_mm/8}
r7 12 13 {5*len_mm/8}
l7 13 14 {0.4n*len_mm/8}
c7 14 gnd {0.19p*len_mm/8}
r8 14 15 {5*len_mm/8}
l8 15 b {0.4n*len_mm/8}
c8 b gnd {0.19p*len_mm/8}
.ends sb_line
