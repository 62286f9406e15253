* div4 stand-in (bring-up only): two toggle flops on ck rising, reset active high
.subckt div4 ck ck_b rst ck250 ck250_b vdd vss
a_in [ck rst] [gc gr] sb_adc
a_t1 nq1 gc null gr q1 nq1 sb_dff
a_t2 nq2 q1 null gr q2 nq2 sb_dff
a_out [q2 nq2] [ck250 ck250_b] sb_dac
.ends div4
