branch_100f alone: N100 node capacitance from a known current, with a follower input device on N
.include ../build/netlist/branch_100f.spice
.include operating_point.spice

* supplies
VDD vdd 0 {vdd}
VRST vrst0 0 1.1
RVRST vrst0 vrst 100

* cascode biases as the bias cell gives them at tt and 6 uA, through its output resistance
vvbpc vbpc_s 0 {vdd-1.31}
rvbpc vbpc_s vbpc 10k
cvbpc vbpc 0 250f
vvbnc vbnc_s 0 1.54
rvbnc vbnc_s vbnc 10k
cvbnc vbnc 0 250f

* quarter mirror copies feeding the branch, as M10B and M6B give it, the pmos gate buffered
IREF vdd vbn {ibias}
XMREF vbn vbn sref 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
XRREF sref 0 0 rppd w=0.5u l=36u m=1 b=0
IP vpd 0 {ibias}
XMPD vpd vpd vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=1
EPG vpg 0 vpd 0 1
XMP d vpg vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
XMN s vbn sn 0 sg13_hv_nmos w=0.5u l=4u ng=1 m=1
XRN sn 0 0 rppd w=0.5u l=144u m=1 b=0

* the follower's input device at its schematic size, with its 0.4 IBIAS sink and output load,
* since its gate is part of the node that the pixel integrates on
XMF vdd n out 0 sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1
IF out 0 {0.4*ibias}
CL out 0 110f

* a quarter of 16 uA of light in the second frame only, about 1.2 V over the window
.param isig={16u/4}
.csparam isig={isig}
ISIG vdd d pwl(0 0 58n 0 59n {isig} 98n {isig} 99n 0)

* reset 3 ns from 1 ns in each 50 ns frame
VRS rst0 0 pulse(0 {vdd} 1n 0.2n 0.2n 2.8n 50n)
RRS rst0 rst 1k

XB vdd 0 d s n vbpc vbnc vrst rst branch_100f
.ic v(n)=1.1

.control
set num_threads=1
save v(n)
tran 20p 100n
meas tran dark_a find v(n) at=15n
meas tran dark_b find v(n) at=45n
meas tran light_a find v(n) at=63n
meas tran light_m find v(n) at=79n
meas tran light_b find v(n) at=95n
let dark_slope = (dark_b - dark_a) / 30n
let early_slope = (light_m - light_a) / 16n
let late_slope = (light_b - light_m) / 16n

* the node is non-linear, so the larger of the two halves of the light window is judged
let cnode_early = isig / (early_slope - dark_slope) * 1e15
let cnode_late = isig / (late_slope - dark_slope) * 1e15
let cnode_ff = cnode_early
if cnode_late > cnode_early
  let cnode_ff = cnode_late
end
print cnode_early cnode_late cnode_ff
.endc
.end
