follower alone: small-signal gain and gate-source voltage at the reset level
.include ../build/netlist/follower.spice
.include operating_point.spice

VDD vdd 0 {vdd}

* sink gate from a 0.4 ibias diode, as the bias cell builds vbf
IBF vdd vbf {0.4*ibias}
XMBF vbf vbf 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
CBF vbf 0 100f

* gate near the reset level through its switch resistance, reset sink off, the comparator's load
VG g0 0 1.1
RG g0 g 1k
XF vdd 0 g out vbf 0 follower
CL out 0 110f

* the reset level is the lowest input of a frame, and the gain rises with the input above it
.control
set num_threads=1
save v(g) v(out)
dc VG 1.05 1.15 0.05
let gain = (v(out)[2] - v(out)[0]) / (v(g)[2] - v(g)[0])
let vgs_v = v(g)[1] - v(out)[1]
print gain vgs_v
.endc
.end
