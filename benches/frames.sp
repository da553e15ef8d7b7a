cenmir frames: six frames, light on the second half of frames 2 and 4
.include leaves.spice
.include rig.spice
.include code_mid.spice

.param ilight={1.55u * light_scale}
.csparam vsupply={vdd}
.csparam vlogic={vddd}
iph pd 0 pwl(0 0 {1.5*frame} 0 {1.5*frame+1n} {ilight} {2*frame-1n} {ilight} {2*frame} 0
+ {3.5*frame} 0 {3.5*frame+1n} {ilight} {4*frame-1n} {ilight} {4*frame} 0)

.option method=gear reltol=1e-4
.control
set num_threads=1
alterparam strobes=1
reset
save v(out10) v(outr) v(out50) v(out100) i(vvdd) i(vvddd) i(vvddb)
let stop = 6 * frame
tran 50p $&stop 0 0.5n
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
meas tran supply avg i(vvdd) from=0 to=$&stop
meas tran logic avg i(vvddd) from=0 to=$&stop
meas tran column avg i(vvddb) from=0 to=$&stop
let power_uw = -1e6 * ((supply - column) * vsupply + logic * vlogic)
let bias_power_uw = -1e6 * column * vsupply
print power_uw bias_power_uw

* imaging frames with STROBE held low and the same light; the second frame is summed
alterparam strobes=0
reset
save i(vvdd) i(vvddd) i(vvddb)
let stop = 2 * frame
tran 50p $&stop 0 0.5n
meas tran imaging_supply avg i(vvdd) from=$&frame to=$&stop
meas tran imaging_logic avg i(vvddd) from=$&frame to=$&stop
meas tran imaging_column avg i(vvddb) from=$&frame to=$&stop
let imaging_power_uw = -1e6 * ((imaging_supply - imaging_column) * vsupply + imaging_logic * vlogic)
print imaging_power_uw
.endc
