# capdrv: tri-stated Gm segments left floating poly-resistor chains; the operating point was false

Symptom: with the first Gm (a tri-state driver per segment, then 1, 2 or 4 series xhigh_po
units to the line), a DC bench at typical gave 3.16 V on a tri-stated driver output, +-1.5e15 V
on the nodes between series resistor units and 2.6 mA of supply current with idle = 1; at slow
the same deck stopped with "singular matrix" at a node inside a resistor of a disabled chain.
Cause: a disabled segment was a chain of the kit's voltage-dependent xhigh_po bodies with one
end floating and no current in it; Newton wandered to a spurious solution (the body's voltage
coefficient turns its resistance negative at large voltage), and the single-unit chains only
converged by chance.
Fix: no resistor end is ever left floating. The Gm data driver is never tri-stated (a NOR2 of
the complementary data and idle, rail to rail), and each segment is gated by a PMOS switch at
the line end of its chain (gate gen_b_j, Vsg ~ 1.1 V when on), so every chain node is driven.
rxterm got the same rule: its switches sit between the resistors and the line (PMOS, gate
rl_b_i), so a disabled unit's resistors rest at vdd and vss. After the change the DC bench
gave sane nodes (1.8 V / 0 V on disabled chains, 60 pA with idle = 1) at all three corners.
