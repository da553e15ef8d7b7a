strongarm decisions at 0.3 V and 1.5 V common mode, and an offset staircase
.include ../build/netlist/strongarm.spice
.include ../build/netlist/level_down.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* strobe every 10 ns, rising at 6 ns, 2 ns high
vstrobe strobe_drive 0 pulse(0 {vdd} 6n 200p 200p 2n 10n)
rstrobe strobe_drive strobe 1k

* follower outputs: about 10 kohm each into 100 fF
* decisions 1 to 5: -10 (sets Q low), +10, -10 mV at 0.3 V, +10, -10 mV at 1.5 V
* decisions 6 to 54: 0.3 V, INP - INN from -24 mV in 1 mV steps
vinp inp_drive 0 pwl(
+ 0 0.29500 10.5n 0.29500 11n 0.30500 20.5n 0.30500 21n 0.29500 30.5n 0.29500 
+ 31n 1.50500 40.5n 1.50500 41n 1.49500 50.5n 1.49500 51n 0.28800 60.5n 0.28800 
+ 61n 0.28850 70.5n 0.28850 71n 0.28900 80.5n 0.28900 81n 0.28950 90.5n 0.28950 
+ 91n 0.29000 100.5n 0.29000 101n 0.29050 110.5n 0.29050 111n 0.29100 120.5n 0.29100 
+ 121n 0.29150 130.5n 0.29150 131n 0.29200 140.5n 0.29200 141n 0.29250 
+ 150.5n 0.29250 151n 0.29300 160.5n 0.29300 161n 0.29350 170.5n 0.29350 
+ 171n 0.29400 180.5n 0.29400 181n 0.29450 190.5n 0.29450 191n 0.29500 
+ 200.5n 0.29500 201n 0.29550 210.5n 0.29550 211n 0.29600 220.5n 0.29600 
+ 221n 0.29650 230.5n 0.29650 231n 0.29700 240.5n 0.29700 241n 0.29750 
+ 250.5n 0.29750 251n 0.29800 260.5n 0.29800 261n 0.29850 270.5n 0.29850 
+ 271n 0.29900 280.5n 0.29900 281n 0.29950 290.5n 0.29950 291n 0.30000 
+ 300.5n 0.30000 301n 0.30050 310.5n 0.30050 311n 0.30100 320.5n 0.30100 
+ 321n 0.30150 330.5n 0.30150 331n 0.30200 340.5n 0.30200 341n 0.30250 
+ 350.5n 0.30250 351n 0.30300 360.5n 0.30300 361n 0.30350 370.5n 0.30350 
+ 371n 0.30400 380.5n 0.30400 381n 0.30450 390.5n 0.30450 391n 0.30500 
+ 400.5n 0.30500 401n 0.30550 410.5n 0.30550 411n 0.30600 420.5n 0.30600 
+ 421n 0.30650 430.5n 0.30650 431n 0.30700 440.5n 0.30700 441n 0.30750 
+ 450.5n 0.30750 451n 0.30800 460.5n 0.30800 461n 0.30850 470.5n 0.30850 
+ 471n 0.30900 480.5n 0.30900 481n 0.30950 490.5n 0.30950 491n 0.31000 
+ 500.5n 0.31000 501n 0.31050 510.5n 0.31050 511n 0.31100 520.5n 0.31100 
+ 521n 0.31150 530.5n 0.31150 531n 0.31200  )
vinn inn_drive 0 pwl(
+ 0 0.30500 10.5n 0.30500 11n 0.29500 20.5n 0.29500 21n 0.30500 30.5n 0.30500 
+ 31n 1.49500 40.5n 1.49500 41n 1.50500 50.5n 1.50500 51n 0.31200 60.5n 0.31200 
+ 61n 0.31150 70.5n 0.31150 71n 0.31100 80.5n 0.31100 81n 0.31050 90.5n 0.31050 
+ 91n 0.31000 100.5n 0.31000 101n 0.30950 110.5n 0.30950 111n 0.30900 120.5n 0.30900 
+ 121n 0.30850 130.5n 0.30850 131n 0.30800 140.5n 0.30800 141n 0.30750 
+ 150.5n 0.30750 151n 0.30700 160.5n 0.30700 161n 0.30650 170.5n 0.30650 
+ 171n 0.30600 180.5n 0.30600 181n 0.30550 190.5n 0.30550 191n 0.30500 
+ 200.5n 0.30500 201n 0.30450 210.5n 0.30450 211n 0.30400 220.5n 0.30400 
+ 221n 0.30350 230.5n 0.30350 231n 0.30300 240.5n 0.30300 241n 0.30250 
+ 250.5n 0.30250 251n 0.30200 260.5n 0.30200 261n 0.30150 270.5n 0.30150 
+ 271n 0.30100 280.5n 0.30100 281n 0.30050 290.5n 0.30050 291n 0.30000 
+ 300.5n 0.30000 301n 0.29950 310.5n 0.29950 311n 0.29900 320.5n 0.29900 
+ 321n 0.29850 330.5n 0.29850 331n 0.29800 340.5n 0.29800 341n 0.29750 
+ 350.5n 0.29750 351n 0.29700 360.5n 0.29700 361n 0.29650 370.5n 0.29650 
+ 371n 0.29600 380.5n 0.29600 381n 0.29550 390.5n 0.29550 391n 0.29500 
+ 400.5n 0.29500 401n 0.29450 410.5n 0.29450 411n 0.29400 420.5n 0.29400 
+ 421n 0.29350 430.5n 0.29350 431n 0.29300 440.5n 0.29300 441n 0.29250 
+ 450.5n 0.29250 451n 0.29200 460.5n 0.29200 461n 0.29150 470.5n 0.29150 
+ 471n 0.29100 480.5n 0.29100 481n 0.29050 490.5n 0.29050 491n 0.29000 
+ 500.5n 0.29000 501n 0.28950 510.5n 0.28950 511n 0.28900 520.5n 0.28900 
+ 521n 0.28850 530.5n 0.28850 531n 0.28800  )
rinp inp_drive inp 10k
rinn inn_drive inn 10k
cinp inp 0 100f
cinn inn 0 100f

