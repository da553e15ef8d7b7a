* supplies, frame clocks and loads around one cenmir, shared by the pixel benches

.include ../spice/cenmir.spice
.include photodiode.spice
.include operating_point.spice
.include timing.spice

* VRST stays at 1.1 V with the body-tied followers: M5a's source sits near 0.7 V, so a lower reset level
* would squeeze its drain in the dark, and the outputs already leave the follower sinks saturated
.param vreset=1.1

* photocurrents are given for 20 Mfps and scaled so each mode's frame takes the same charge
.param light_scale={frame_20 / frame}

* supplies through their wiring
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1
vvddd vddd_source 0 {vddd}
rvddd vddd_source vddd 1

* bias current from the column, off the pixel supply
vvref vref 0 {vdd}
iibias vref ibias {ibias}
cibias ibias 0 200f

* reset level and frame clocks from the column drivers
vvrst vrst_source 0 {vreset}
rvrst vrst_source vrst 200
vrst rst_source 0 pulse(0 {vdd} 0 {edge} {edge} {treset-edge} {frame})
rrst rst_source rst 500
rstrobe strobe_source strobe 500

* STROBE stays low in imaging frames; a bench that trims or sums the strobed power sets strobes=1 with
* alterparam before its first run
.param strobes=0
vstrobe strobe_source 0 pulse(0 {strobes * vdd} {tstrobe} {edge} {edge} 1.5n {frame})

* pixel, photodiode and output loads
xdut vdd vddd 0 ibias pd vrst rst strobe code0 code1 code2 code3 code4 done
+ out10 out50 out100 outr decision cenmir
xphotodiode pd 0 photodiode
cout10 out10 0 100f
cout50 out50 0 100f
cout100 out100 0 100f
coutr outr 0 100f
cdecision decision 0 3f

* replica bias on its own supply, so the pixel's power can be told apart
vvddb vddb 0 {vdd}
vvrefb vrefb 0 {vdd}
iibiasb vrefb ibiasb {ibias}
xbiasb vddb 0 ibiasb vbnb vbncb vbpcb vcgb vbfb bias
cvbnb vbnb 0 2f
cvbncb vbncb 0 2f
cvbpcb vbpcb 0 2f
cvcgb vcgb 0 1f
cvbfb vbfb 0 2f
