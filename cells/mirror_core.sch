v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 20 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 40 0 0 {name=p3 lab=GP}
C {iopin.sym} -400 60 0 0 {name=p4 lab=D9}
C {iopin.sym} -400 80 0 0 {name=p5 lab=D10A}
C {iopin.sym} -400 100 0 0 {name=p6 lab=D10B}
C {iopin.sym} -400 120 0 0 {name=p7 lab=D10C}
C {ipin.sym} -400 140 0 0 {name=p8 lab=VBN}
C {iopin.sym} -400 160 0 0 {name=p9 lab=S2}
C {iopin.sym} -400 180 0 0 {name=p10 lab=S6A}
C {iopin.sym} -400 200 0 0 {name=p11 lab=S6B}
C {iopin.sym} -400 220 0 0 {name=p12 lab=S6C}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MDP1 l=1.2u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {end dummy, gate off} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M9 l=1.2u w=5.6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=GP}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=D9}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
T {long gate for noise, the reset clamp carries lag} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M10A l=1.2u w=5.6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=GP}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=D10A}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
T {equal to m9, common centroid} 340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M10B l=1.2u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=GP}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=D10B}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
T {quarter of m10a} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M10C l=1.2u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=GP}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=D10C}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VDD}
T {quarter of m10a} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MDP2 l=1.2u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDD}
T {end dummy, gate off} 940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MDN1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSS}
T {end dummy, gate off} 1140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=M2 l=4u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=S2}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=R2}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=VSS}
T {one current unit, ibias, two fingers for the centroid} 1340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R2 w=0.5u l=36u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l33 lab=R2}
C {lab_pin.sym} 0 230 0 0 {name=l34 lab=VSS}
T {unit degeneration, 19 kohm} -60 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M6A l=4u w=1.88u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l35 lab=S6A}
C {lab_pin.sym} 180 200 0 0 {name=l36 lab=VBN}
C {lab_pin.sym} 220 230 0 0 {name=l37 lab=R6A}
C {lab_pin.sym} 220 200 0 0 {name=l38 lab=VSS}
T {ibias less 16 lsb and the clamp release, two fingers} 140 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=R6A w=0.5u l=38.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l39 lab=R6A}
C {lab_pin.sym} 400 230 0 0 {name=l40 lab=VSS}
T {unit scaled by 1/0.935} 340 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M6B l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=S6B}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 620 230 0 0 {name=l43 lab=R6B}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=VSS}
T {quarter unit} 540 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=R6B w=0.5u l=144u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l45 lab=R6B}
C {lab_pin.sym} 800 230 0 0 {name=l46 lab=VSS}
T {four times the unit} 740 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=M6C l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l47 lab=S6C}
C {lab_pin.sym} 980 200 0 0 {name=l48 lab=VBN}
C {lab_pin.sym} 1020 230 0 0 {name=l49 lab=R6C}
C {lab_pin.sym} 1020 200 0 0 {name=l50 lab=VSS}
T {quarter unit} 940 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R6C w=0.5u l=144u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l51 lab=R6C}
C {lab_pin.sym} 1200 230 0 0 {name=l52 lab=VSS}
T {four times the unit} 1140 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MDN2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1380 200 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1420 230 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l56 lab=VSS}
T {end dummy, gate off} 1340 245 0 0 0.2 0.2 {}
