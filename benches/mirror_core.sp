mirror core alone: M10A against M9 and the mid-code dark current of the 10 fF branch
.include ../build/netlist/mirror_core.spice
.include operating_point.spice

* supply through its wiring
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1

* input path in the dark: the injection current of M2 comes back through copies of M3, MCG and
* the wide-swing cascode M7 into the diode side
xm7 gp vbpc d9_c vdd sg13_hv_pmos w=8u l=0.5u ng=2
vm9 d9 d9_c 0
xmcg gp vcg pd 0 sg13_hv_nmos w=24u l=0.45u ng=2
xm3 pd vbnc s2_c 0 sg13_hv_nmos w=4u l=0.45u ng=2
vm2 s2_c s2 0

* nmos gate from one current unit, as in the bias cell
iib vdd vbn {ibias}
xm1 vbn vbn s1 0 sg13_hv_nmos w=2u l=4u ng=1
xr1 s1 0 0 rppd w=0.5u l=36u b=0
cvbn vbn 0 100f

* cascode biases as the bias cell gives them at tt and 6 uA, through its output resistance, with the
* pixel's own decoupling in input_stage (0.25 pF on each cascode line, 2 pF on VCG)
vvbpc vbpc_s 0 {vdd-1.31}
rvbpc vbpc_s vbpc 10k
cvbpc vbpc 0 250f
vvbnc vbnc_s 0 1.54
rvbnc vbnc_s vbnc 10k
cvbnc vbnc 0 250f
vvcg vcg_s 0 1.93
rvcg vcg_s vcg 10k
cvcg vcg 0 2p

* loads: copies of the branch cascodes, the 10 fF node at the reset level as in a dark frame
xm8a n10 vbpc d10a_c vdd sg13_hv_pmos w=8u l=0.5u ng=2
vm10a d10a d10a_c 0
xm8b n50 vbpc d10b vdd sg13_hv_pmos w=2u l=0.5u ng=1
xm8c n100 vbpc d10c vdd sg13_hv_pmos w=2u l=0.5u ng=1
xm5a n10 vbnc s6a_c 0 sg13_hv_nmos w=4u l=0.45u ng=2
vm6a s6a_c s6a 0
xm5b n50 vbnc s6b 0 sg13_hv_nmos w=1u l=0.45u ng=1
xm5c n100 vbnc s6c 0 sg13_hv_nmos w=1u l=0.45u ng=1
vn10 n10 0 1.1
vn50 n50 0 1.6
vn100 n100 0 1.6

* small-signal probe at gp, pd held so that the gate node alone sets the pole
igp 0 gp dc 0 ac 1
chold pd 0 1

xdut vdd 0 gp d9 d10a d10b d10c vbn s2 s6a s6b s6c mirror_core

.control
set num_threads=1
save i(vm9) i(vm2) i(vm10a) i(vm6a) v(gp) v(pd)
op
let i9 = i(vm9)
let i10a = i(vm10a)
let ratio10a_pct = 100 * (i10a / i9 - 1)
let ratio6a_pct = 100 * (i(vm6a) / (0.936 * i(vm2)) - 1)
* current that M6A sinks beyond M10A less the DAC's mid code (16 LSB of ibias/250), the share that
* cancels the reset clamp's release charge in the pixel
let m6a_excess_na = (i(vm6a) + 16 * @iib[dc] / 250 - i10a) * 1e9
let vgp = v(gp)
let vpd = v(pd)
print i9 ratio10a_pct ratio6a_pct m6a_excess_na vgp vpd

* gate pole from the impedance at gp, its capacitance as tau times the low-frequency conductance
ac dec 100 1meg 100g
let zgp = abs(v(gp))
let zgp0 = zgp[0]
meas ac f3db_gate when zgp = {zgp0 / sqrt(2)}
let tau_gate_ns = 1e9 / (2 * pi * f3db_gate)
let cgate_ff = 1e15 * tau_gate_ns * 1e-9 / zgp0
print tau_gate_ns cgate_ff
.endc
.end
