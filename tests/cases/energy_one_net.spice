* One net of 10 fF to ground
.subckt one a VDD VSS
Cw0 a VSS 10f
.ends one
