* Not flat: the slicer's trim DAC is an instance of a subcircuit that holds a capacitor, which
* a flat reading would miss. read_capacitance must refuse it.
.subckt trimdac x_p x_n vdd vss
Ctrim x_p vss 1e-15
.ends trimdac
.subckt slicer in_p in_n clk trim0 trim1 trim2 trim3 trim4 trim5 q q_b vdd vss
X1 x_p in_p tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
X2 x_n in_n tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
X3 o_n o_p x_p vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
X4 o_p o_n x_n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
xtrim x_p x_n vdd vss trimdac
Cw0 vss x_p 2e-15
Cw1 vss x_n 2e-15
Cw2 vss o_p 2e-15
Cw3 vss o_n 2e-15
.ends slicer
