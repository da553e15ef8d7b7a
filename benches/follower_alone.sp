follower alone: small-signal gain at the reset level and its spread over the branch node's span
.include ../build/netlist/follower.spice
.include operating_point.spice

VDD vdd 0 {vdd}

* sink gate from a 0.4 ibias diode, as the bias cell builds vbf
IBF vdd vbf {0.4*ibias}
XMBF vbf vbf 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
CBF vbf 0 100f

* gate through its switch resistance, reset sink off, the comparator's load
VG g0 0 1.1
RG g0 g 1k
XF vdd 0 g out vbf 0 follower
CL out 0 110f

* the span runs from the reset level to 2.6 V, near the top of N10 at ss_cold; with the body on the
* source the gain barely moves over it, where a body at VSS would move it by about 4 %
.control
set num_threads=1
save v(g) v(out)
dc VG 1.05 2.65 0.05
let slope = deriv(v(out)) / deriv(v(g))
let gain = (v(out)[2] - v(out)[0]) / (v(g)[2] - v(g)[0])
let vgs_v = v(g)[1] - v(out)[1]
let span = slope[1,31]
let spread_pct = (vecmax(span) - vecmin(span)) / mean(span) * 100
print gain vgs_v spread_pct
.endc
.end
