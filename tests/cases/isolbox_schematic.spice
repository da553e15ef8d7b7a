.subckt follower VDD VSS IN OUT VBF RST
XM1 VDD IN OUT OUT sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1
XD1 OUT VDD VSS isolbox l=5.48u w=6.12u
.ends
.subckt twopin VDD OUT
XD1 OUT VDD isolbox l=5.48u w=6.12u
.ends
