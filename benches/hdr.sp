cenmir hdr: OUT50 and OUT100 near the top of their spans, after a settling frame and a dark frame
.include leaves.spice
.include rig.spice
.include code_mid.spice

* light on the second half of frames 3, 5 and 6, each ending on the frame boundary
* frame 3 fills the 50 fF branch; frames 5 and 6 take the 100 fF branch to half and near full span
.param i50={18u * light_scale} i100={32u * light_scale}
iph pd 0 pwl(0 0 {2.5*frame} 0 {2.5*frame+1n} {i50} {3*frame-1n} {i50} {3*frame} 0
+ {4.5*frame} 0 {4.5*frame+1n} {i100/2} {5*frame-1n} {i100/2} {5*frame} 0
+ {5.5*frame} 0 {5.5*frame+1n} {i100} {6*frame-1n} {i100} {6*frame} 0)

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out10) v(outr) v(out50) v(out100)
let stop = 6 * frame
tran 50p $&stop 0 0.5n
let signal50 = v(out50) - v(outr)
let signal100 = v(out100) - v(outr)
let at_dark = frame + tstrobe
let at_fifty = 2 * frame + tstrobe
let at_half = 4 * frame + tstrobe
let at_full = 5 * frame + tstrobe
meas tran dark50 find signal50 at=$&at_dark
meas tran dark100 find signal100 at=$&at_dark
meas tran lit50 find signal50 at=$&at_fifty
meas tran half100 find signal100 at=$&at_half
meas tran full100 find signal100 at=$&at_full

* each branch less its own dark frame
let signal50_v = lit50 - dark50
let signal100_v = full100 - dark100
let half100_v = half100 - dark100
let ratio100 = signal100_v / half100_v
print signal50_v signal100_v half100_v ratio100
.endc
