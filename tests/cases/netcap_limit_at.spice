* Largest D-to-Q coupling at a 5 fF limit, summed from two capacitors
.subckt at D[0] Q[0] Q[1] VDD VSS
Cw0 D[0] Q[0] 4.0f
Cw1 Q[0] D[0] 1.0f
Cw2 D[0] Q[1] 4.9f
.ends at
