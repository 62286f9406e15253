* slicer, a made-up flat netlist for tests/test_simenv.py: the shape of an extraction (one flat
* .subckt slicer with the schematic's ports, inner nets xtrim_*, C elements); not a circuit to run.
.subckt slicer in_p in_n clk trim0 trim1 trim2 trim3 trim4 trim5 q q_b vdd vss
X0 x_p in_p tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
X1 xtrim_sd_p0 x_p xtrim_sd_p0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 vss x_p 1e-15
.ends slicer
