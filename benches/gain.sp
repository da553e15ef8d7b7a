cenmir gain: a known charge at mid-range against a dark frame, after a settling frame
.include leaves.spice
.include rig.spice
.include code_mid.spice

* 16 fC in frame 3, about 1e5 electrons: 0.5 uA for 32 ns from 7 ns after the reset at 20 Mfps, and
* the same charge over the same share of the integration window in the other modes
.param window={tstrobe - treset}
.param tcharge={32n * window / 44n} tstart={2*frame + treset + 7n * window / 44n}
.param icharge={0.5u * 32n / tcharge}
.csparam electrons={icharge*tcharge/1.602177e-19}
.csparam charge_a={icharge} charge_s={tcharge} charge_start={tstart}
iph pd 0 pwl(0 0 {tstart} 0 {tstart+0.5n} {icharge} {tstart+tcharge} {icharge} {tstart+tcharge+0.5n} 0)

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(xdut.xpixel.n10) v(out10) v(outr)
let stop = 3 * frame
tran 50p $&stop 0 0.5n
let when = tstrobe + 1 * frame
meas tran node_dark find v(xdut.xpixel.n10) at=$&when
let when = tstrobe + 2 * frame
meas tran node_light find v(xdut.xpixel.n10) at=$&when
let signal = v(out10) - v(outr)
let when = tstrobe + 1 * frame
meas tran out_dark find signal at=$&when
let when = tstrobe + 2 * frame
meas tran out_light find signal at=$&when
let cg10_uv = 1e6 * (node_light - node_dark) / electrons
let cg10_out_uv = 1e6 * (out_light - out_dark) / electrons
let cnode_ff = 1e15 * 1.602177e-19 / (1e-6 * cg10_uv)
print cg10_uv cg10_out_uv cnode_ff

* the light pulse as run, for the model bench
print charge_a charge_s charge_start
.endc
