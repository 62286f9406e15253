# model_clkdly bench: ngspice 45 crashed on a transient run again after an alter

Symptom: benches/model_clkdly.sp as first written (a `foreach` over the 16 codes: `alter` of the
code's four sources, `tran`, the measurements, `destroy all`), on the stand-in cells of
tests/test_blocks.py whose clkbuf had 16 ideal lines a side in parallel (60 to 645 ps): ngspice
ended after the second or fifth code with `corrupted size vs. prev_size`, `free(): invalid pointer`
or a segmentation fault, in every run; with `destroy all` left out, with 20-ps steps in place of
4-ps ones, and with a chain of 15 short lines in place of the parallel ones (which ran once, then
crashed once a series source was added), the same. An XSPICE stand-in (bridges and digital
buffers) ran but its outputs stopped switching after the first `tran`. `alterparam` and `reset` a
code ran cleanly but cost 186 CPU s on the kit's cells at typical (the kit's models set up again
each time, about 11 s a code).

Cause: not analysed inside ngspice (the ideal line's history across a second transient is the
suspect); any deck that runs `tran` again after an `alter` on these stand-ins is at risk.

Fix, in the bench: one transient in which the code steps through its 16 values in 3-ns windows
(bench PWL sources on dly0..dly3), so nothing is run twice; the stand-in clkbuf is a chain of
matched ideal lines, RCs of 5 ps at its input and output so that the simulator steps finely at the
edges (its tables read within 3 ps + 3 % of the known steps at 20-ps steps).
