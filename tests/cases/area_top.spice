* a top level that repeats one cell and owns a bent resistor
.subckt top VDD VSS A B C
xfirst VDD VSS A B unit
xsecond VDD VSS B C unit
XR9 C VSS VSS rppd w=1u l=10u m=1 b=1
xwire A VSS cparasitic c=3f
.ends top
