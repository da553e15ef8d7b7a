v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=IBIAS}
C {opin.sym} -400 -340 0 0 {name=p3 lab=VBN}
C {opin.sym} -400 -320 0 0 {name=p4 lab=VBNC}
C {opin.sym} -400 -300 0 0 {name=p5 lab=VBPC}
C {opin.sym} -400 -280 0 0 {name=p6 lab=VCG}
C {opin.sym} -400 -260 0 0 {name=p7 lab=VBF}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l8 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=VBN}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=S1}
C {lab_pin.sym} 20 0 0 0 {name=l11 lab=VSS}
T {current unit, carries ibias} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=R0 w=0.5u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -30 0 0 {name=l12 lab=IBIAS}
C {lab_pin.sym} 260 30 0 0 {name=l13 lab=VBN}
T {ties the gate, no dc current} 300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R1 w=0.5u l=36u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l14 lab=S1}
C {lab_pin.sym} 520 30 0 0 {name=l15 lab=VSS}
T {unit degeneration, about 19 kohm} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=M2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l16 lab=VBPC}
C {lab_pin.sym} 760 0 0 0 {name=l17 lab=VBN}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=S2}
C {lab_pin.sym} 800 0 0 0 {name=l19 lab=VSS}
T {quarter unit, ibias/4} 820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R2 w=0.5u l=144u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l20 lab=S2}
C {lab_pin.sym} 1040 30 0 0 {name=l21 lab=VSS}
T {four units of degeneration} 1080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MP1 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=VBPC}
C {lab_pin.sym} 1320 30 0 0 {name=l24 lab=VBPC}
C {lab_pin.sym} 1320 0 0 0 {name=l25 lab=VDD}
T {vsg 1.5 v at ibias/4} 1340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=MP2 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} -20 160 0 0 {name=l27 lab=VBPC}
C {lab_pin.sym} 20 190 0 0 {name=l28 lab=VBNC}
C {lab_pin.sym} 20 160 0 0 {name=l29 lab=VDD}
T {copy of mp1} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 160 0 0 {name=MA l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 130 0 0 {name=l30 lab=VBNC}
C {lab_pin.sym} 240 160 0 0 {name=l31 lab=VBNC}
C {lab_pin.sym} 280 190 0 0 {name=l32 lab=X1}
C {lab_pin.sym} 280 160 0 0 {name=l33 lab=VSS}
T {cascode replica, body effect included} 300 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 160 0 0 {name=MB l=1u w=2.8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 130 0 0 {name=l34 lab=X1}
C {lab_pin.sym} 500 160 0 0 {name=l35 lab=X1}
C {lab_pin.sym} 540 190 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 540 160 0 0 {name=l37 lab=VSS}
T {wide, so vbnc leaves m5 saturated near vrst at sf hot} 560 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 160 0 0 {name=MP3 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 130 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 760 160 0 0 {name=l39 lab=VBPC}
C {lab_pin.sym} 800 190 0 0 {name=l40 lab=VCG}
C {lab_pin.sym} 800 160 0 0 {name=l41 lab=VDD}
T {copy of mp1} 820 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 160 0 0 {name=MC l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 0 {name=l42 lab=VCG}
C {lab_pin.sym} 1020 160 0 0 {name=l43 lab=VCG}
C {lab_pin.sym} 1060 190 0 0 {name=l44 lab=X2}
C {lab_pin.sym} 1060 160 0 0 {name=l45 lab=VSS}
T {mcg replica, weak inversion} 1080 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 160 0 0 {name=MD l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 130 0 0 {name=l46 lab=X2}
C {lab_pin.sym} 1280 160 0 0 {name=l47 lab=X2}
C {lab_pin.sym} 1320 190 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 1320 160 0 0 {name=l49 lab=VSS}
T {pd replica level, about 1.2 v} 1340 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MP4 l=4u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} -20 320 0 0 {name=l51 lab=VBPC}
C {lab_pin.sym} 20 350 0 0 {name=l52 lab=VBF}
C {lab_pin.sym} 20 320 0 0 {name=l53 lab=VDD}
T {mp1 times 1.6, 0.4 ibias} 40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 320 0 0 {name=MF l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 290 0 0 {name=l54 lab=VBF}
C {lab_pin.sym} 240 320 0 0 {name=l55 lab=VBF}
C {lab_pin.sym} 280 350 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 280 320 0 0 {name=l57 lab=VSS}
T {follower sink master, 0.4 ibias} 300 360 0 0 0.2 0.2 {}
T {unit sinks carry ibias} -400 -700 0 0 0.2 0.2 {}
T {vbnc keeps s2 above 0.7 v and under 0.9 v} -400 -670 0 0 0.2 0.2 {}
T {vbpc drop exceeds m7 vsg plus 0.3 v} -400 -640 0 0 0.2 0.2 {}
T {vbpc drop stays under m9 vsg plus m7 vth} -400 -610 0 0 0.2 0.2 {}
T {vcg keeps pd between s2 plus 0.3 v and gp less 0.3 v} -400 -580 0 0 0.2 0.2 {}
T {vbf sets 0.4 ibias in a 4u/2u sink} -400 -550 0 0 0.2 0.2 {}
T {replicas of the cascode and mcg at ibias} -400 -520 0 0 0.2 0.2 {}
