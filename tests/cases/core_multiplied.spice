.subckt core VDD VSS
XM9 VDD VSS VDD VDD sg13_hv_pmos w=5.6u l=0.9u ng=2 m=2
.ends
