* A netlist that takes part of its wiring from another file
.subckt split D[0] Q[0] VDD VSS
.include wiring.spice
Cw0 D[0] Q[0] 4f
.ends split
