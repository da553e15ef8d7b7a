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
meas tran frame0 find signal at=98n
meas tran frame1 find signal at=148n
meas tran frame2 find signal at=198n
meas tran frame3 find signal at=248n
meas tran frame4 find signal at=298n
meas tran frame5 find signal at=348n
meas tran frame6 find signal at=398n
meas tran frame7 find signal at=448n
meas tran frame8 find signal at=498n
meas tran frame9 find signal at=548n
meas tran frame10 find signal at=598n
meas tran frame11 find signal at=648n
meas tran frame12 find signal at=698n
meas tran frame13 find signal at=748n
meas tran frame14 find signal at=798n
meas tran frame15 find signal at=848n
meas tran frame16 find signal at=898n
meas tran frame17 find signal at=948n
meas tran frame18 find signal at=998n
meas tran frame19 find signal at=1048n
meas tran frame20 find signal at=1098n
meas tran frame21 find signal at=1148n
meas tran frame22 find signal at=1198n
meas tran frame23 find signal at=1248n
meas tran frame24 find signal at=1298n
meas tran frame25 find signal at=1348n
let top_v = frame25 - frame0
print top_v
.endc
