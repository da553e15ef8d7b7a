cenmir frames: six frames at 20 Mfps, light on the second half of frames 2 and 4
.include leaves.spice
.include rig.spice
.include code_mid.spice

.param ilight=1.55u
.csparam vsupply={vdd}
.csparam vlogic={vddd}
iph pd 0 pwl(0 0 75n 0 76n {ilight} 99n {ilight} 100n 0 175n 0 176n {ilight} 199n {ilight} 200n 0)

.option method=gear reltol=1e-4
.control
set num_threads=1
alterparam strobes=1
reset
save v(out10) v(outr) v(out50) v(out100) i(vvdd) i(vvddd) i(vvddb)
tran 50p 300n 0 0.5n
set wr_singlescale
wrdata frames.txt v(out10) v(out50) v(out100) v(outr)

* out10 less outr at each strobe
let signal = v(out10) - v(outr)
let when = tstrobe
meas tran frame1 find signal at=$&when
let when = tstrobe + 1 * frame
meas tran frame2 find signal at=$&when
let when = tstrobe + 2 * frame
meas tran frame3 find signal at=$&when
let when = tstrobe + 3 * frame
meas tran frame4 find signal at=$&when
let when = tstrobe + 4 * frame
meas tran frame5 find signal at=$&when
let when = tstrobe + 5 * frame
meas tran frame6 find signal at=$&when
let light2 = frame2 - frame1
let light4 = frame4 - frame1
let light10_v = light2
if light4 < light2
  let light10_v = light4
end
let dark_offset_mv = 1000 * frame1
let after_light_mv = 1000 * (frame3 - frame1)
print light10_v dark_offset_mv after_light_mv

* pixel power, less the replica bias
meas tran supply avg i(vvdd) from=0 to=300n
meas tran logic avg i(vvddd) from=0 to=300n
meas tran column avg i(vvddb) from=0 to=300n
let power_uw = -1e6 * ((supply - column) * vsupply + logic * vlogic)
let bias_power_uw = -1e6 * column * vsupply
print power_uw bias_power_uw

* imaging frames, dark, with STROBE held low; the second frame is summed
alterparam strobes=0
reset
save i(vvdd) i(vvddd) i(vvddb)
tran 50p 100n 0 0.5n
meas tran imaging_supply avg i(vvdd) from=50n to=100n
meas tran imaging_logic avg i(vvddd) from=50n to=100n
meas tran imaging_column avg i(vvddb) from=50n to=100n
let imaging_power_uw = -1e6 * ((imaging_supply - imaging_column) * vsupply + imaging_logic * vlogic)
print imaging_power_uw
.endc
