* Garbled: tests/cases/slicer_caps_known.spice with Cw9 on one net only (no second net).
* gapcap.slicer_compare.read_capacitance must refuse it, naming the line.
.subckt slicer in_p in_n clk trim0 trim1 trim2 trim3 trim4 trim5 q q_b vdd vss
X0 tail clk vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
X1 x_p in_p tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
X2 x_n in_n tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
X3 o_n o_p x_p vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
X4 o_p o_n x_n vss sky130_fd_pr__nfet_01v8
+ w=1.5 l=0.15
Rsubstrate untied_substrate 0 1m
Cw0 vss x_p 2e-15
Cw1 untied_substrate x_p 1e-15
Cw2 x_n x_p 5e-16
Cw3 o_n x_p 0.25f $ a suffixed value
Cw4 vdd x_p 2e-16
Cw5 vss x_n 1.5e-15
Cw6 o_p x_n 3e-16
Cw7 o_p vss 1e-15
Cw8 vss o_p 1e-15
Cw9 o_n 4e-16
Cw10 o_n vss 1.2e-15
Cw11 q vss 2e-15
.ends slicer
