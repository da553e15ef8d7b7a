v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 20 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 40 0 0 {name=p3 lab=PD}
C {iopin.sym} -400 60 0 0 {name=p4 lab=GP}
C {iopin.sym} -400 80 0 0 {name=p5 lab=D9}
C {iopin.sym} -400 100 0 0 {name=p6 lab=S2}
C {ipin.sym} -400 120 0 0 {name=p7 lab=VCG}
C {ipin.sym} -400 140 0 0 {name=p8 lab=VBPC}
C {ipin.sym} -400 160 0 0 {name=p9 lab=VBNC}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MCG l=0.45u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=GP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VCG}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=PD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {near weak inversion, shortest gate} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M7 l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=D9}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=VBPC}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=GP}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
T {low vsg leaves m9 0.3 v} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M3 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=PD}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=VBNC}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=S2}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {shared drain keeps pd small} 340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MCAP l=8u w=54u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l15 lab=VCG}
C {lab_pin.sym} 820 -30 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l18 lab=VSS}
T {2 pf holds vcg, from the lag and swing runs} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MCBP l=7u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l42 lab=VBPC}
C {lab_pin.sym} 1020 30 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l44 lab=VDD}
T {0.25 pf holds vbpc against the reset kick of a bright n10} 940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MCBN l=7u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l46 lab=VBNC}
C {lab_pin.sym} 1220 30 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l48 lab=VSS}
T {0.25 pf holds vbnc} 1140 45 0 0 0.2 0.2 {}
