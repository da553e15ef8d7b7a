.subckt core VDD VSS
XM9 VDD VDD VDD VDD sg13_hv_pmos w=5.6q l=0.9u ng=2 m=1
.ends
