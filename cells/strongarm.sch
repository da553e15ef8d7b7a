v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=INP}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=INN}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=STROBE}
C {opin.sym} -400 -300 0 0 {name=p5 lab=Q}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MS1 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=STROBE}
C {lab_pin.sym} 20 30 0 0 {name=l8 lab=STROBEB}
C {lab_pin.sym} 20 0 0 0 {name=l9 lab=VDD}
T {strobe inverter, drives tail and resets} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MS2 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l10 lab=STROBEB}
C {lab_pin.sym} 240 0 0 0 {name=l11 lab=STROBE}
C {lab_pin.sym} 280 30 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l13 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MT l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l15 lab=STROBEB}
C {lab_pin.sym} 540 30 0 0 {name=l16 lab=TAIL}
C {lab_pin.sym} 540 0 0 0 {name=l17 lab=VDD}
T {tail, on while strobe is high} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=M1 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l18 lab=TAIL}
C {lab_pin.sym} 760 0 0 0 {name=l19 lab=INP}
C {lab_pin.sym} 800 30 0 0 {name=l20 lab=DP}
C {lab_pin.sym} 800 0 0 0 {name=l21 lab=VDD}
T {pair area sets the offset sigma} 820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=M2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l22 lab=TAIL}
C {lab_pin.sym} 1020 0 0 0 {name=l23 lab=INN}
C {lab_pin.sym} 1060 30 0 0 {name=l24 lab=DN}
C {lab_pin.sym} 1060 0 0 0 {name=l25 lab=VDD}
T {pair area sets the offset sigma} 1080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=M3 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l26 lab=DP}
C {lab_pin.sym} 1280 0 0 0 {name=l27 lab=XN}
C {lab_pin.sym} 1320 30 0 0 {name=l28 lab=XP}
C {lab_pin.sym} 1320 0 0 0 {name=l29 lab=VDD}
T {pmos latch half} 1340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=M4 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l30 lab=DN}
C {lab_pin.sym} -20 160 0 0 {name=l31 lab=XP}
C {lab_pin.sym} 20 190 0 0 {name=l32 lab=XN}
C {lab_pin.sym} 20 160 0 0 {name=l33 lab=VDD}
T {pmos latch half} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 160 0 0 {name=M5 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 130 0 0 {name=l34 lab=XP}
C {lab_pin.sym} 240 160 0 0 {name=l35 lab=XN}
C {lab_pin.sym} 280 190 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 280 160 0 0 {name=l37 lab=VSS}
T {nmos latch half} 300 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 160 0 0 {name=M6 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 130 0 0 {name=l38 lab=XN}
C {lab_pin.sym} 500 160 0 0 {name=l39 lab=XP}
C {lab_pin.sym} 540 190 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 540 160 0 0 {name=l41 lab=VSS}
T {nmos latch half} 560 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 160 0 0 {name=MR1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 130 0 0 {name=l42 lab=DP}
C {lab_pin.sym} 760 160 0 0 {name=l43 lab=STROBEB}
C {lab_pin.sym} 800 190 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 800 160 0 0 {name=l45 lab=VSS}
T {reset to vss} 820 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 160 0 0 {name=MR2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 0 {name=l46 lab=DN}
C {lab_pin.sym} 1020 160 0 0 {name=l47 lab=STROBEB}
C {lab_pin.sym} 1060 190 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 1060 160 0 0 {name=l49 lab=VSS}
T {reset to vss} 1080 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 160 0 0 {name=MR3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 130 0 0 {name=l50 lab=XP}
C {lab_pin.sym} 1280 160 0 0 {name=l51 lab=STROBEB}
C {lab_pin.sym} 1320 190 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 1320 160 0 0 {name=l53 lab=VSS}
T {reset to vss} 1340 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=MR4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l54 lab=XN}
C {lab_pin.sym} -20 320 0 0 {name=l55 lab=STROBEB}
C {lab_pin.sym} 20 350 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 20 320 0 0 {name=l57 lab=VSS}
T {reset to vss} 40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 320 0 0 {name=MI1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 290 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 240 320 0 0 {name=l59 lab=XN}
C {lab_pin.sym} 280 350 0 0 {name=l60 lab=SETB}
C {lab_pin.sym} 280 320 0 0 {name=l61 lab=VDD}
T {threshold above the common rise} 300 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 320 0 0 {name=MI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l62 lab=SETB}
C {lab_pin.sym} 500 320 0 0 {name=l63 lab=XN}
C {lab_pin.sym} 540 350 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 540 320 0 0 {name=l65 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 320 0 0 {name=MI3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 760 320 0 0 {name=l67 lab=XP}
C {lab_pin.sym} 800 350 0 0 {name=l68 lab=RESETB}
C {lab_pin.sym} 800 320 0 0 {name=l69 lab=VDD}
T {threshold above the common rise} 820 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 320 0 0 {name=MI4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l70 lab=RESETB}
C {lab_pin.sym} 1020 320 0 0 {name=l71 lab=XP}
C {lab_pin.sym} 1060 350 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 1060 320 0 0 {name=l73 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 320 0 0 {name=ML1 l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 290 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 1280 320 0 0 {name=l75 lab=SETB}
C {lab_pin.sym} 1320 350 0 0 {name=l76 lab=Q}
C {lab_pin.sym} 1320 320 0 0 {name=l77 lab=VDD}
T {nand latch holds the decision} 1340 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=ML2 l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l79 lab=QB}
C {lab_pin.sym} 20 510 0 0 {name=l80 lab=Q}
C {lab_pin.sym} 20 480 0 0 {name=l81 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 480 0 0 {name=ML3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 450 0 0 {name=l82 lab=Q}
C {lab_pin.sym} 240 480 0 0 {name=l83 lab=SETB}
C {lab_pin.sym} 280 510 0 0 {name=l84 lab=NQ}
C {lab_pin.sym} 280 480 0 0 {name=l85 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 480 0 0 {name=ML4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 0 {name=l86 lab=NQ}
C {lab_pin.sym} 500 480 0 0 {name=l87 lab=QB}
C {lab_pin.sym} 540 510 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 540 480 0 0 {name=l89 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 480 0 0 {name=ML5 l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 450 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 760 480 0 0 {name=l91 lab=RESETB}
C {lab_pin.sym} 800 510 0 0 {name=l92 lab=QB}
C {lab_pin.sym} 800 480 0 0 {name=l93 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 480 0 0 {name=ML6 l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 1020 480 0 0 {name=l95 lab=Q}
C {lab_pin.sym} 1060 510 0 0 {name=l96 lab=QB}
C {lab_pin.sym} 1060 480 0 0 {name=l97 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 480 0 0 {name=ML7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 450 0 0 {name=l98 lab=QB}
C {lab_pin.sym} 1280 480 0 0 {name=l99 lab=RESETB}
C {lab_pin.sym} 1320 510 0 0 {name=l100 lab=NQB}
C {lab_pin.sym} 1320 480 0 0 {name=l101 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=ML8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l102 lab=NQB}
C {lab_pin.sym} -20 640 0 0 {name=l103 lab=Q}
C {lab_pin.sym} 20 670 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 20 640 0 0 {name=l105 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 260 640 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 610 0 0 {name=l106 lab=STROBEB}
C {lab_pin.sym} 260 670 0 0 {name=l107 lab=VSS}
T {about 20 um, tail and resets} 300 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 640 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 520 610 0 0 {name=l108 lab=TAIL}
C {lab_pin.sym} 520 670 0 0 {name=l109 lab=VSS}
T {about 10 um} 560 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 640 0 0 {name=CW3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 780 610 0 0 {name=l110 lab=DP}
C {lab_pin.sym} 780 670 0 0 {name=l111 lab=VSS}
T {about 5 um} 820 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 640 0 0 {name=CW4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1040 610 0 0 {name=l112 lab=DN}
C {lab_pin.sym} 1040 670 0 0 {name=l113 lab=VSS}
T {about 5 um} 1080 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 640 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1300 610 0 0 {name=l114 lab=XP}
C {lab_pin.sym} 1300 670 0 0 {name=l115 lab=VSS}
T {about 10 um} 1340 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l116 lab=XN}
C {lab_pin.sym} 0 830 0 0 {name=l117 lab=VSS}
T {about 10 um} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 800 0 0 {name=CW7 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 260 770 0 0 {name=l118 lab=SETB}
C {lab_pin.sym} 260 830 0 0 {name=l119 lab=VSS}
T {about 5 um} 300 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 800 0 0 {name=CW8 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l120 lab=RESETB}
C {lab_pin.sym} 520 830 0 0 {name=l121 lab=VSS}
T {about 5 um} 560 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 800 0 0 {name=CW9 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 780 770 0 0 {name=l122 lab=NQ}
C {lab_pin.sym} 780 830 0 0 {name=l123 lab=VSS}
T {about 5 um} 820 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 800 0 0 {name=CW10 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1040 770 0 0 {name=l124 lab=NQB}
C {lab_pin.sym} 1040 830 0 0 {name=l125 lab=VSS}
T {about 5 um} 1080 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 800 0 0 {name=CW11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1300 770 0 0 {name=l126 lab=QB}
C {lab_pin.sym} 1300 830 0 0 {name=l127 lab=VSS}
T {about 10 um} 1340 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 960 0 0 {name=CW12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l128 lab=Q}
C {lab_pin.sym} 0 990 0 0 {name=l129 lab=VSS}
T {about 10 um to the port} 40 1000 0 0 0.2 0.2 {}
