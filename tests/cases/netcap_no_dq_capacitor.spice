* D and Q nets with wiring, but no capacitor between a D net and a Q net
.subckt apart D[0] D[1] Q[0] Q[1] VDD VSS
X0 q0b D[0] VSS VSS sg13_hv_nmos w=0.3u l=0.45u
Cw0 D[0] VSS 4f
Cw1 D[1] ck 2f
Cw2 Q[0] VDD 3f
Cw3 Q[1] Q[0] 1f
Cw4 ck VSS 6f
.ends apart
