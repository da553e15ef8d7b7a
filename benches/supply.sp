cenmir supply: dark frames at the mid code, with a VDD step during integration and with a steady VDD offset
.include leaves.spice
.include rig.spice
.include code_mid.spice

* the step and the offset point back toward 3.3 V, so every corner stays within 3.0 to 3.6 V
.param supply_step={vdd > 3.45 ? -30m : 30m}
.csparam vsupply={vdd}
.csparam supply_step={supply_step}

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out10) v(outr) v(xdut.xpixel.n10) v(xdut.xpixel.gp) v(pd) v(xdut.vcg) v(xdut.vbn) v(vdd)
let stop = 8 * frame
let shifted = vsupply + supply_step

* dark runs at VDD, with the step in the middle of frame 3's integration, and from an operating
* point at the offset VDD; vvdd keeps the rig's 1 ohm wiring
alter @vvdd[pwl] = [ 0 $&vsupply ]
tran 50p $&stop 0 0.5n
set wr_singlescale
wrdata supply_base.txt v(out10) v(outr) v(xdut.xpixel.n10) v(xdut.xpixel.gp) v(pd) v(xdut.vcg) v(xdut.vbn)
let when = tstrobe + 2 * frame
meas tran base_frame find v(out10) at=$&when
meas tran base_frame_r find v(outr) at=$&when
let when = tstrobe + 3 * frame
meas tran base_next find v(out10) at=$&when
meas tran base_next_r find v(outr) at=$&when
let when = tstrobe + 7 * frame
meas tran base_last find v(out10) at=$&when
meas tran base_last_r find v(outr) at=$&when
set base = $curplot

let step_start = 2 * frame + (treset + tstrobe) / 2
let step_end = step_start + edge
alter @vvdd[pwl] = [ 0 $&vsupply $&step_start $&vsupply $&step_end $&shifted ]
tran 50p $&stop 0 0.5n
wrdata supply_step.txt v(out10) v(outr) v(xdut.xpixel.n10) v(xdut.xpixel.gp) v(pd) v(xdut.vcg) v(xdut.vbn) v(vdd)
let when = tstrobe + 2 * frame
meas tran step_frame find v(out10) at=$&when
meas tran step_frame_r find v(outr) at=$&when
let when = tstrobe + 3 * frame
meas tran step_next find v(out10) at=$&when
meas tran step_next_r find v(outr) at=$&when
let when = tstrobe + 7 * frame
meas tran step_last find v(out10) at=$&when
meas tran step_last_r find v(outr) at=$&when
set step = $curplot

alter @vvdd[pwl] = [ 0 $&shifted ]
tran 50p $&stop 0 0.5n
let when = tstrobe + 7 * frame
meas tran offset_last find v(out10) at=$&when
meas tran offset_last_r find v(outr) at=$&when
set offset = $curplot

* the same offset with the column's RST driver on the pixel supply, so its high level moves too
let width = treset - edge
alter @vrst[pulse] = [ 0 $&shifted 0 $&edge $&edge $&width $&frame ]
tran 50p $&stop 0 0.5n
let when = tstrobe + 7 * frame
meas tran reset_last find v(out10) at=$&when
meas tran reset_last_r find v(outr) at=$&when

* dark error per volt of supply, OUT10 less OUTR and OUT10 alone
let base_frame = {$base}.base_frame
let base_frame_r = {$base}.base_frame_r
let base_next = {$base}.base_next
let base_next_r = {$base}.base_next_r
let base_last = {$base}.base_last
let base_last_r = {$base}.base_last_r
let step_frame = {$step}.step_frame
let step_frame_r = {$step}.step_frame_r
let step_next = {$step}.step_next
let step_next_r = {$step}.step_next_r
let step_last = {$step}.step_last
let step_last_r = {$step}.step_last_r
let step_frame_vv = ((step_frame - step_frame_r) - (base_frame - base_frame_r)) / supply_step
let step_next_vv = ((step_next - step_next_r) - (base_next - base_next_r)) / supply_step
let step_next_out10_vv = (step_next - base_next) / supply_step
let step_last_vv = ((step_last - step_last_r) - (base_last - base_last_r)) / supply_step
let step_last_out10_vv = (step_last - base_last) / supply_step
let offset_last = {$offset}.offset_last
let offset_last_r = {$offset}.offset_last_r
let dark_vv = ((offset_last - offset_last_r) - (base_last - base_last_r)) / supply_step
let out10_vv = (offset_last - base_last) / supply_step
let outr_vv = (offset_last_r - base_last_r) / supply_step
let dark_rst_vv = ((reset_last - reset_last_r) - (base_last - base_last_r)) / supply_step
let dark_mv = 1000 * (base_last - base_last_r)
print step_frame_vv step_next_vv step_next_out10_vv step_last_vv step_last_out10_vv dark_vv out10_vv outr_vv dark_rst_vv dark_mv
.endc
