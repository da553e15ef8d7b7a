cenmir noise: the 10 fF path held at mid-range, for .noise
.include photodiode.spice
.include leaves.spice

* the integration nodes are held by sources here, since a node that integrates has no operating point
.include operating_point.spice
.param vreset=1.1 vmid=1.9 vquarter=1.9

vvdd vdd 0 {vdd}
vvref vref 0 {vdd}
iibias vref ibias {ibias}
cibias ibias 0 200f
xbias vdd 0 ibias vbn vbnc vbpc vcg vbf bias
xmirror vdd 0 gp d9 d10a d10b d10c vbn s2 s6a s6b s6c mirror_core
xinput vdd 0 pd gp d9 s2 vcg vbpc vbnc input_stage
xclamp vdd 0 rst gp pd vcg vbn reset_clamp
igp_probe 0 gp dc 0 ac 0
xphotodiode pd 0 photodiode
iph pd 0 dc 0 ac 1

* branches out of reset, the 10 fF node on its sense source
vrst rst 0 0
vvrst vrst 0 {vreset}
xbranch10 vdd 0 d10a s6a n10 vbpc vbnc vrst rst branch_10f
xbranch50 vdd 0 d10b s6b n50 vbpc vbnc vrst rst branch_50f
xbranch100 vdd 0 d10c s6c n100 vbpc vbnc vrst rst branch_100f
vhold hold 0 dc {vmid} ac 1
vsense hold n10 0
hsense sense 0 vsense 1
rsense sense 0 1meg
vhold50 n50 0 {vquarter}
vhold100 n100 0 {vquarter}

* mid code, half cell off
vhigh high 0 {vdd}
xdac vdd 0 s6a vbn vbnc 0 0 0 0 high 0 trim_dac

* follower with its load
xfollow vdd 0 n10 out10 vbf rst follower
cout10 out10 0 110f

.control
set num_threads=1

* output current noise of the held node; iph makes inoise input-referred
noise v(sense) iph dec 20 10k 100g
setplot noise1
wrdata current.txt onoise_spectrum inoise_spectrum

* the follower alone, with its input held
noise v(out10) vhold dec 20 10k 100g
setplot noise4
let follower_vrms = onoise_total
print follower_vrms

* node capacitance and follower gain at 10 MHz, from vhold alone
alter @iph[acmag] = 0
ac lin 1 10meg 10meg
let cnode_f = imag(i(vsense)) / (2 * pi * 10e6)
let follower_gain_f = abs(v(out10))
print cnode_f follower_gain_f

* pd and gp capacitance at 10 MHz, for the clamp's kT/C at its release
alter @vhold[acmag] = 0
alter @iph[acmag] = 1
ac lin 1 10meg 10meg
let cpd_f = imag(-1 / v(pd)) / (2 * pi * 10e6)
print cpd_f
alter @iph[acmag] = 0
alter @igp_probe[acmag] = 1
ac lin 1 10meg 10meg
let cgp_f = imag(1 / v(gp)) / (2 * pi * 10e6)
print cgp_f
.endc
