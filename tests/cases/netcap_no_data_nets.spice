* Nets with coupling, none of them a D or Q bus net
.subckt nodata A B VDD VSS
Cw0 A B 4f
Cw1 A VSS 2f
Cw2 B VDD 1f
.ends nodata
