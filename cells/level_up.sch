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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=AB}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=VDDD}
T {complement at vddd} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l9 lab=AB}
C {lab_pin.sym} 240 0 0 0 {name=l10 lab=A}
C {lab_pin.sym} 280 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l13 lab=QB}
C {lab_pin.sym} 500 0 0 0 {name=l14 lab=A}
C {lab_pin.sym} 540 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 540 0 0 0 {name=l16 lab=VSS}
T {wide, gate only reaches vddd} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=Q}
C {lab_pin.sym} 760 0 0 0 {name=l18 lab=AB}
C {lab_pin.sym} 800 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l20 lab=VSS}
T {wide, gate only reaches vddd} 820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MP1 l=0.8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l22 lab=Q}
C {lab_pin.sym} 1060 30 0 0 {name=l23 lab=QB}
C {lab_pin.sym} 1060 0 0 0 {name=l24 lab=VDD}
T {weak so 1.08 v pull-down wins} 1080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MP2 l=0.8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l26 lab=QB}
C {lab_pin.sym} 1320 30 0 0 {name=l27 lab=Q}
C {lab_pin.sym} 1320 0 0 0 {name=l28 lab=VDD}
T {weak so 1.08 v pull-down wins} 1340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=MP3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} -20 160 0 0 {name=l30 lab=QB}
C {lab_pin.sym} 20 190 0 0 {name=l31 lab=Y}
C {lab_pin.sym} 20 160 0 0 {name=l32 lab=VDD}
T {output buffer} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 160 0 0 {name=MN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 130 0 0 {name=l33 lab=Y}
C {lab_pin.sym} 240 160 0 0 {name=l34 lab=QB}
C {lab_pin.sym} 280 190 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 280 160 0 0 {name=l36 lab=VSS}
