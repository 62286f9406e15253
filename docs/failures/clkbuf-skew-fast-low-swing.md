# clkbuf: ck/ck_b crossing skew above 10 ps at fast, 150 mV, with the delay line

- Symptom: with the six-stage delay line in front of the first lane's buffer, ck/ck_b crossing
  skew was 10.4 ps at fast and 150 mV per side, code 0 (benches/clkpath_tb.sp; 7.9 ps at 250 mV,
  6.5 ps at 350 mV); 10.2 ps at code 0 and 7.9 ps at code 15 on a design-time copy of
  benches/clkbuf_dly_tb.sp at 150 mV.
- Cause: clkrx's two outputs cross furthest apart at a small input swing; the two delay lines
  carry that offset unchanged to m/m_b, where the cross-coupled pair (1/2 um) pulls the two paths
  together only in part against the 2.5/5 um pre-drivers.
- Tried: a second cross-coupled pair (0.42/0.84 um) on the first delay nodes d1/d1_b: 5.6 ps at
  code 0 but 11.3 ps at code 15, and 13 ps more delay; not kept.
- Fix: cross pair at m/m_b to Wn/Wp = 1.4/2.8 um: 6.1 ps at code 0 and 3.8 ps at code 15 (fast,
  150 mV, design-time run), for about 6 ps more delay (1.2/2.4 um gave 8.0 and 5.6 ps).
