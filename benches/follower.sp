follower return after a saturated frame, gain, vgs and power
.include operating_point.spice
.include ../build/netlist/follower.spice
.include ../build/netlist/branch_10f.spice
.include ../build/netlist/bias.spice

* supplies
VDD vdd 0 {vdd}
VDDF vddf 0 {vdd}
VRST vrst0 0 1.1
RVRST vrst0 vrst 100

* bias references as the bias cell builds them
IREF vdd vbn {ibias}
XMREF vbn vbn sref 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
XRREF sref 0 0 rppd w=0.5u l=36u m=1 b=0
IBF vdd vbf {0.4*ibias}
XMBF vbf vbf 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
CBF vbf 0 100f
* cascode and gate biases from a bias cell of the bench's own, fed the same IBIAS
iibiasc vdd ibiasc {ibias}
xbiasc vdd 0 ibiasc vbnc_unit vbnc vbpc vcgc vbfc bias

* mirror copies feeding the branch
IP vpd 0 {ibias}
XMPD vpd vpd vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XMP10 d vpd vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XMN6 s vbn s6 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
XRN6 s6 0 0 rppd w=0.5u l=36u m=1 b=0

* reset 3 ns from 1 ns in each 50 ns frame
VRS rst0 0 pulse(0 {vdd} 1n 0.2n 0.2n 2.8n 50n)
RRS rst0 rst 1k

* the branch node starts 2.2 v above vrst after a saturated frame
XB vdd 0 d s n vbpc vbnc vrst rst branch_10f
XF vddf 0 n out vbf rst follower
CL out 0 110f
.ic v(n)=3.3

* second copy with a bench input for the small-signal figures
VG g0 0 1.1
RG g0 g 1k
XFG vdd 0 g outg vbf 0 follower
CLG outg 0 110f

.control
set num_threads=1

* the small-signal sweep runs first: started from the transient's last state, the DC solver settled
* the isolbox follower's output at VDD
save v(g) v(outg)
dc VG 1.05 1.15 0.05
let gain = (v(outg)[2] - v(outg)[0]) / (v(g)[2] - v(g)[0])
let vgs_v = v(g)[1] - v(outg)[1]
print gain vgs_v

save v(out) v(n) v(vdd) i(vddf)
tran 20p 101n
meas tran out_fall find v(out) at=4n
meas tran out_settled find v(out) at=54n
meas tran n_fall find v(n) at=4n
meas tran i_frame avg i(vddf) from=51n to=101n
meas tran v_supply avg v(vdd) from=51n to=101n
let return_mv = abs(out_fall - out_settled) * 1000
let power_uw = -i_frame * v_supply * 1e6
print return_mv power_uw
wrdata follower_wave.txt v(n) v(out)
.endc
.end
