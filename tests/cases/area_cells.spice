* two leaf cells with one device of each kind
.subckt unit VDD VSS A B
XM1 A B VSS VSS sg13_hv_nmos w=2u l=4u ng=2 m=1
XM2 VSS B VSS VSS sg13_hv_nmos w=10u l=8u ng=4 m=1
XC1 A VSS cap_cmim w=5u l=5u m=1
XR1 A
+ B VSS rppd w=0.5u l=36u m=1 b=0
XCW1 A VSS cparasitic C=1f
.ends unit

.subckt column VDD VSS A
XP1 A A VDD VDD sg13_hv_pmos w=1u l=2u ng=1 m=1
.ends column
