* Two hv inverters for the run statistics tests
.subckt inverters IN OUT VDD VSS
X0 MID IN VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 MID IN VDD VDD sg13_hv_pmos w=2u l=0.4u
X2 OUT MID VSS VSS sg13_hv_nmos w=1u l=0.45u
X3 OUT MID VDD VDD sg13_hv_pmos
+ w=2u l=0.4u
C0 OUT VSS 5f
.ends inverters
