mirror gate node, transconductance and current ratios
.include ../build/netlist/mirror_core.spice
.include ../build/netlist/input_stage.spice
.include ../build/netlist/bias.spice
.include photodiode.spice

.include operating_point.spice
.param ib={ibias}

vdd vdd 0 {vdd}

* bias reference, one current unit as in the bias cell
iib vdd vbn {ib}
xm1 vbn vbn s1 0 sg13_hv_nmos w=2u l=4u ng=1
xr1 s1 0 0 rppd w=0.5u l=36u b=0
cvbn vbn 0 100f

* cascode and gate biases from a bias cell of the bench's own, fed the same IBIAS
iibiasc vdd ibiasc {ibias}
xbiasc vdd 0 ibiasc vbnc_unit vbnc vbpc vcg vbfc bias

xmirror vdd 0 gp d9m d10a d10b d10c vbn s2m s6a s6b s6c mirror_core
xinput vdd 0 pd gp d9i s2i vcg vbpc vbnc input_stage
xpd pd 0 photodiode
iph pd 0 dc 0

* series sources read the branch currents
vm9 d9m d9i 0
vm2 s2i s2m 0

* branch cascodes at mid swing, copies of the branch cells
xm8a n10 vbpc d10a_i vdd sg13_hv_pmos w=8u l=0.5u ng=2
vm10a d10a d10a_i 0
xm8b n50 vbpc d10b vdd sg13_hv_pmos w=2u l=0.5u ng=1
xm8c n100 vbpc d10c vdd sg13_hv_pmos w=2u l=0.5u ng=1
xm5a n10 vbnc s6a_i 0 sg13_hv_nmos w=4u l=0.45u ng=2
vm6a s6a_i s6a 0
xm5b n50 vbnc s6b 0 sg13_hv_nmos w=1u l=0.45u ng=1
xm5c n100 vbnc s6c 0 sg13_hv_nmos w=1u l=0.45u ng=1
vn10 n10 0 1.6
vn50 n50 0 1.6
vn100 n100 0 1.6

* small-signal probe at gp, pd held by a large capacitor
igp 0 gp dc 0 ac 1
chold pd 0 1

.control
set num_threads=1
save v(vdd) v(gp) v(pd) v(d9m) i(vm9) i(vm2) i(vm10a) i(vm6a)
op
let ibias = @iib[dc]
let i9 = i(vm9)
let i2 = i(vm2)
let i10a = i(vm10a)
let i6a = i(vm6a)
let ratio_10a = i10a / i9
let ratio_6a = i6a / i2
let error_10a_na = (i10a - i9) * 1e9
let error_6a_na = (i6a - 0.936 * i2) * 1e9
let mismatch_10a_pct = 100 * (ratio_10a - 1)
let mismatch_6a_pct = 100 * (ratio_6a / 0.936 - 1)
* dark offset at the mid code with an ideal 16 lsb sink of ibias/250 each
let offset_na = abs((i10a - i6a - 16 * ibias / 250) * 1e9)
let vsd9 = v(vdd) - v(d9m)
let vgp = v(gp)
print i9 ratio_10a ratio_6a error_10a_na error_6a_na mismatch_10a_pct mismatch_6a_pct offset_na vsd9 vgp

* tau is 1/(2 pi f-3dB) of the impedance at gp, and the capacitance is tau times the low-frequency conductance
ac dec 100 1meg 100g
let zgp = abs(v(gp))
let zgp0 = zgp[0]
meas ac f3db_gate when zgp = {zgp0 / sqrt(2)}
let tau_gate_ns = 1e9 / (2 * pi * f3db_gate)
let cgate_ff = 1e15 * tau_gate_ns * 1e-9 / zgp0
let gm9_us = 1e6 * abs(i(vm9)[0]) / abs(v(gp)[0])
let gmid9 = gm9_us * 1e-6 / op1.i9
print tau_gate_ns cgate_ff gm9_us gmid9
.endc
.end
