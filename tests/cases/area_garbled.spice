* a device whose length was cut off
.subckt unit VDD VSS A B
XM1 A B VSS VSS sg13_hv_nmos w=2u l= ng=2 m=1
.ends unit
