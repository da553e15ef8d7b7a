cenmir lag: after a settling dark frame, a dark frame, a frame that just saturates OUT10, a dark frame, a bright HDR frame, a dark frame
.include leaves.spice
.include rig.spice
.include code_mid.spice

* frame 3: 2 uA over its second half (47 fC), ending on the boundary
* frame 5: the brightest light that OUT100 takes in its linear range, over its second half
* (the currents of 20 Mfps, scaled to the same charge in the other modes)
.param isat={2u * light_scale} ibright={30u * light_scale}
iph pd 0 pwl(0 0 {2.5*frame} 0 {2.5*frame+1n} {isat} {3*frame-1n} {isat} {3*frame} 0
+ {4.5*frame} 0 {4.5*frame+1n} {ibright} {5*frame-1n} {ibright} {5*frame} 0)

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out10) v(outr) v(out50) v(out100)
let stop = 6 * frame
tran 50p $&stop 0 0.5n
set wr_singlescale
wrdata lag.txt v(out10) v(outr)
let signal = v(out10) - v(outr)
let signal50 = v(out50) - v(outr)
let signal100 = v(out100) - v(outr)
let when = tstrobe + 0 * frame
meas tran settling find signal at=$&when
let when = tstrobe + 1 * frame
meas tran dark find signal at=$&when
let when = tstrobe + 2 * frame
meas tran saturated find signal at=$&when
let when = tstrobe + 3 * frame
meas tran after find signal at=$&when
let when = tstrobe + 4 * frame
meas tran bright find signal at=$&when
let when = tstrobe + 5 * frame
meas tran after_bright find signal at=$&when
let when = tstrobe + 1 * frame
meas tran dark50 find signal50 at=$&when
let when = tstrobe + 4 * frame
meas tran bright50 find signal50 at=$&when
let when = tstrobe + 5 * frame
meas tran after50 find signal50 at=$&when
let when = tstrobe + 1 * frame
meas tran dark100 find signal100 at=$&when
let when = tstrobe + 4 * frame
meas tran bright100 find signal100 at=$&when
let when = tstrobe + 5 * frame
meas tran after100 find signal100 at=$&when

* lag as a share of the saturated OUT10 swing; the worse of the two cases is the row's figure
let saturated_v = saturated - dark
let lag10_sat_pct = 100 * abs(after - dark) / saturated_v
let lag10_bright_pct = 100 * abs(after_bright - dark) / saturated_v
let lag10_pct = lag10_sat_pct
if lag10_bright_pct > lag10_sat_pct
  let lag10_pct = lag10_bright_pct
end
let bright100_v = bright100 - dark100
let bright50_v = bright50 - dark50
let lag50_pct = 100 * abs(after50 - dark50) / bright50_v
let lag100_pct = 100 * abs(after100 - dark100) / bright100_v
let first_frame_mv = 1000 * (settling - dark)
print lag10_pct lag10_sat_pct lag10_bright_pct lag50_pct lag100_pct saturated_v bright50_v bright100_v first_frame_mv
.endc
