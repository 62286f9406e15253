# Bring-up stand-ins

Behavioural models (XSPICE flops and latches, B-source buffers, ideal R, C and Gm) with the ports of
the leaf blocks, used only to close the lane bench (stimulus, PRBS compare, word alignment, eye and
energy code) before the transistor blocks existed. The transistor blocks then replaced them all
at once, not one at a time (they arrived together); the stand-ins stay for bring-up runs such as:

    python -m gapcap.lane --corner typical --standin ser8to4,mux4to1,...

They are never listed cells and never appear in a run that signoff makes: `gapcap.lane` refuses
`--standin` when it runs under signoff (without `--corner`).

The forwarded clock's interpolator (clkpi) and spine (clkspine) came after the stand-ins and have
none: a bring-up run of the lane takes them from spice/ (the stand-ins of the other clock blocks
keep the current ports: clkbuf's takes dt1..dt20 and ignores them).
