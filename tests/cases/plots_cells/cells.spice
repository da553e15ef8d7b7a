* The cells of bench frames
* mirror_core, extracted by Magic
.subckt mirror_core VDD VSS
.ends
* bias
.subckt bias VDD VSS
.ends
