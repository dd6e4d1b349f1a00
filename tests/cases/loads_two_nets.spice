* Extracted wiring of two word lines, for the loads report's tests
.subckt two CLK VDD VSS
C1 wwl3 VSS 20f
C2 rwl3 VSS 5f
.ends
