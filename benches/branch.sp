branch_10f reset settling, release pedestal and node capacitance
.include operating_point.spice
.include ../build/netlist/branch_10f.spice
.include ../build/netlist/follower.spice
.include ../build/netlist/bias.spice

* supplies
VDD vdd 0 {vdd}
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
* the copy's gate is buffered, so the kick that the copy's recovery from
* triode gives a real mirror gate node is not charged to the branch
XMPD vpd vpd vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
EPG vpg 0 vpd 0 1
XMP10 d vpg vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
XMN6 s vbn s6 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
XRN6 s6 0 0 rppd w=0.5u l=36u m=1 b=0

* known signal current in the second frame only
ISIG vdd d pwl(0 0 58n 0 59n 400n 98n 400n 99n 0)

* reset 3 ns from 1 ns in each 50 ns frame
VRS rst0 0 pulse(0 {vdd} 1n 0.2n 0.2n 2.8n 50n)
RRS rst0 rst 1k

* the first frame resets from 2.2 v above vrst, the second from a dark frame
XB vdd 0 d s n vbpc vbnc vrst rst branch_10f
XF vdd 0 n out vbf rst follower
CL out 0 110f
.ic v(n)=3.3

.control
set num_threads=1
save v(n) v(vrst) v(out)
tran 20p 100n
meas tran n_end1 find v(n) at=4n
meas tran n_end2 find v(n) at=54n
meas tran n_rel2 find v(n) at=57.5n
meas tran dark_a find v(n) at=15n
meas tran dark_b find v(n) at=45n
meas tran light_a find v(n) at=65n
meas tran light_b find v(n) at=95n
meas tran vrst_end find v(vrst) at=54n
let dark_slope = (dark_b - dark_a) / 30n
let light_slope = (light_b - light_a) / 30n
let cnode_ff = 400n / (light_slope - dark_slope) * 1e15
let reset_mv = abs(n_end1 - n_end2) * 1000
let pedestal_mv = abs(n_rel2 - n_end2 - dark_slope * 3.5n) * 1000
let offset_mv = abs(n_end2 - vrst_end) * 1000
print reset_mv pedestal_mv offset_mv cnode_ff
.endc
.end
