* A capacitor line without its value
.subckt short D[0] Q[0] VDD VSS
Cw0 D[0] Q[0] 4f
Cw1 D[0] Q[0]
.ends short
