* Garbled for tests/test_simenv.py: a file named slicer.spice that holds no .subckt slicer.
.subckt slicer_old a b
R1 a b 1k
.ends slicer_old
