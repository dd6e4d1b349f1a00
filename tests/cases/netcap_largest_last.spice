* Largest D-to-Q pair, Q[2] to D[0], written last
.subckt last D[0] D[1] D[2] Q[0] Q[1] Q[2] VDD VSS
Cw0 D[2] Q[0] 3f
Cw1 D[0] Q[0] 6f
Cw2 Q[1] D[1] 1f
Cw3 D[1] D[2] 20f
Cw4 Q[0] Q[1] 30f
Cw5 Q[2] D[0] 7.5f
.ends last
