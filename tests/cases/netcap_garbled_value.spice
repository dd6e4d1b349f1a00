* A capacitor whose value is not a number
.subckt garbled D[0] Q[0] VDD VSS
Cw0 D[0] Q[0] 4.8x
.ends garbled
