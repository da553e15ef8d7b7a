v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=S}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=VBN}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=VBNC}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=B0}
C {ipin.sym} -400 -280 0 0 {name=p6 lab=B1}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=B2}
C {ipin.sym} -400 -240 0 0 {name=p8 lab=B3}
C {ipin.sym} -400 -220 0 0 {name=p9 lab=B4}
C {ipin.sym} -400 -200 0 0 {name=p10 lab=HALF}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=P}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=NS1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {nu in series, ibias/10} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=M2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=NS1}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 260 30 0 0 {name=l7 lab=NS2}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=M3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=NS2}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 500 30 0 0 {name=l11 lab=NS3}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=M4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l13 lab=NS3}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 740 30 0 0 {name=l15 lab=NS4}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=M5 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l17 lab=NS4}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 980 30 0 0 {name=l19 lab=NS5}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M6 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=NS5}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 1220 30 0 0 {name=l23 lab=NS6}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=M7 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l25 lab=NS6}
C {lab_pin.sym} 1420 0 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 1460 30 0 0 {name=l27 lab=NS7}
C {lab_pin.sym} 1460 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=M8 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l29 lab=NS7}
C {lab_pin.sym} 1660 0 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 1700 30 0 0 {name=l31 lab=NS8}
C {lab_pin.sym} 1700 0 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M9 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=NS8}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=NS9}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=M10 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l37 lab=NS9}
C {lab_pin.sym} 220 200 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 260 230 0 0 {name=l39 lab=T0}
C {lab_pin.sym} 260 200 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/rppd.sym} 480 200 0 0 {name=R1 w=0.5u l=36u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 170 0 0 {name=l41 lab=T0}
C {lab_pin.sym} 480 230 0 0 {name=l42 lab=T1}
T {nu resistor in series} 520 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=R2 w=0.5u l=36u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 170 0 0 {name=l43 lab=T1}
C {lab_pin.sym} 720 230 0 0 {name=l44 lab=T2}
C {sg13g2_pr/rppd.sym} 960 200 0 0 {name=R3 w=0.5u l=36u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 170 0 0 {name=l45 lab=T2}
C {lab_pin.sym} 960 230 0 0 {name=l46 lab=T3}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R4 w=0.5u l=36u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l47 lab=T3}
C {lab_pin.sym} 1200 230 0 0 {name=l48 lab=T4}
C {sg13g2_pr/rppd.sym} 1440 200 0 0 {name=R5 w=0.5u l=36u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 170 0 0 {name=l49 lab=T4}
C {lab_pin.sym} 1440 230 0 0 {name=l50 lab=T5}
C {sg13g2_pr/rppd.sym} 1680 200 0 0 {name=R6 w=0.5u l=36u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 170 0 0 {name=l51 lab=T5}
C {lab_pin.sym} 1680 230 0 0 {name=l52 lab=T6}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R7 w=0.5u l=36u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l53 lab=T6}
C {lab_pin.sym} 0 430 0 0 {name=l54 lab=T7}
C {sg13g2_pr/rppd.sym} 240 400 0 0 {name=R8 w=0.5u l=36u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 370 0 0 {name=l55 lab=T7}
C {lab_pin.sym} 240 430 0 0 {name=l56 lab=T8}
C {sg13g2_pr/rppd.sym} 480 400 0 0 {name=R9 w=0.5u l=36u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 370 0 0 {name=l57 lab=T8}
C {lab_pin.sym} 480 430 0 0 {name=l58 lab=T9}
C {sg13g2_pr/rppd.sym} 720 400 0 0 {name=R10 w=0.5u l=36u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 370 0 0 {name=l59 lab=T9}
C {lab_pin.sym} 720 430 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 400 0 0 {name=M11 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 940 400 0 0 {name=l62 lab=P}
C {lab_pin.sym} 980 430 0 0 {name=l63 lab=P}
C {lab_pin.sym} 980 400 0 0 {name=l64 lab=VDD}
T {ibias/10 mirror, long for matching} 1000 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=M12 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l66 lab=P}
C {lab_pin.sym} 1220 430 0 0 {name=l67 lab=VB}
C {lab_pin.sym} 1220 400 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 400 0 0 {name=M13 l=40u w=25u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 0 {name=l69 lab=VB}
C {lab_pin.sym} 1420 400 0 0 {name=l70 lab=VB}
C {lab_pin.sym} 1460 430 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1460 400 0 0 {name=l72 lab=VSS}
T {25 units carry ibias/10} 1480 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 400 0 0 {name=M14 l=40u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=l73 lab=X0}
C {lab_pin.sym} 1660 400 0 0 {name=l74 lab=VB}
C {lab_pin.sym} 1700 430 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1700 400 0 0 {name=l76 lab=VSS}
T {one lsb unit} 1720 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l77 lab=S}
C {lab_pin.sym} -20 600 0 0 {name=l78 lab=B0}
C {lab_pin.sym} 20 630 0 0 {name=l79 lab=X0}
C {lab_pin.sym} 20 600 0 0 {name=l80 lab=VSS}
T {steer to s} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 600 0 0 {name=M16 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 570 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 220 600 0 0 {name=l82 lab=B0_B}
C {lab_pin.sym} 260 630 0 0 {name=l83 lab=X0}
C {lab_pin.sym} 260 600 0 0 {name=l84 lab=VSS}
T {dump keeps the sink saturated} 280 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 600 0 0 {name=M17 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 460 600 0 0 {name=l86 lab=B0}
C {lab_pin.sym} 500 630 0 0 {name=l87 lab=B0_B}
C {lab_pin.sym} 500 600 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 600 0 0 {name=M18 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l89 lab=B0_B}
C {lab_pin.sym} 700 600 0 0 {name=l90 lab=B0}
C {lab_pin.sym} 740 630 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 740 600 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 600 0 0 {name=CW0 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 960 570 0 0 {name=l93 lab=X0}
C {lab_pin.sym} 960 630 0 0 {name=l94 lab=VSS}
T {steering node} 1000 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=CWB0 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l95 lab=B0_B}
C {lab_pin.sym} 1200 630 0 0 {name=l96 lab=VSS}
T {inverter output} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 600 0 0 {name=M19 l=40u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 570 0 0 {name=l97 lab=X1}
C {lab_pin.sym} 1420 600 0 0 {name=l98 lab=VB}
C {lab_pin.sym} 1460 630 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1460 600 0 0 {name=l100 lab=VSS}
T {2 lsb units} 1480 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 600 0 0 {name=M20 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=l101 lab=S}
C {lab_pin.sym} 1660 600 0 0 {name=l102 lab=B1}
C {lab_pin.sym} 1700 630 0 0 {name=l103 lab=X1}
C {lab_pin.sym} 1700 600 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=M21 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l106 lab=B1_B}
C {lab_pin.sym} 20 830 0 0 {name=l107 lab=X1}
C {lab_pin.sym} 20 800 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 800 0 0 {name=M22 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 770 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 220 800 0 0 {name=l110 lab=B1}
C {lab_pin.sym} 260 830 0 0 {name=l111 lab=B1_B}
C {lab_pin.sym} 260 800 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 800 0 0 {name=M23 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 770 0 0 {name=l113 lab=B1_B}
C {lab_pin.sym} 460 800 0 0 {name=l114 lab=B1}
C {lab_pin.sym} 500 830 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 500 800 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 800 0 0 {name=CW1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l117 lab=X1}
C {lab_pin.sym} 720 830 0 0 {name=l118 lab=VSS}
T {steering node} 760 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 800 0 0 {name=CWB1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 960 770 0 0 {name=l119 lab=B1_B}
C {lab_pin.sym} 960 830 0 0 {name=l120 lab=VSS}
T {inverter output} 1000 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=M24 l=40u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l121 lab=X2}
C {lab_pin.sym} 1180 800 0 0 {name=l122 lab=VB}
C {lab_pin.sym} 1220 830 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l124 lab=VSS}
T {4 lsb units} 1240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 800 0 0 {name=M25 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 770 0 0 {name=l125 lab=S}
C {lab_pin.sym} 1420 800 0 0 {name=l126 lab=B2}
C {lab_pin.sym} 1460 830 0 0 {name=l127 lab=X2}
C {lab_pin.sym} 1460 800 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 800 0 0 {name=M26 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 770 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 1660 800 0 0 {name=l130 lab=B2_B}
C {lab_pin.sym} 1700 830 0 0 {name=l131 lab=X2}
C {lab_pin.sym} 1700 800 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=M27 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l134 lab=B2}
C {lab_pin.sym} 20 1030 0 0 {name=l135 lab=B2_B}
C {lab_pin.sym} 20 1000 0 0 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1000 0 0 {name=M28 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 970 0 0 {name=l137 lab=B2_B}
C {lab_pin.sym} 220 1000 0 0 {name=l138 lab=B2}
C {lab_pin.sym} 260 1030 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 260 1000 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 1000 0 0 {name=CW2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 480 970 0 0 {name=l141 lab=X2}
C {lab_pin.sym} 480 1030 0 0 {name=l142 lab=VSS}
T {steering node} 520 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 1000 0 0 {name=CWB2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 720 970 0 0 {name=l143 lab=B2_B}
C {lab_pin.sym} 720 1030 0 0 {name=l144 lab=VSS}
T {inverter output} 760 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1000 0 0 {name=M29 l=40u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 970 0 0 {name=l145 lab=X3}
C {lab_pin.sym} 940 1000 0 0 {name=l146 lab=VB}
C {lab_pin.sym} 980 1030 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 980 1000 0 0 {name=l148 lab=VSS}
T {8 lsb units} 1000 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=M30 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l149 lab=S}
C {lab_pin.sym} 1180 1000 0 0 {name=l150 lab=B3}
C {lab_pin.sym} 1220 1030 0 0 {name=l151 lab=X3}
C {lab_pin.sym} 1220 1000 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1000 0 0 {name=M31 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 970 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 1420 1000 0 0 {name=l154 lab=B3_B}
C {lab_pin.sym} 1460 1030 0 0 {name=l155 lab=X3}
C {lab_pin.sym} 1460 1000 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1000 0 0 {name=M32 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 970 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 1660 1000 0 0 {name=l158 lab=B3}
C {lab_pin.sym} 1700 1030 0 0 {name=l159 lab=B3_B}
C {lab_pin.sym} 1700 1000 0 0 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=M33 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l161 lab=B3_B}
C {lab_pin.sym} -20 1200 0 0 {name=l162 lab=B3}
C {lab_pin.sym} 20 1230 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 1200 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 240 1170 0 0 {name=l165 lab=X3}
C {lab_pin.sym} 240 1230 0 0 {name=l166 lab=VSS}
T {steering node} 280 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 480 1200 0 0 {name=CWB3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 480 1170 0 0 {name=l167 lab=B3_B}
C {lab_pin.sym} 480 1230 0 0 {name=l168 lab=VSS}
T {inverter output} 520 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1200 0 0 {name=M34 l=40u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 0 {name=l169 lab=X4}
C {lab_pin.sym} 700 1200 0 0 {name=l170 lab=VB}
C {lab_pin.sym} 740 1230 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 740 1200 0 0 {name=l172 lab=VSS}
T {16 lsb units} 760 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1200 0 0 {name=M35 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 0 {name=l173 lab=S}
C {lab_pin.sym} 940 1200 0 0 {name=l174 lab=B4}
C {lab_pin.sym} 980 1230 0 0 {name=l175 lab=X4}
C {lab_pin.sym} 980 1200 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=M36 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 1180 1200 0 0 {name=l178 lab=B4_B}
C {lab_pin.sym} 1220 1230 0 0 {name=l179 lab=X4}
C {lab_pin.sym} 1220 1200 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1200 0 0 {name=M37 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 1420 1200 0 0 {name=l182 lab=B4}
C {lab_pin.sym} 1460 1230 0 0 {name=l183 lab=B4_B}
C {lab_pin.sym} 1460 1200 0 0 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1200 0 0 {name=M38 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 0 {name=l185 lab=B4_B}
C {lab_pin.sym} 1660 1200 0 0 {name=l186 lab=B4}
C {lab_pin.sym} 1700 1230 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 1700 1200 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l189 lab=X4}
C {lab_pin.sym} 0 1430 0 0 {name=l190 lab=VSS}
T {steering node} 40 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 1400 0 0 {name=CWB4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 240 1370 0 0 {name=l191 lab=B4_B}
C {lab_pin.sym} 240 1430 0 0 {name=l192 lab=VSS}
T {inverter output} 280 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1400 0 0 {name=M39 l=40u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1370 0 0 {name=l193 lab=XH}
C {lab_pin.sym} 460 1400 0 0 {name=l194 lab=VB}
C {lab_pin.sym} 500 1430 0 0 {name=l195 lab=XM}
C {lab_pin.sym} 500 1400 0 0 {name=l196 lab=VSS}
T {two units in series, half lsb} 520 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1400 0 0 {name=M40 l=40u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1370 0 0 {name=l197 lab=XM}
C {lab_pin.sym} 700 1400 0 0 {name=l198 lab=VB}
C {lab_pin.sym} 740 1430 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 740 1400 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1400 0 0 {name=M41 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1370 0 0 {name=l201 lab=S}
C {lab_pin.sym} 940 1400 0 0 {name=l202 lab=HALF}
C {lab_pin.sym} 980 1430 0 0 {name=l203 lab=XH}
C {lab_pin.sym} 980 1400 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1400 0 0 {name=M42 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 1180 1400 0 0 {name=l206 lab=HALF_B}
C {lab_pin.sym} 1220 1430 0 0 {name=l207 lab=XH}
C {lab_pin.sym} 1220 1400 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1400 0 0 {name=M43 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1370 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 1420 1400 0 0 {name=l210 lab=HALF}
C {lab_pin.sym} 1460 1430 0 0 {name=l211 lab=HALF_B}
C {lab_pin.sym} 1460 1400 0 0 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1400 0 0 {name=M44 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1370 0 0 {name=l213 lab=HALF_B}
C {lab_pin.sym} 1660 1400 0 0 {name=l214 lab=HALF}
C {lab_pin.sym} 1700 1430 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 1700 1400 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1600 0 0 {name=CWH model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l217 lab=XH}
C {lab_pin.sym} 0 1630 0 0 {name=l218 lab=VSS}
T {steering node} 40 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 1600 0 0 {name=CWHB model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 240 1570 0 0 {name=l219 lab=HALF_B}
C {lab_pin.sym} 240 1630 0 0 {name=l220 lab=VSS}
T {inverter output} 280 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 480 1600 0 0 {name=CWM model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 480 1570 0 0 {name=l221 lab=XM}
C {lab_pin.sym} 480 1630 0 0 {name=l222 lab=VSS}
T {series node} 520 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 1600 0 0 {name=CWP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 720 1570 0 0 {name=l223 lab=P}
C {lab_pin.sym} 720 1630 0 0 {name=l224 lab=VSS}
T {mirror node} 760 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 1600 0 0 {name=CWV model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 960 1570 0 0 {name=l225 lab=VB}
C {lab_pin.sym} 960 1630 0 0 {name=l226 lab=VSS}
T {30 um along the sinks} 1000 1640 0 0 0.2 0.2 {}
