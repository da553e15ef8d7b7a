** a mirror core cut down to one device of each kind, with a wire load and a continuation line, and a
** branch with a low-voltage MOS and a MIM capacitor
.subckt other A B
XM1 A A B B sg13_hv_nmos w=9u l=9u ng=1 m=1
.ends
.subckt core VDD VSS GP D9 VBN S2
XMDP1 VDD VDD VDD VDD sg13_hv_pmos w=1.4u l=0.9u ng=1 m=1
XM9 D9 GP VDD VDD sg13_hv_pmos w=5.6u l=0.9u
+ ng=2 m=1
XM2 S2 VBN R2 VSS sg13_hv_nmos w=1.87U l=4u ng=2 m=1
XR2 R2 VSS VSS rppd w=0.5u l=38.5u m=1 b=0
XCW1 GP VSS cparasitic C=1.5f
.ends
.subckt branch N VSS A Y VDD
XM1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XC1 N VSS cap_cmim w=2.53u l=2.53u m=1
.ends
