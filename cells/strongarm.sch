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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MS1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=STROBEB}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=STROBE}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {strobe inverter, small pull-up, only the reset edge uses it} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MS2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=STROBEB}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=STROBE}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MT l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 540 30 0 0 {name=l10 lab=TAIL}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=STROBEB}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VDD}
T {limited tail, pair gain before latch} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=MB l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=TAIL}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=BOOSTB}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VDD}
T {boost tail after the integration phase, small, since it keeps charging after the decision} 820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MD1 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1060 30 0 0 {name=l18 lab=DELAY}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=STROBEB}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VDD}
T {delay for the boost tail} 1080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MD2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=DELAY}
C {lab_pin.sym} 1320 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=STROBEB}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=MD3 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 20 190 0 0 {name=l26 lab=BOOSTB}
C {lab_pin.sym} -20 160 0 0 {name=l27 lab=DELAY}
C {lab_pin.sym} 20 160 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 160 0 0 {name=MD4 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 130 0 0 {name=l29 lab=BOOSTB}
C {lab_pin.sym} 280 190 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 240 160 0 0 {name=l31 lab=DELAY}
C {lab_pin.sym} 280 160 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 160 0 0 {name=M1 l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 130 0 0 {name=l33 lab=TAIL}
C {lab_pin.sym} 540 190 0 0 {name=l34 lab=DP}
C {lab_pin.sym} 500 160 0 0 {name=l35 lab=INP}
C {lab_pin.sym} 540 160 0 0 {name=l36 lab=VDD}
T {8 um2 pair, moderate gm/id} 560 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 160 0 0 {name=M2 l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 130 0 0 {name=l37 lab=TAIL}
C {lab_pin.sym} 800 190 0 0 {name=l38 lab=DN}
C {lab_pin.sym} 760 160 0 0 {name=l39 lab=INN}
C {lab_pin.sym} 800 160 0 0 {name=l40 lab=VDD}
T {8 um2 pair, moderate gm/id} 820 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 160 0 0 {name=M3 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 0 {name=l41 lab=DP}
C {lab_pin.sym} 1060 190 0 0 {name=l42 lab=XP}
C {lab_pin.sym} 1020 160 0 0 {name=l43 lab=XN}
C {lab_pin.sym} 1060 160 0 0 {name=l44 lab=VDD}
T {pmos latch half} 1080 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 160 0 0 {name=M4 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 130 0 0 {name=l45 lab=DN}
C {lab_pin.sym} 1320 190 0 0 {name=l46 lab=XN}
C {lab_pin.sym} 1280 160 0 0 {name=l47 lab=XP}
C {lab_pin.sym} 1320 160 0 0 {name=l48 lab=VDD}
T {pmos latch half} 1340 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=M5 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l49 lab=XP}
C {lab_pin.sym} 20 350 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} -20 320 0 0 {name=l51 lab=XN}
C {lab_pin.sym} 20 320 0 0 {name=l52 lab=VSS}
T {nmos latch half, gm for regeneration} 40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 320 0 0 {name=M6 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 290 0 0 {name=l53 lab=XN}
C {lab_pin.sym} 280 350 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 240 320 0 0 {name=l55 lab=XP}
C {lab_pin.sym} 280 320 0 0 {name=l56 lab=VSS}
T {nmos latch half, gm for regeneration} 300 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 320 0 0 {name=MR1 l=0.45u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l57 lab=DP}
C {lab_pin.sym} 540 350 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 500 320 0 0 {name=l59 lab=STROBEB}
C {lab_pin.sym} 540 320 0 0 {name=l60 lab=VSS}
T {reset to vss} 560 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 320 0 0 {name=MR2 l=0.45u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l61 lab=DN}
C {lab_pin.sym} 800 350 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 760 320 0 0 {name=l63 lab=STROBEB}
C {lab_pin.sym} 800 320 0 0 {name=l64 lab=VSS}
T {reset to vss} 820 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 320 0 0 {name=MR3 l=0.45u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l65 lab=XP}
C {lab_pin.sym} 1060 350 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1020 320 0 0 {name=l67 lab=STROBEB}
C {lab_pin.sym} 1060 320 0 0 {name=l68 lab=VSS}
T {reset to vss} 1080 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 320 0 0 {name=MR4 l=0.45u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 290 0 0 {name=l69 lab=XN}
C {lab_pin.sym} 1320 350 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1280 320 0 0 {name=l71 lab=STROBEB}
C {lab_pin.sym} 1320 320 0 0 {name=l72 lab=VSS}
T {reset to vss} 1340 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MSP l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 20 510 0 0 {name=l74 lab=SETB}
C {lab_pin.sym} -20 480 0 0 {name=l75 lab=STROBE}
C {lab_pin.sym} 20 480 0 0 {name=l76 lab=VDD}
T {precharged high while strobe is low} 40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 480 0 0 {name=MSD l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 450 0 0 {name=l77 lab=SETB}
C {lab_pin.sym} 280 510 0 0 {name=l78 lab=XP}
C {lab_pin.sym} 240 480 0 0 {name=l79 lab=XN}
C {lab_pin.sym} 280 480 0 0 {name=l80 lab=VSS}
T {on only once xn leads xp} 300 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 480 0 0 {name=MRP l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 540 510 0 0 {name=l82 lab=RESETB}
C {lab_pin.sym} 500 480 0 0 {name=l83 lab=STROBE}
C {lab_pin.sym} 540 480 0 0 {name=l84 lab=VDD}
T {precharged high while strobe is low} 560 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 480 0 0 {name=MRD l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 450 0 0 {name=l85 lab=RESETB}
C {lab_pin.sym} 800 510 0 0 {name=l86 lab=XN}
C {lab_pin.sym} 760 480 0 0 {name=l87 lab=XP}
C {lab_pin.sym} 800 480 0 0 {name=l88 lab=VSS}
T {on only once xp leads xn} 820 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 480 0 0 {name=MSN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 0 {name=l89 lab=SET}
C {lab_pin.sym} 1060 510 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1020 480 0 0 {name=l91 lab=STROBEB}
C {lab_pin.sym} 1060 480 0 0 {name=l92 lab=VSS}
T {discharged while strobe is low} 1080 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 480 0 0 {name=MSU l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 450 0 0 {name=l93 lab=XN}
C {lab_pin.sym} 1320 510 0 0 {name=l94 lab=SET}
C {lab_pin.sym} 1280 480 0 0 {name=l95 lab=XP}
C {lab_pin.sym} 1320 480 0 0 {name=l96 lab=VDD}
T {on only once xp leads xn} 1340 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=MRN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l97 lab=RESET}
C {lab_pin.sym} 20 670 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} -20 640 0 0 {name=l99 lab=STROBEB}
C {lab_pin.sym} 20 640 0 0 {name=l100 lab=VSS}
T {discharged while strobe is low} 40 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 640 0 0 {name=MRU l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 610 0 0 {name=l101 lab=XP}
C {lab_pin.sym} 280 670 0 0 {name=l102 lab=RESET}
C {lab_pin.sym} 240 640 0 0 {name=l103 lab=XN}
C {lab_pin.sym} 280 640 0 0 {name=l104 lab=VDD}
T {on only once xn leads xp} 300 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 640 0 0 {name=MQP l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 610 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 540 670 0 0 {name=l106 lab=Q}
C {lab_pin.sym} 500 640 0 0 {name=l107 lab=SETB}
C {lab_pin.sym} 540 640 0 0 {name=l108 lab=VDD}
T {sets q in one stage} 560 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 640 0 0 {name=MQN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 610 0 0 {name=l109 lab=Q}
C {lab_pin.sym} 800 670 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 760 640 0 0 {name=l111 lab=RESET}
C {lab_pin.sym} 800 640 0 0 {name=l112 lab=VSS}
T {clears q in one stage, level_down needs q low} 820 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 640 0 0 {name=MBP l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 610 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1060 670 0 0 {name=l114 lab=QB}
C {lab_pin.sym} 1020 640 0 0 {name=l115 lab=RESETB}
C {lab_pin.sym} 1060 640 0 0 {name=l116 lab=VDD}
T {mirror of the q drivers} 1080 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 640 0 0 {name=MBN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 610 0 0 {name=l117 lab=QB}
C {lab_pin.sym} 1320 670 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 1280 640 0 0 {name=l119 lab=SET}
C {lab_pin.sym} 1320 640 0 0 {name=l120 lab=VSS}
T {mirror of the q drivers} 1340 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MK1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 20 830 0 0 {name=l122 lab=QB}
C {lab_pin.sym} -20 800 0 0 {name=l123 lab=Q}
C {lab_pin.sym} 20 800 0 0 {name=l124 lab=VDD}
T {weak keeper, long channel} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 800 0 0 {name=MK2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l125 lab=QB}
C {lab_pin.sym} 280 830 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 240 800 0 0 {name=l127 lab=Q}
C {lab_pin.sym} 280 800 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 800 0 0 {name=MK3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 540 830 0 0 {name=l130 lab=Q}
C {lab_pin.sym} 500 800 0 0 {name=l131 lab=QB}
C {lab_pin.sym} 540 800 0 0 {name=l132 lab=VDD}
T {weak keeper, long channel} 560 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 800 0 0 {name=MK4 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l133 lab=Q}
C {lab_pin.sym} 800 830 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 760 800 0 0 {name=l135 lab=QB}
C {lab_pin.sym} 800 800 0 0 {name=l136 lab=VSS}
