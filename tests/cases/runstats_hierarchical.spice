* Hierarchical netlist: the count needs a flat one
.subckt inverter A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 Y A VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends inverter
.subckt pair A Y VDD VSS
X0 A M VDD VSS inverter
X1 M Y VDD VSS inverter
.ends pair
