input stage pole at the photodiode node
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

* small-signal probe at pd, gp held by a large capacitor
ipd 0 pd dc 0 ac 1
chold gp 0 1

* photodiode copy at the operating bias of pd, for its capacitance alone
xpdcopy pdcopy 0 photodiode
vpdcopy pdcopy 0 dc 1.1 ac 1

.control
set num_threads=1
save v(pd) v(gp) i(vpdcopy)
op
let vpd = v(pd)
let vgp = v(gp)
print vpd vgp
alter vpdcopy dc = vpd

* tau is 1/(2 pi f-3dB) of the impedance at pd, and the capacitance is tau times the low-frequency conductance
ac dec 100 1meg 100g
let zpd = abs(v(pd))
let zpd0 = zpd[0]
meas ac f3db_pd when zpd = {zpd0 / sqrt(2)}
let tau_pd_ns = 1e9 / (2 * pi * f3db_pd)
let gin_us = 1e6 / zpd0
let cpd_ff = 1e15 * tau_pd_ns * 1e-9 / zpd0
let cdiode_ff = 1e15 * abs(imag(i(vpdcopy)[0])) / (2 * pi * frequency[0])
print tau_pd_ns gin_us cpd_ff cdiode_ff
.endc
.end
