"""gapcap: die-to-die data slice with a capacitive pre-emphasis driver, in SKY130.

The Python package holds the bench drivers (deck composition and ngspice runs), the
measurements (PRBS, alignment, eye, energy) and, later, the bit-by-bit link model.
"""
