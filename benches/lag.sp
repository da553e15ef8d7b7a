cenmir lag: a settling dark frame, a dark frame, a saturating frame, then the frame after it
.include leaves.spice
.include rig.spice
.include code_mid.spice

* 2 uA over the second half of frame 3, 47 fC, ending on the frame boundary
.param isat=2u
iph pd 0 pwl(0 0 125n 0 126n {isat} 149n {isat} 150n 0)

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out10) v(outr)
tran 50p 200n 0 0.5n
let signal = v(out10) - v(outr)
meas tran settling find signal at=48n
meas tran dark find signal at=98n
meas tran saturated find signal at=148n
meas tran after find signal at=198n
let lag10_pct = 100 * abs(after - dark) / (saturated - dark)
let saturated_v = saturated - dark
let first_frame_mv = 1000 * (settling - dark)
print lag10_pct saturated_v first_frame_mv
.endc
