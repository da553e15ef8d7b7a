level_up delay into a trim DAC switch gate
.include ../build/netlist/level_up.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* standard-cell-like drive
vdrive drive 0 pulse(0 {vddd} 5n 100p 100p 10n 20n)
rdrive drive a 1k

xshift vdd vddd 0 a y level_up

* one bit line of the trim DAC at its schematic sizes: the switch, its complement's inverter, the
* complement switch and the dummy, with the inverter on a supply of its own so idle_na stays the shifter's
vdac vdd_dac 0 {vdd}
vsource dac_s 0 1.1
vtail dac_x 0 0.3
vdump dac_d 0 0.8
xswitch dac_s y dac_x 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xdummy dac_d y dac_d 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xinvp yb y vdd_dac vdd_dac sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xinvn yb y 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xcomplement dac_d yb dac_x 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

* wire from the shifter to the DAC
cwire y 0 3f

.control
set num_threads=1
save v(a) v(y) v(vddd) v(vdd) i(vdd) i(vddd)
tran 5p 25n
let half_low = v(vddd)[0] / 2
let half_high = v(vdd)[0] / 2
meas tran rise_s trig v(a) val=$&half_low rise=1 targ v(y) val=$&half_high rise=1
meas tran fall_s trig v(a) val=$&half_low fall=1 targ v(y) val=$&half_high fall=1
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
let y_high_drop_mv = (v(vdd)[0] - y_high_v) * 1e3
let y_low_mv = abs(y_low_v) * 1e3
print rise_ns fall_ns delay_ns idle_na y_high_drop_mv y_low_mv
.endc
.end
