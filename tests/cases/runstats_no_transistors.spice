* Netlist with no kit transistor
.subckt load A VSS
C0 A VSS 10f
X0 A VSS rsil w=0.5u l=1u
.ends load
