bias cell operating point
.include ../build/netlist/bias.spice

vdd vdd 0 {vdd}
.include operating_point.spice
ibias vdd ibias {ibias}
xbias vdd 0 ibias vbn vbnc vbpc vcg vbf bias

* column line loads
cvbn vbn 0 100f
cvbnc vbnc 0 100f
cvbpc vbpc 0 100f
cvcg vcg 0 100f
cvbf vbf 0 100f

* unit sink copy at a 0.8 v drain
xunit dunit vbn sunit 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
xrunit sunit 0 0 rppd w=0.5u l=36u m=1 b=0
vunit dunit 0 0.8

* follower sink copy at a 0.8 v drain
xsink dsink vbf 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
vsink dsink 0 0.8

.control
set num_threads=1
op
let vbn_v = v(vbn)
let vbnc_v = v(vbnc)
let vbpc_drop_v = v(vdd) - v(vbpc)
let vcg_v = v(vcg)
let vbf_v = v(vbf)
let vbnc_over_vbn_v = v(vbnc) - v(vbn)
let unit_ua = -i(vunit) * 1e6
let sink_ua = -i(vsink) * 1e6
* ibias is drawn from vdd here too
let bias_power_uw = -i(vdd) * v(vdd) * 1e6
print vbn_v vbnc_v vbpc_drop_v vcg_v vbf_v vbnc_over_vbn_v unit_ua sink_ua bias_power_uw
.endc
.end
