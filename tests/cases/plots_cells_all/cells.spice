* The cells of bench frames
* mirror_core, extracted by Magic
.subckt mirror_core A B
.ends
* bias, extracted by Magic
.subckt bias A B
.ends
