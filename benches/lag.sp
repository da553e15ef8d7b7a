cenmir lag: dark frame, saturating frame, dark frame
.include leaves.spice
.include rig.spice
.include code_mid.spice

* 2 uA over the second half of frame 2, 47 fC, ending on the frame boundary
.param isat=2u
iph pd 0 pwl(0 0 75n 0 76n {isat} 99n {isat} 100n 0)

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out10) v(outr)
tran 50p 150n 0 0.5n
let signal = v(out10) - v(outr)
meas tran dark find signal at=48n
meas tran saturated find signal at=98n
meas tran after find signal at=148n
let lag10_pct = 100 * abs(after - dark) / (saturated - dark)
let saturated_v = saturated - dark
print lag10_pct saturated_v
.endc
