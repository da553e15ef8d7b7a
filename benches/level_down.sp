level_down delay into a standard-cell input
.include ../build/netlist/level_down.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* comparator output drive
vdrive drive 0 pulse(0 {vdd} 5n 100p 100p 10n 20n)
rdrive drive a 1k

xshift vdd vddd 0 a y level_down

* one flop D input (1.5 fF in the kit's slow library) and its wire
cload y 0 3f

.control
set num_threads=1
save v(a) v(y) v(vddd) v(vdd) i(vdd) i(vddd)
tran 5p 25n
let half_in = v(vdd)[0] / 2
let half_out = v(vddd)[0] / 2
meas tran rise_s trig v(a) val=$&half_in rise=1 targ v(y) val=$&half_out rise=1
meas tran fall_s trig v(a) val=$&half_in fall=1 targ v(y) val=$&half_out fall=1
meas tran high_a avg i(vdd) from=13n to=14.9n
meas tran low_a avg i(vdd) from=23n to=24.9n
meas tran high_vddd_a avg i(vddd) from=13n to=14.9n
meas tran low_vddd_a avg i(vddd) from=23n to=24.9n
meas tran y_high_v find v(y) at=14.9n
meas tran y_low_v find v(y) at=24.9n
let rise_ns = rise_s * 1e9
let fall_ns = fall_s * 1e9
let delay_ns = max(rise_ns, fall_ns)
let idle_na = (abs(high_a) + abs(low_a) + abs(high_vddd_a) + abs(low_vddd_a)) * 1e9
let y_high_drop_mv = (v(vddd)[0] - y_high_v) * 1e3
let y_low_mv = abs(y_low_v) * 1e3
print rise_ns fall_ns delay_ns idle_na y_high_drop_mv y_low_mv
.endc
.end
