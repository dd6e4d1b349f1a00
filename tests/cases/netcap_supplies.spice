* Net n to VDD, VSS and node 0, and coupling to m twice and to p once; a
* decoupling capacitor between the supplies belongs to no net
.subckt supplies n m p VDD VSS
Cw0 n VDD 1f
Cw1 VSS n 2f
Cw2 n 0 0.5f
Cw3 n m 4f
Cw4 m n 1.5f
Cw5 p n 3f
Cw6 VDD VSS 100f
Cw7 m VSS 2f
.ends supplies
