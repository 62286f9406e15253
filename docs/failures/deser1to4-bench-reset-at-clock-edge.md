# deser1to4 bench: div4's reset released on a clock edge at a long clkbuf delay

- Symptom: benches/deser1to4_tb.sp at slow with clkbuf's delay code 15 (770 ps from the clock
  source to ck): the nominal run and the 100 ps-late runs gave 0 wrong bits, but the 100 ps-early
  run gave 9 (even) and 10 (odd) wrong bits of 20, both instances at once, with word-clock windows
  of 300 ps (even setup) and 183 ps (odd hold); the alignment was 20/20 against 21/21 at code 0.
- Cause: the bench released div4's reset at a fixed 9.2 ns, placed for the first lane's clkbuf
  (ck rising 0.59 ns after each source edge, so the release fell mid-way between two edges). At
  code 15 ck rises 1.27 ns after the source edge: the release fell 40 ps before a rising edge of
  div4's clock, and 100 ps early moved that edge before the release, so div4's reset synchroniser
  let go one bit clock later and both words shifted by a bit. A bench timing, not the
  deserialiser's margin.
- Fix: the release follows the measured clkbuf delay (run 0 sets tbuf_est): 9.108 ns + tbuf_est,
  mid-way between two ck rising edges at any code (9.2 ns for tbuf_est = 92 ps, as before).
