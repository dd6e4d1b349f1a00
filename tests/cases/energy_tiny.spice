* Net a: 10 fF to VSS and 2 fF to b, 12 fF
* Net b: 2 fF to a, 1 fF to VDD, gates of 1 um nmos and 2 um pmos
* Net c: 0.7 fF to node 0, drains of 1 um nmos and 2 um pmos
.subckt tiny a b c VDD VSS
X1 c b VSS VSS sg13_hv_nmos w=1u l=0.45u
X2 c b VDD VDD sg13_hv_pmos w=2u l=0.4u
Cw1 a VSS 10f
Cw2 a b 2f
Cw3 b VDD 1f
Cw4 c 0 0.7f
.ends tiny
