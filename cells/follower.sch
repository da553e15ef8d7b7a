v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=IN}
C {opin.sym} -400 -340 0 0 {name=p3 lab=OUT}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=VBF}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=RST}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=OUT}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=OUT}
T {body on its source in the isolbox, gain 0.974 flat to 0.3 %, vgs 0.69 v at ss_cold} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=OUT}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=VBF}
C {lab_pin.sym} 260 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=VSS}
T {copy of the vbf reference, 0.4 ibias, saturated at the 0.41 v dark level of ss_cold} 280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=RST}
C {lab_pin.sym} 500 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=VSS}
T {about 90 ua at the reset level} 520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 720 0 0 0 {name=D1 model=isolbox l=5.48u w=6.12u spiceprefix=X}
C {lab_pin.sym} 720 -60 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 720 0 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 720 60 0 0 {name=l15 lab=VSS}
T {m1's p-well over nbulay, ring at vdd; size as drawn, about 12 ff from out to vdd} 760 40 0 0 0.2 0.2 {}
