* D[0] and Q[0] joined by two capacitors written in both orders, 10 + 5 fF,
* against one capacitor of 12 fF from D[0] to Q[1]
.subckt pair D[0] D[1] Q[0] Q[1] VDD VSS
Cw0 D[0] Q[0] 10f
Cw1 D[0] Q[1] 1.2e-14
Cw2 Q[0] D[0] 5e-15
Cw3 D[1] VSS 3f
Cw4 Q[1] VDD 2f
.ends pair
