* Netlist for the transistor count: 3 nmos and 3 pmos, hv and lv
* A comment that names sg13_hv_nmos counts for nothing
.subckt mixed A Y VDD VSS
X0 N1 A VSS VSS sg13_hv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.45u
X1 N1 A VDD VDD sg13_hv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.4u
X2 N2 N1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X3 N2 N1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X4 Y N2 VSS VSS SG13_HV_NMOS w=1u
+ l=0.45u
X5 Y N2 VDD VDD
+ sg13_hv_pmos w=2u l=0.4u
C0 Y VSS 1.5f
R0 A N3 rppd w=0.5u l=2u
X6 N3 VSS rsil w=0.5u l=1u
X7 sg13_hv_nmos_gate VSS cap_cmim w=1u l=1u
.ends mixed
