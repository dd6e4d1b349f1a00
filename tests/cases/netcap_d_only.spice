* D nets but no Q net
.subckt donly D[0] D[1] VDD VSS
Cw0 D[0] D[1] 4f
Cw1 D[0] VSS 2f
.ends donly
