# deser1to4: word-clock setup margin under 100 ps at the slow corner (open)

- Symptom: benches/deser1to4_tb.sp at slow with div4's delay stage at L = 0.45 um: the even
  instance's word-clock setup window was 142 ps; its alignment moved by one bit between the
  nominal run and the 100 ps-early run (9 wrong bits at the nominal alignment), i.e. the nominal
  slow point sat on the wrong side of the sampling edge.
- Cause: ck250's edge is placed by tdiv (a CMOS delay, 364 ps typical) against the
  deserialiser's local clock delay (about 190 ps); tdiv grows by about 31 % at slow and the local
  delay by less, so the edge walks towards the even instance's next sampling edge; the
  transmission-gate flop needs more on the setup side than on the hold side.
- Fix so far: delay stage at L = 0.35 um (tdiv 364 ps typical, edge 31 ps earlier): typical and
  fast pass with ck250 moved 100 ps either way; slow passes nominally (window 189 ps) and with
  ck250 100 ps early, but 100 ps late still moves the even instance (11 wrong bits), so its slow
  setup margin is between 0 and 100 ps. Moving the edge earlier again would eat the odd
  instance's hold at fast (window 150 ps). Left open for this first lane.
