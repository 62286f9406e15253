# model_clk: the line's falling crossing read at the edge of its search

Symptom: in design-time runs of benches/model_clk.sp at typical (extracted slicer, reltol 5e-3),
now and then one cycle's ck_b read 6 to 9 ps late (498.1 ps at the cycle from 15 ns against
491.5 to 492.6 ps in the cycles around it; 497.1 and 500.9 ps at 10 and 13 ns in a run with the
code bits into 20 fF; 499.9 ps at 15 ns with the deck at commit b81950b). None came after 16 ns,
but each held the settle rule back a window or two (settled from 27 ns where the windows after it
agreed from 15 ns).

Cause: the read-out, not the circuit. Each cycle's falling 0-V crossing was searched from the
cycle's start (a whole ns), and at typical the line's falling crossings lie 7 ps after a whole ns:
where the first time point after the search's start already lay past that crossing, the
measurement took the crossing at the start itself (15.00013 ns against 15.0071 ns), and ck_b's
delay was read from there; where it did not, it took the crossing a period later. Which of the
two a cycle got depended on where the time points fell.

Fix, in the bench: a cycle's falling crossing is the first one after its rising crossing (half a
period later, clear of the search's start at every corner: the rising crossings lie 0.46 to 0.57 ns
into the cycle), in the settle windows and in the figures' read; each window is read once the run
has gone 1.6 ns past it (before 1.1 ns), so that ck_b's edge after that later crossing is in the
run. The delay code's windows already read the falling crossing after the rising one.
