v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=RST}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=GP}
C {iopin.sym} -400 -320 0 0 {name=p4 lab=PD}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=VCG}
C {ipin.sym} -400 -280 0 0 {name=p6 lab=VBN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RST}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=RSTB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {rst inverter for the gate switch} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=RSTB}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=RST}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
T {pull-down} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MGR l=0.6u w=44.8u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=GR}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=GR}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
T {gate replica, 24 ibias at the dark density per w/l, short l for speed} 340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MGS l=0.4u w=3.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=GR}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=RSTB}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=GP}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
T {gate switch, about 2.4 kohm, its width sets the release charge} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MGK l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=GR}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=RST}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=GK}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
T {replica on during rst only} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MGI l=0.5u w=6u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=GK}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=GKR}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
T {24 units at unit w/l, short gate to spare vbn} 940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MPR l=0.45u w=216u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=VCG}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=PR}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VSS}
T {nine mcg at the dark density} -60 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MPS l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l29 lab=PD}
C {lab_pin.sym} 180 200 0 0 {name=l30 lab=RST}
C {lab_pin.sym} 220 230 0 0 {name=l31 lab=PR}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=VSS}
T {photodiode switch, about 0.7 kohm} 140 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MPK l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l33 lab=PR}
C {lab_pin.sym} 380 200 0 0 {name=l34 lab=RST}
C {lab_pin.sym} 420 230 0 0 {name=l35 lab=PK}
C {lab_pin.sym} 420 200 0 0 {name=l36 lab=VSS}
T {replica on during rst only} 340 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MPI l=0.5u w=2.25u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=PK}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 620 230 0 0 {name=l39 lab=PKR}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=VSS}
T {9 units at unit w/l, short gate to spare vbn} 540 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=RGI w=0.5u l=2.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 170 0 0 {name=l90 lab=GKR}
C {lab_pin.sym} 1400 230 0 0 {name=l91 lab=VSS}
T {degeneration for 24 units with the short sink} 1340 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=RPI w=0.5u l=5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l92 lab=PKR}
C {lab_pin.sym} 1600 230 0 0 {name=l93 lab=VSS}
T {degeneration for 9 units with the short sink} 1540 245 0 0 0.2 0.2 {}
