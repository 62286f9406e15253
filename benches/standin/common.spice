* Bring-up stand-ins: shared XSPICE models (design-time only; never a listed cell, never in a signed run)
.model sb_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model sb_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20e-12 t_fall=20e-12)
.model sb_dff d_dff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 rise_delay=1e-12 fall_delay=1e-12)
.model sb_lat d_dlatch(data_delay=30e-12 enable_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 rise_delay=1e-12 fall_delay=1e-12)
.model sb_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model sb_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model sb_or d_or(rise_delay=1e-12 fall_delay=1e-12)
* digital 2:1 mux: out = sel ? a : b
.subckt sb_mux2 a b sel out
a_ns sel nsel sb_inv
a_a [a sel] pa sb_and
a_b [b nsel] pb sb_and
a_o [pa pb] out sb_or
.ends sb_mux2
