v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=A}
C {opin.sym} -400 -320 0 0 {name=p4 lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=AB}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=VDDD}
T {thick oxide, gate sees vdd} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l9 lab=AB}
C {lab_pin.sym} 240 0 0 0 {name=l10 lab=A}
C {lab_pin.sym} 280 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=VSS}
T {thick oxide, gate sees vdd} 300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l13 lab=VDDD}
C {lab_pin.sym} 500 0 0 0 {name=l14 lab=AB}
C {lab_pin.sym} 540 30 0 0 {name=l15 lab=Y}
C {lab_pin.sym} 540 0 0 0 {name=l16 lab=VDDD}
T {drives one standard-cell input} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=Y}
C {lab_pin.sym} 760 0 0 0 {name=l18 lab=AB}
C {lab_pin.sym} 800 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l20 lab=VSS}
