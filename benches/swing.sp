cenmir swing: a settling dark frame, then twenty-five frames of rising uniform light through saturation
.include leaves.spice
.include rig.spice
.include code_mid.spice

* 40 nA more in each frame, changed during the reset
iph pd 0 pwl(0 0
+ 99.5n 0.00u 100.5n 0.04u
+ 149.5n 0.04u 150.5n 0.08u
+ 199.5n 0.08u 200.5n 0.12u
+ 249.5n 0.12u 250.5n 0.16u
+ 299.5n 0.16u 300.5n 0.20u
+ 349.5n 0.20u 350.5n 0.24u
+ 399.5n 0.24u 400.5n 0.28u
+ 449.5n 0.28u 450.5n 0.32u
+ 499.5n 0.32u 500.5n 0.36u
+ 549.5n 0.36u 550.5n 0.40u
+ 599.5n 0.40u 600.5n 0.44u
+ 649.5n 0.44u 650.5n 0.48u
+ 699.5n 0.48u 700.5n 0.52u
+ 749.5n 0.52u 750.5n 0.56u
+ 799.5n 0.56u 800.5n 0.60u
+ 849.5n 0.60u 850.5n 0.64u
+ 899.5n 0.64u 900.5n 0.68u
+ 949.5n 0.68u 950.5n 0.72u
+ 999.5n 0.72u 1000.5n 0.76u
+ 1049.5n 0.76u 1050.5n 0.80u
+ 1099.5n 0.80u 1100.5n 0.84u
+ 1149.5n 0.84u 1150.5n 0.88u
+ 1199.5n 0.88u 1200.5n 0.92u
+ 1249.5n 0.92u 1250.5n 0.96u
+ 1299.5n 0.96u 1300.5n 1.00u)

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out10) v(outr)
tran 50p 1350n 0 0.5n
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
.endc
