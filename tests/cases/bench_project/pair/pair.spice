* pair: two inverters in a row, the test design of argsizer bench
.subckt pair IN OUT VDD VSS
XMN1 MID IN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMP1 MID IN VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1
XMN2 OUT MID VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMP2 OUT MID VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=1
.ends
