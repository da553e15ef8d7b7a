v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=D}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=S}
C {iopin.sym} -400 -320 0 0 {name=p4 lab=N}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=VBPC}
C {ipin.sym} -400 -280 0 0 {name=p6 lab=VBNC}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=VRST}
C {ipin.sym} -400 -240 0 0 {name=p8 lab=RST}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M8 l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=D}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBPC}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=N}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {vdsat near 0.16 v at quarter current} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=M5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=N}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=VBNC}
C {lab_pin.sym} 260 30 0 0 {name=l7 lab=S}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=VSS}
T {s near 0.7 v at vbnc 1.6 v at quarter current} 280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C1 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l9 lab=N}
C {lab_pin.sym} 480 30 0 0 {name=l10 lab=VSS}
T {50 ff with fringe, 1.5 ff/um2} 520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l11 lab=N}
C {lab_pin.sym} 700 0 0 0 {name=l12 lab=RST}
C {lab_pin.sym} 740 30 0 0 {name=l13 lab=VRST}
C {lab_pin.sym} 740 0 0 0 {name=l14 lab=VSS}
T {tau under 0.2 ns, small injection} 760 40 0 0 0.2 0.2 {}
