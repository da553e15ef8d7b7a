strongarm alone: decisions on 5 mV either way around OUTR's dark level, through the pixel's followers
.include operating_point.spice
.include timing.spice
.include ../build/netlist/strongarm.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* followers as in the pixel, their sinks from a 2.4 uA diode, so the strobe's kick meets the real source
* M1's body is on its source, as in the follower cell's isolated well, which sets the dark level
ibf vdd vbf {0.4*ibias}
xmbf vbf vbf 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
xm1p vdd inp_gate inp inp sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1
xm2p inp vbf 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
xm1n vdd inn_gate inn inn sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1
xm2n inn vbf 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
xd1p inp vdd 0 isolbox l=5u w=5u
xd1n inn vdd 0 isolbox l=5u w=5u
cinp inp 0 3f
cinn inn 0 3f

* OUTR's follower at the reset level; OUT10's gate steps by dgate either way every 10 ns, the order
* + - - + + + - + -, so a decision follows both its own sign and the other
.param vreset=1.1 dgate=5m
vinn inn_gate 0 {vreset}
vinp inp_gate 0 pwl(0 {vreset+dgate} 10n {vreset+dgate} 10.5n {vreset-dgate} 30n {vreset-dgate}
+ 30.5n {vreset+dgate} 60n {vreset+dgate} 60.5n {vreset-dgate} 70n {vreset-dgate} 70.5n {vreset+dgate}
+ 80n {vreset+dgate} 80.5n {vreset-dgate})

* strobe every 10 ns from 6 ns, through the column driver's 500 ohm
vstrobe strobe_drive 0 pulse(0 {vdd} 6n {edge} {edge} 1.3n 10n)
rstrobe strobe_drive strobe 500

xdut vdd 0 inp inn strobe q strongarm

* Q drives level_down's first stage, from VDDD
xmp1 qd q vddd vddd sg13_hv_pmos w=2u l=0.4u ng=1 m=1
xmn1 qd q 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
cqd qd 0 1f

.control
set num_threads=1

* the followers' gain at the reset level sets dgate for exactly 5 mV between INP and INN
op
let gain = (v(inp) - v(inn)) / 5e-3
let dgate = 5e-3 / gain
print gain
alterparam dgate = $&dgate
reset
op
let input_mv = (v(inp) - v(inn)) * 1e3
print input_mv

save v(q) v(inp) v(inn) v(strobe) v(vdd)
tran 20p 97n
let h = v(vdd)[0] / 2
let expect = vector(9) * 0
let expect[0] = 1
let expect[3] = 1
let expect[4] = 1
let expect[5] = 1
let expect[7] = 1

* Q read just before the next strobe, the inputs just before their own
let wrong = 0
let input_min_mv = 1e3
let k = 0
repeat 9
  let sampled = 15.9e-9 + k * 10e-9
  let before = 5.9e-9 + k * 10e-9
  meas tran qk find v(q) at=$&sampled
  meas tran pk find v(inp) at=$&before
  meas tran nk find v(inn) at=$&before
  let wrong = wrong + ((qk gt h) ne expect[k])
  let input_min_mv = min(input_min_mv, abs(pk - nk) * 1e3)
  let k = k + 1
end
print input_min_mv wrong
.endc
.end
