* A transistor whose width is not a number
.subckt width D[0] Q[0] VDD VSS
X0 Q[0] D[0] VSS VSS sg13_hv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=O.3u l=0.45u
Cw0 D[0] Q[0] 4f
.ends width