xcomparator vdd 0 inp inn strobe q strongarm
xdown vdd vddd 0 q decision level_down

.control
set num_threads=1
save v(strobe) v(q) v(vdd) i(vdd)
tran 10p 540n
let h = v(vdd)[0] / 2
meas tran t2 trig v(strobe) val=$&h td=15n rise=1 targ v(q) val=$&h td=15n rise=1
meas tran t3 trig v(strobe) val=$&h td=25n rise=1 targ v(q) val=$&h td=25n fall=1
meas tran t4 trig v(strobe) val=$&h td=35n rise=1 targ v(q) val=$&h td=35n rise=1
meas tran t5 trig v(strobe) val=$&h td=45n rise=1 targ v(q) val=$&h td=45n fall=1
meas tran q2 find v(q) at=19.9n
meas tran q3 find v(q) at=29.9n
meas tran q4 find v(q) at=39.9n
meas tran q5 find v(q) at=49.9n
let wrong = (q2 lt h) + (q3 gt h) + (q4 lt h) + (q5 gt h)
let decision_ns = max(max(t2, t3), max(t4, t5)) * 1e9

meas tran frame_charge integ i(vdd) from=10n to=20n
meas tran idle_a avg i(vdd) from=13.5n to=15.5n
let comparator_uw = abs(frame_charge) * v(vdd)[0] * 20e6 * 1e6
let idle_na = abs(idle_a) * 1e9

* staircase step j is strobed at 56 + 10 j ns
meas tran trip when v(q)=$&h rise=1 td=50n
let step = floor((trip - 56n) / 10n + 1e-6)
let offset_in_range = (step gt 0) * (step lt 48)
let offset_mv = -24 + step - 0.5
print wrong decision_ns t2 t3 t4 t5 comparator_uw idle_na offset_mv offset_in_range
.endc
.end
