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
C {lab_pin.sym} 20 -30 0 0 {name=l0 lab=P}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=VBN}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=NS1}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=VSS}
T {five units of m2 in series, ibias/5} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=M2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l4 lab=NS1}
C {lab_pin.sym} 220 0 0 0 {name=l5 lab=VBN}
C {lab_pin.sym} 260 30 0 0 {name=l6 lab=NS2}
C {lab_pin.sym} 260 0 0 0 {name=l7 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=M3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l8 lab=NS2}
C {lab_pin.sym} 460 0 0 0 {name=l9 lab=VBN}
C {lab_pin.sym} 500 30 0 0 {name=l10 lab=NS3}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=M4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l12 lab=NS3}
C {lab_pin.sym} 700 0 0 0 {name=l13 lab=VBN}
C {lab_pin.sym} 740 30 0 0 {name=l14 lab=NS4}
C {lab_pin.sym} 740 0 0 0 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=M5 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l16 lab=NS4}
C {lab_pin.sym} 940 0 0 0 {name=l17 lab=VBN}
C {lab_pin.sym} 980 30 0 0 {name=l18 lab=T0}
C {lab_pin.sym} 980 0 0 0 {name=l19 lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R1 w=0.5u l=36u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l20 lab=T0}
C {lab_pin.sym} 1200 30 0 0 {name=l21 lab=T1}
T {unit degeneration in series} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=R2 w=0.5u l=36u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l22 lab=T1}
C {lab_pin.sym} 1440 30 0 0 {name=l23 lab=T2}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=R3 w=0.5u l=36u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l24 lab=T2}
C {lab_pin.sym} 1680 30 0 0 {name=l25 lab=T3}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R4 w=0.5u l=36u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l26 lab=T3}
C {lab_pin.sym} 0 230 0 0 {name=l27 lab=T4}
C {sg13g2_pr/rppd.sym} 240 200 0 0 {name=R5 w=0.5u l=36u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 170 0 0 {name=l28 lab=T4}
C {lab_pin.sym} 240 230 0 0 {name=l29 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 200 0 0 {name=M6 l=4u w=5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 460 200 0 0 {name=l31 lab=P}
C {lab_pin.sym} 500 230 0 0 {name=l32 lab=P}
C {lab_pin.sym} 500 200 0 0 {name=l33 lab=VDD}
T {five pmos units, ibias/25 each} 520 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 200 0 0 {name=M7 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 700 200 0 0 {name=l35 lab=P}
C {lab_pin.sym} 740 230 0 0 {name=l36 lab=VB}
C {lab_pin.sym} 740 200 0 0 {name=l37 lab=VDD}
T {one unit, ibias/25 into the diode} 760 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 200 0 0 {name=M8 l=20u w=5u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l38 lab=VB}
C {lab_pin.sym} 940 200 0 0 {name=l39 lab=VB}
C {lab_pin.sym} 980 230 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 980 200 0 0 {name=l41 lab=VSS}
T {ten lsb units carry ibias/25} 1000 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=M9 l=1.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l43 lab=VBNC}
C {lab_pin.sym} 1220 230 0 0 {name=l44 lab=D}
C {lab_pin.sym} 1220 200 0 0 {name=l45 lab=VSS}
T {dump cascode holds d near s} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 200 0 0 {name=M10 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 170 0 0 {name=l46 lab=X0}
C {lab_pin.sym} 1420 200 0 0 {name=l47 lab=VB}
C {lab_pin.sym} 1460 230 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 1460 200 0 0 {name=l49 lab=VSS}
T {one lsb unit, 0.5u/20u} 1480 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 200 0 0 {name=M11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=l50 lab=S}
C {lab_pin.sym} 1660 200 0 0 {name=l51 lab=B0}
C {lab_pin.sym} 1700 230 0 0 {name=l52 lab=X0}
C {lab_pin.sym} 1700 200 0 0 {name=l53 lab=VSS}
T {steer to s} 1720 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l54 lab=D}
C {lab_pin.sym} -20 400 0 0 {name=l55 lab=B0_B}
C {lab_pin.sym} 20 430 0 0 {name=l56 lab=X0}
C {lab_pin.sym} 20 400 0 0 {name=l57 lab=VSS}
T {steer to the dump} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 400 0 0 {name=M13 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 220 400 0 0 {name=l59 lab=B0}
C {lab_pin.sym} 260 430 0 0 {name=l60 lab=B0_B}
C {lab_pin.sym} 260 400 0 0 {name=l61 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 400 0 0 {name=M14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l62 lab=B0_B}
C {lab_pin.sym} 460 400 0 0 {name=l63 lab=B0}
C {lab_pin.sym} 500 430 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 500 400 0 0 {name=l65 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 400 0 0 {name=M15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l66 lab=D}
C {lab_pin.sym} 700 400 0 0 {name=l67 lab=B0}
C {lab_pin.sym} 740 430 0 0 {name=l68 lab=D}
C {lab_pin.sym} 740 400 0 0 {name=l69 lab=VSS}
T {dummy on d, cancels the dump switch's kick} 760 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 400 0 0 {name=M16 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 0 {name=l74 lab=X1A}
C {lab_pin.sym} 1420 400 0 0 {name=l75 lab=VB}
C {lab_pin.sym} 1460 430 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 1460 400 0 0 {name=l77 lab=VSS}
T {bit 1 is two single units, each with its own switches} 1480 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 400 0 0 {name=M17 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=l78 lab=S}
C {lab_pin.sym} 1660 400 0 0 {name=l79 lab=B1}
C {lab_pin.sym} 1700 430 0 0 {name=l80 lab=X1A}
C {lab_pin.sym} 1700 400 0 0 {name=l81 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M18 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l82 lab=D}
C {lab_pin.sym} -20 600 0 0 {name=l83 lab=B1_B}
C {lab_pin.sym} 20 630 0 0 {name=l84 lab=X1A}
C {lab_pin.sym} 20 600 0 0 {name=l85 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 600 0 0 {name=M19 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 570 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 220 600 0 0 {name=l87 lab=B1}
C {lab_pin.sym} 260 630 0 0 {name=l88 lab=B1_B}
C {lab_pin.sym} 260 600 0 0 {name=l89 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 600 0 0 {name=M20 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l90 lab=B1_B}
C {lab_pin.sym} 460 600 0 0 {name=l91 lab=B1}
C {lab_pin.sym} 500 630 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 500 600 0 0 {name=l93 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 600 0 0 {name=M21 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l94 lab=D}
C {lab_pin.sym} 700 600 0 0 {name=l95 lab=B1}
C {lab_pin.sym} 740 630 0 0 {name=l96 lab=D}
C {lab_pin.sym} 740 600 0 0 {name=l97 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 600 0 0 {name=M22 l=20u w=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 570 0 0 {name=l102 lab=X2A}
C {lab_pin.sym} 1420 600 0 0 {name=l103 lab=VB}
C {lab_pin.sym} 1460 630 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 1460 600 0 0 {name=l105 lab=VSS}
T {bit 2 is two groups of 2 units} 1480 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 600 0 0 {name=M23 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=l106 lab=S}
C {lab_pin.sym} 1660 600 0 0 {name=l107 lab=B2}
C {lab_pin.sym} 1700 630 0 0 {name=l108 lab=X2A}
C {lab_pin.sym} 1700 600 0 0 {name=l109 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=M24 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l110 lab=D}
C {lab_pin.sym} -20 800 0 0 {name=l111 lab=B2_B}
C {lab_pin.sym} 20 830 0 0 {name=l112 lab=X2A}
C {lab_pin.sym} 20 800 0 0 {name=l113 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 800 0 0 {name=M25 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 770 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 220 800 0 0 {name=l115 lab=B2}
C {lab_pin.sym} 260 830 0 0 {name=l116 lab=B2_B}
C {lab_pin.sym} 260 800 0 0 {name=l117 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 800 0 0 {name=M26 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 770 0 0 {name=l118 lab=B2_B}
C {lab_pin.sym} 460 800 0 0 {name=l119 lab=B2}
C {lab_pin.sym} 500 830 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 500 800 0 0 {name=l121 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 800 0 0 {name=M27 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 0 {name=l122 lab=D}
C {lab_pin.sym} 700 800 0 0 {name=l123 lab=B2}
C {lab_pin.sym} 740 830 0 0 {name=l124 lab=D}
C {lab_pin.sym} 740 800 0 0 {name=l125 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 800 0 0 {name=M28 l=20u w=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 770 0 0 {name=l130 lab=X3A}
C {lab_pin.sym} 1420 800 0 0 {name=l131 lab=VB}
C {lab_pin.sym} 1460 830 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 1460 800 0 0 {name=l133 lab=VSS}
T {bit 3 is two groups of 4 units} 1480 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 800 0 0 {name=M29 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 770 0 0 {name=l134 lab=S}
C {lab_pin.sym} 1660 800 0 0 {name=l135 lab=B3}
C {lab_pin.sym} 1700 830 0 0 {name=l136 lab=X3A}
C {lab_pin.sym} 1700 800 0 0 {name=l137 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=M30 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l138 lab=D}
C {lab_pin.sym} -20 1000 0 0 {name=l139 lab=B3_B}
C {lab_pin.sym} 20 1030 0 0 {name=l140 lab=X3A}
C {lab_pin.sym} 20 1000 0 0 {name=l141 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1000 0 0 {name=M31 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 970 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 220 1000 0 0 {name=l143 lab=B3}
C {lab_pin.sym} 260 1030 0 0 {name=l144 lab=B3_B}
C {lab_pin.sym} 260 1000 0 0 {name=l145 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1000 0 0 {name=M32 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 970 0 0 {name=l146 lab=B3_B}
C {lab_pin.sym} 460 1000 0 0 {name=l147 lab=B3}
C {lab_pin.sym} 500 1030 0 0 {name=l148 lab=VSS}
C {lab_pin.sym} 500 1000 0 0 {name=l149 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1000 0 0 {name=M33 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 970 0 0 {name=l150 lab=D}
C {lab_pin.sym} 700 1000 0 0 {name=l151 lab=B3}
C {lab_pin.sym} 740 1030 0 0 {name=l152 lab=D}
C {lab_pin.sym} 740 1000 0 0 {name=l153 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1000 0 0 {name=M34 l=20u w=4u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 970 0 0 {name=l158 lab=X4A}
C {lab_pin.sym} 1420 1000 0 0 {name=l159 lab=VB}
C {lab_pin.sym} 1460 1030 0 0 {name=l160 lab=VSS}
C {lab_pin.sym} 1460 1000 0 0 {name=l161 lab=VSS}
T {bit 4 is two groups of 8 units, one in each half of the row, so each steering node stays short} 1480 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1000 0 0 {name=M35 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 970 0 0 {name=l162 lab=S}
C {lab_pin.sym} 1660 1000 0 0 {name=l163 lab=B4}
C {lab_pin.sym} 1700 1030 0 0 {name=l164 lab=X4A}
C {lab_pin.sym} 1700 1000 0 0 {name=l165 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=M36 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l166 lab=D}
C {lab_pin.sym} -20 1200 0 0 {name=l167 lab=B4_B}
C {lab_pin.sym} 20 1230 0 0 {name=l168 lab=X4A}
C {lab_pin.sym} 20 1200 0 0 {name=l169 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1200 0 0 {name=M37 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1170 0 0 {name=l170 lab=VDD}
C {lab_pin.sym} 220 1200 0 0 {name=l171 lab=B4}
C {lab_pin.sym} 260 1230 0 0 {name=l172 lab=B4_B}
C {lab_pin.sym} 260 1200 0 0 {name=l173 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1200 0 0 {name=M38 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1170 0 0 {name=l174 lab=B4_B}
C {lab_pin.sym} 460 1200 0 0 {name=l175 lab=B4}
C {lab_pin.sym} 500 1230 0 0 {name=l176 lab=VSS}
C {lab_pin.sym} 500 1200 0 0 {name=l177 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1200 0 0 {name=M39 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 0 {name=l178 lab=D}
C {lab_pin.sym} 700 1200 0 0 {name=l179 lab=B4}
C {lab_pin.sym} 740 1230 0 0 {name=l180 lab=D}
C {lab_pin.sym} 740 1200 0 0 {name=l181 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1200 0 0 {name=M40 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 0 {name=l186 lab=XH}
C {lab_pin.sym} 1420 1200 0 0 {name=l187 lab=VB}
C {lab_pin.sym} 1460 1230 0 0 {name=l188 lab=XM}
C {lab_pin.sym} 1460 1200 0 0 {name=l189 lab=VSS}
T {two units in series, half lsb} 1480 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1200 0 0 {name=M41 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 0 {name=l190 lab=XM}
C {lab_pin.sym} 1660 1200 0 0 {name=l191 lab=VB}
C {lab_pin.sym} 1700 1230 0 0 {name=l192 lab=VSS}
C {lab_pin.sym} 1700 1200 0 0 {name=l193 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=M42 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l194 lab=S}
C {lab_pin.sym} -20 1400 0 0 {name=l195 lab=HALF}
C {lab_pin.sym} 20 1430 0 0 {name=l196 lab=XH}
C {lab_pin.sym} 20 1400 0 0 {name=l197 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1400 0 0 {name=M43 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1370 0 0 {name=l198 lab=D}
C {lab_pin.sym} 220 1400 0 0 {name=l199 lab=HALF_B}
C {lab_pin.sym} 260 1430 0 0 {name=l200 lab=XH}
C {lab_pin.sym} 260 1400 0 0 {name=l201 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1400 0 0 {name=M44 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1370 0 0 {name=l202 lab=VDD}
C {lab_pin.sym} 460 1400 0 0 {name=l203 lab=HALF}
C {lab_pin.sym} 500 1430 0 0 {name=l204 lab=HALF_B}
C {lab_pin.sym} 500 1400 0 0 {name=l205 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1400 0 0 {name=M45 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1370 0 0 {name=l206 lab=HALF_B}
C {lab_pin.sym} 700 1400 0 0 {name=l207 lab=HALF}
C {lab_pin.sym} 740 1430 0 0 {name=l208 lab=VSS}
C {lab_pin.sym} 740 1400 0 0 {name=l209 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1400 0 0 {name=M46 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1370 0 0 {name=l210 lab=D}
C {lab_pin.sym} 940 1400 0 0 {name=l211 lab=HALF}
C {lab_pin.sym} 980 1430 0 0 {name=l212 lab=D}
C {lab_pin.sym} 980 1400 0 0 {name=l213 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=M47 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l301 lab=X1B}
C {lab_pin.sym} -20 1600 0 0 {name=l302 lab=VB}
C {lab_pin.sym} 20 1630 0 0 {name=l303 lab=VSS}
C {lab_pin.sym} 20 1600 0 0 {name=l304 lab=VSS}
T {bit 1's second unit} 40 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1600 0 0 {name=M48 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1570 0 0 {name=l305 lab=S}
C {lab_pin.sym} 220 1600 0 0 {name=l306 lab=B1}
C {lab_pin.sym} 260 1630 0 0 {name=l307 lab=X1B}
C {lab_pin.sym} 260 1600 0 0 {name=l308 lab=VSS}
T {each group has its own steering pair} 280 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1600 0 0 {name=M49 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1570 0 0 {name=l309 lab=D}
C {lab_pin.sym} 460 1600 0 0 {name=l310 lab=B1_B}
C {lab_pin.sym} 500 1630 0 0 {name=l311 lab=X1B}
C {lab_pin.sym} 500 1600 0 0 {name=l312 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1600 0 0 {name=M50 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1570 0 0 {name=l313 lab=D}
C {lab_pin.sym} 700 1600 0 0 {name=l314 lab=B1}
C {lab_pin.sym} 740 1630 0 0 {name=l315 lab=D}
C {lab_pin.sym} 740 1600 0 0 {name=l316 lab=VSS}
T {a dummy for each dump switch} 760 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=M51 l=20u w=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l317 lab=X2B}
C {lab_pin.sym} -20 1800 0 0 {name=l318 lab=VB}
C {lab_pin.sym} 20 1830 0 0 {name=l319 lab=VSS}
C {lab_pin.sym} 20 1800 0 0 {name=l320 lab=VSS}
T {bit 2's second group} 40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1800 0 0 {name=M52 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1770 0 0 {name=l321 lab=S}
C {lab_pin.sym} 220 1800 0 0 {name=l322 lab=B2}
C {lab_pin.sym} 260 1830 0 0 {name=l323 lab=X2B}
C {lab_pin.sym} 260 1800 0 0 {name=l324 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1800 0 0 {name=M53 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1770 0 0 {name=l325 lab=D}
C {lab_pin.sym} 460 1800 0 0 {name=l326 lab=B2_B}
C {lab_pin.sym} 500 1830 0 0 {name=l327 lab=X2B}
C {lab_pin.sym} 500 1800 0 0 {name=l328 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1800 0 0 {name=M54 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1770 0 0 {name=l329 lab=D}
C {lab_pin.sym} 700 1800 0 0 {name=l330 lab=B2}
C {lab_pin.sym} 740 1830 0 0 {name=l331 lab=D}
C {lab_pin.sym} 740 1800 0 0 {name=l332 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=M55 l=20u w=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l333 lab=X3B}
C {lab_pin.sym} -20 2000 0 0 {name=l334 lab=VB}
C {lab_pin.sym} 20 2030 0 0 {name=l335 lab=VSS}
C {lab_pin.sym} 20 2000 0 0 {name=l336 lab=VSS}
T {bit 3's second group} 40 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 2000 0 0 {name=M56 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1970 0 0 {name=l337 lab=S}
C {lab_pin.sym} 220 2000 0 0 {name=l338 lab=B3}
C {lab_pin.sym} 260 2030 0 0 {name=l339 lab=X3B}
C {lab_pin.sym} 260 2000 0 0 {name=l340 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 2000 0 0 {name=M57 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1970 0 0 {name=l341 lab=D}
C {lab_pin.sym} 460 2000 0 0 {name=l342 lab=B3_B}
C {lab_pin.sym} 500 2030 0 0 {name=l343 lab=X3B}
C {lab_pin.sym} 500 2000 0 0 {name=l344 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2000 0 0 {name=M58 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1970 0 0 {name=l345 lab=D}
C {lab_pin.sym} 700 2000 0 0 {name=l346 lab=B3}
C {lab_pin.sym} 740 2030 0 0 {name=l347 lab=D}
C {lab_pin.sym} 740 2000 0 0 {name=l348 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2200 0 0 {name=M59 l=20u w=4u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l349 lab=X4B}
C {lab_pin.sym} -20 2200 0 0 {name=l350 lab=VB}
C {lab_pin.sym} 20 2230 0 0 {name=l351 lab=VSS}
C {lab_pin.sym} 20 2200 0 0 {name=l352 lab=VSS}
T {bit 4's second group} 40 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 2200 0 0 {name=M60 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 2170 0 0 {name=l353 lab=S}
C {lab_pin.sym} 220 2200 0 0 {name=l354 lab=B4}
C {lab_pin.sym} 260 2230 0 0 {name=l355 lab=X4B}
C {lab_pin.sym} 260 2200 0 0 {name=l356 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 2200 0 0 {name=M61 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2170 0 0 {name=l357 lab=D}
C {lab_pin.sym} 460 2200 0 0 {name=l358 lab=B4_B}
C {lab_pin.sym} 500 2230 0 0 {name=l359 lab=X4B}
C {lab_pin.sym} 500 2200 0 0 {name=l360 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2200 0 0 {name=M62 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2170 0 0 {name=l361 lab=D}
C {lab_pin.sym} 700 2200 0 0 {name=l362 lab=B4}
C {lab_pin.sym} 740 2230 0 0 {name=l363 lab=D}
C {lab_pin.sym} 740 2200 0 0 {name=l364 lab=VSS}
