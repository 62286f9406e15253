# model_clkdly bench: clkrx's start-up read as a delay-code table

Symptom: benches/model_clkdly.sp, first single-transient version (code w in window w from 3 w ns,
read a cycle after each switch, no lead-in), typical, schematic, with clkbuf not yet using its code
(`python -m gapcap.blocks --corner typical --own-only`): ck rising read 280.8 ps after the line at
code 0 and 266.3 ps from code 4 on; ck_b rising 256.9 ps, then 266.4 ps. The table read -14.5 ps
(ck) and +9.5 ps (ck_b) at code 4 against code 0 for a code that does nothing. An earlier version
(one operating point and a 4.2-ns transient a code, the source starting at its low phase) read
ck 197 ps and ck_b 358 ps at every code: the same offset, frozen into every code.

Cause: clkrx is AC-coupled and self-biased (its bias loop is 17 ns open loop). Started from a
static input, the coupling caps hold that level and the first cycles' crossings are skewed, which
decays over about 10 ns; a table read while it decays takes the decay for the code's effect.

Fix, in the bench: the source holds both sides at the line's common mode until the first edge (a
step in series), so the operating point has the caps at the running clock's mean; 12 ns at code 0
come before the first window; code 0 is read again in a last window and the difference is printed
and recorded with the tables (gapcap.blocks.clock, `code 0 read again at the end`). Same run after
the fix: both tables flat within 0.4 ps over the 16 codes, code 0 at the end within 0.35 ps.
