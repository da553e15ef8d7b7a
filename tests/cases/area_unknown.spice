* an ideal capacitor has no kit area
.subckt unit VDD VSS A B
C1 A B 1p
.ends unit
