cenmir neighbor: a bright and a dark pixel on the same bias lines, beside the rig's own pixel
.include leaves.spice
.include rig.spice
.include code_mid.spice

* a second column bias with two pixels on its lines
vvrefc vrefc 0 {vdd}
iibiasc vrefc ibiasc {ibias}
cibiasc ibiasc 0 200f
xbiasc vdd 0 ibiasc vbnl vbncl vbpcl vcgl vbfl bias
xwire_vbn vbnl 0 cparasitic c=4f
xwire_vbnc vbncl 0 cparasitic c=4f
xwire_vbpc vbpcl 0 cparasitic c=4f
xwire_vcg vcgl 0 cparasitic c=2f
xwire_vbf vbfl 0 cparasitic c=4f
xbright vdd vddd 0 pdbright vrst rst strobe vbnl vbncl vbpcl vcgl vbfl
+ code0 code1 code2 code3 code4 done brightout10 brightout50 brightout100 brightoutr brightdecision pixel
xdark vdd vddd 0 pddark vrst rst strobe vbnl vbncl vbpcl vcgl vbfl
+ code0 code1 code2 code3 code4 done darkout10 darkout50 darkout100 darkoutr darkdecision pixel
xphotobright pdbright 0 photodiode
xphotodark pddark 0 photodiode
cbright10 brightout10 0 100f
cbright50 brightout50 0 100f
cbright100 brightout100 0 100f
cbrightr brightoutr 0 100f
cdark10 darkout10 0 100f
cdark50 darkout50 0 100f
cdark100 darkout100 0 100f
cdarkr darkoutr 0 100f

* the bright pixel takes 30 uA over the second half of frame 3; the rig's pixel stays dark
.param ibright=30u
iph pd 0 0
iphbright pdbright 0 pwl(0 0 125n 0 126n {ibright} 149n {ibright} 150n 0)

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(darkout10) v(darkoutr) v(brightout10) v(brightoutr)
tran 50p 200n 0 0.5n
let dark = v(darkout10) - v(darkoutr)
let bright = v(brightout10) - v(brightoutr)
let at_dark = frame + tstrobe
let at_bright = 2 * frame + tstrobe
let at_after = 3 * frame + tstrobe
meas tran quiet find dark at=$&at_dark
meas tran during find dark at=$&at_bright
meas tran after find dark at=$&at_after
meas tran bright_quiet find bright at=$&at_dark
meas tran bright_lit find bright at=$&at_bright

* shift of the dark pixel against its own dark frame, magnitudes
let during_mv = 1000 * abs(during - quiet)
let after_mv = 1000 * abs(after - quiet)
let bright_v = bright_lit - bright_quiet
print during_mv after_mv bright_v
.endc
