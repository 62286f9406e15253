# logic (seq): Icarus rejected a conditional expression between enum states

Symptom: `iverilog -g2012` stopped with "This assignment requires an explicit cast" at
`state_d = cond ? StSrNext : StSrDnEnd;` in rtl/seq.sv; Verilator and Yosys had accepted it.
Cause: Icarus 13 types the result of `?:` between two enum literals as a plain integer, which an
enum variable does not take without a cast.
Fix: those assignments are written as if/else; the reset test then compiled and ran (reset_unknowns = 0).
