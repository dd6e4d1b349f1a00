* A transistor line without its bulk and model
.subckt device D[0] Q[0] VDD VSS
X0 Q[0] D[0] VSS w=0.3u l=0.45u
Cw0 D[0] Q[0] 4f
.ends device
