* Largest D-to-Q pair, D[2] to Q[0], written first
.subckt first D[0] D[1] D[2] Q[0] Q[1] Q[2] VDD VSS
Cw0 D[2] Q[0] 7.5f
Cw1 D[0] Q[0] 3f
Cw2 Q[1] D[1] 6f
Cw3 D[0] Q[2] 1f
Cw4 D[1] D[2] 20f
Cw5 Q[0] Q[1] 30f
.ends first
