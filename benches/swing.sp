cenmir swing: a settling dark frame, then twenty-five frames of rising uniform light through saturation
.include leaves.spice
.include rig.spice
.include code_mid.spice

* 40 nA more in each frame at 20 Mfps, scaled to the same charge in the other modes, changed during
* the reset
.param istep={0.04u * light_scale}
.csparam istep_a={istep}
iph pd 0 pwl(0 0
+ {2*frame-0.5n} {0*istep} {2*frame+0.5n} {1*istep}
+ {3*frame-0.5n} {1*istep} {3*frame+0.5n} {2*istep}
+ {4*frame-0.5n} {2*istep} {4*frame+0.5n} {3*istep}
+ {5*frame-0.5n} {3*istep} {5*frame+0.5n} {4*istep}
+ {6*frame-0.5n} {4*istep} {6*frame+0.5n} {5*istep}
+ {7*frame-0.5n} {5*istep} {7*frame+0.5n} {6*istep}
+ {8*frame-0.5n} {6*istep} {8*frame+0.5n} {7*istep}
+ {9*frame-0.5n} {7*istep} {9*frame+0.5n} {8*istep}
+ {10*frame-0.5n} {8*istep} {10*frame+0.5n} {9*istep}
+ {11*frame-0.5n} {9*istep} {11*frame+0.5n} {10*istep}
+ {12*frame-0.5n} {10*istep} {12*frame+0.5n} {11*istep}
+ {13*frame-0.5n} {11*istep} {13*frame+0.5n} {12*istep}
+ {14*frame-0.5n} {12*istep} {14*frame+0.5n} {13*istep}
+ {15*frame-0.5n} {13*istep} {15*frame+0.5n} {14*istep}
+ {16*frame-0.5n} {14*istep} {16*frame+0.5n} {15*istep}
+ {17*frame-0.5n} {15*istep} {17*frame+0.5n} {16*istep}
+ {18*frame-0.5n} {16*istep} {18*frame+0.5n} {17*istep}
+ {19*frame-0.5n} {17*istep} {19*frame+0.5n} {18*istep}
+ {20*frame-0.5n} {18*istep} {20*frame+0.5n} {19*istep}
+ {21*frame-0.5n} {19*istep} {21*frame+0.5n} {20*istep}
+ {22*frame-0.5n} {20*istep} {22*frame+0.5n} {21*istep}
+ {23*frame-0.5n} {21*istep} {23*frame+0.5n} {22*istep}
+ {24*frame-0.5n} {22*istep} {24*frame+0.5n} {23*istep}
+ {25*frame-0.5n} {23*istep} {25*frame+0.5n} {24*istep}
+ {26*frame-0.5n} {24*istep} {26*frame+0.5n} {25*istep})

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out10) v(outr)
let stop = 27 * frame
tran 50p $&stop 0 0.1n
let signal = v(out10) - v(outr)
let when = tstrobe + 1 * frame
meas tran frame0 find signal at=$&when
let when = tstrobe + 2 * frame
meas tran frame1 find signal at=$&when
let when = tstrobe + 3 * frame
meas tran frame2 find signal at=$&when
let when = tstrobe + 4 * frame
meas tran frame3 find signal at=$&when
let when = tstrobe + 5 * frame
meas tran frame4 find signal at=$&when
let when = tstrobe + 6 * frame
meas tran frame5 find signal at=$&when
let when = tstrobe + 7 * frame
meas tran frame6 find signal at=$&when
let when = tstrobe + 8 * frame
meas tran frame7 find signal at=$&when
let when = tstrobe + 9 * frame
meas tran frame8 find signal at=$&when
let when = tstrobe + 10 * frame
meas tran frame9 find signal at=$&when
let when = tstrobe + 11 * frame
meas tran frame10 find signal at=$&when
let when = tstrobe + 12 * frame
meas tran frame11 find signal at=$&when
let when = tstrobe + 13 * frame
meas tran frame12 find signal at=$&when
let when = tstrobe + 14 * frame
meas tran frame13 find signal at=$&when
let when = tstrobe + 15 * frame
meas tran frame14 find signal at=$&when
let when = tstrobe + 16 * frame
meas tran frame15 find signal at=$&when
let when = tstrobe + 17 * frame
meas tran frame16 find signal at=$&when
let when = tstrobe + 18 * frame
meas tran frame17 find signal at=$&when
let when = tstrobe + 19 * frame
meas tran frame18 find signal at=$&when
let when = tstrobe + 20 * frame
meas tran frame19 find signal at=$&when
let when = tstrobe + 21 * frame
meas tran frame20 find signal at=$&when
let when = tstrobe + 22 * frame
meas tran frame21 find signal at=$&when
let when = tstrobe + 23 * frame
meas tran frame22 find signal at=$&when
let when = tstrobe + 24 * frame
meas tran frame23 find signal at=$&when
let when = tstrobe + 25 * frame
meas tran frame24 find signal at=$&when
let when = tstrobe + 26 * frame
meas tran frame25 find signal at=$&when
let top_v = frame25 - frame0
print top_v

* the light step, which frameK carries K times
print istep_a
.endc
