# deser1to4: word-clock setup margin under 100 ps at the slow corner

- Symptom: benches/deser1to4_tb.sp at slow with div4's delay stage at L = 0.45 um: the even
  instance's word-clock setup window was 142 ps; its alignment moved by one bit between the
  nominal run and the 100 ps-early run (9 wrong bits at the nominal alignment), i.e. the nominal
  slow point sat on the wrong side of the sampling edge.
- Cause: ck250's edge is placed by tdiv (a CMOS delay, 364 ps typical) against the
  deserialiser's local clock delay (about 190 ps); tdiv grows by about 31 % at slow and the local
  delay by less, so the edge walks towards the even instance's next sampling edge; the
  transmission-gate flop needs more on the setup side than on the hold side. Both instances are
  the same cell and sample the one c250 half a bit period apart (the even one after ck falling,
  the odd one after ck rising), so the even instance's setup and the odd instance's hold share
  those 500 ps: a cell change that gives one of them more takes it from the other.
- First fix: delay stage at L = 0.35 um (tdiv 364 ps typical, edge 31 ps earlier): typical and
  fast passed with ck250 moved 100 ps either way; slow passed nominally (window 189 ps) and with
  ck250 100 ps early, but 100 ps late still moved the even instance (11 wrong bits). The same
  held with the dynamic-master deserialiser (window 174 ps) and again on the present div4 with its
  reset synchroniser (window 173 ps; 9 wrong bits 100 ps late; benches/deser1to4_tb.sp at slow,
  before the fix below).
- Fix: r1, the flop that samples c250, has its own clock: the bit clock's ckn through two minimum
  inverters (ckwd, ckwn; 4 devices a copy), so it samples 126 / 90 / 69 ps (slow / typical / fast)
  after the other flops. The delay is a CMOS delay that grows at slow as tdiv does, so it buys the
  even instance most at slow and costs the odd instance least at fast, where its hold was largest
  in proportion. r2 and the load mux stay on the bit clock: r1's output changes Δ + its ck-to-q
  after ckn rising, while r2's master is closed, and r2 takes it 1 ns later, so ld and the word
  timing are unchanged. Figures are in the block's header (benches/deser1to4_tb.sp): at slow the
  even window is 298 ps and the 100 ps-late, the 100 ps-early and the slowest-slicer runs give 0
  wrong bits (and again with clkbuf's delay trim at codes 0 and 15: windows 296 / 299 ps); a sweep of ck250's shift (the bench's circuit, design-time copy) moved the even
  instance's capture edge between 200 and 250 ps late at slow and the odd instance's between 140
  and 160 ps early at fast: both margins are now above 100 ps. Cost: 0.02 pJ/ns a copy (7 %).
