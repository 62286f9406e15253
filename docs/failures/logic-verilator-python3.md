# logic (training build): Verilator's make step stopped with "SRE module mismatch"

Symptom: the first `python -m gapcap.training --build build/logic/dev` stopped in `make -f
Vtop.mk` at `verilator_includer` with `AssertionError: SRE module mismatch` from
/usr/lib/python3.13/re, and no simulation was built.
Cause: verilated.mk runs `python3`, which on PATH was another interpreter (3.11), while
cocotb_tools.runner exports the running interpreter's sys.path (3.13's standard library) as
PYTHONPATH for the build; the 3.11 interpreter then loaded 3.13's `re`.
Fix: gapcap.training.build puts the running interpreter's bin folder first on PATH before the
build, so `python3` is the same interpreter as the one whose sys.path is exported. The build then
took 23 s (build/logic/dev).
