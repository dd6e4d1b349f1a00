* Largest D-to-Q coupling just past a 5 fF limit, summed from two capacitors
.subckt over D[0] Q[0] Q[1] VDD VSS
Cw0 D[0] Q[0] 4.0f
Cw1 Q[0] D[0] 1.01f
Cw2 D[0] Q[1] 4.9f
.ends over
