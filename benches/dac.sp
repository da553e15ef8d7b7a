trim_dac bit currents, lsb, dnl and code-step settling
.include ../build/netlist/trim_dac.spice
.include ../build/netlist/level_up.spice
.include ../build/netlist/bias.spice

* supplies
VDD vdd 0 {vdd}

* bias reference as the bias cell builds it
.include operating_point.spice
.csparam iref={ibias}
IREF vdd vbn {ibias}
XMREF vbn vbn sref 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
XRREF sref 0 0 rppd w=0.5u l=36u m=1 b=0
CBN vbn 0 100f
* cascode bias from a bias cell of the bench's own, fed the same IBIAS
iibiasc vdd ibiasc {ibias}
cibiasc ibiasc 0 200f
* a start near the bias cell's own levels, since one mismatch sample's transient lost them
.nodeset v(ibiasc)=1.35 v(vbnc_unit)=1.25
xbiasc vdd 0 ibiasc vbnc_unit vbnc vbpcc vcgc vbfc bias
* the 0.25 pf that input_stage places on vbnc in every pixel
xcvbnc 0 vbnc 0 0 sg13_hv_nmos w=7u l=7u ng=1

* s follows vbnc less the branch cascode's gate-source voltage, as S6A does in the pixel
ES s_follow 0 vbnc 0 1
VS s s_follow -0.79

* code from standard-cell outputs through 1 kohm and the pixel's level_up cells; the dc sweep
* alters the dc values, the transient steps the code at every second fclk as a search does, so each
* code has a settle frame and a compare frame
VVDDD vddd 0 {vddd}
.include timing.spice
.param tcode={tfclk} code_edge={fclk_edge}
.csparam period={frame} reset_end={treset} strobe_at={tstrobe}
.param t1={tcode} t2={tcode+2*frame} t3={tcode+4*frame} t4={tcode+6*frame} t5={tcode+8*frame}
.param t6={tcode+10*frame} t7={tcode+12*frame} t8={tcode+14*frame} t9={tcode+16*frame}
VC0 c0 0 dc 0 pwl(0 0 {t1} 0 {t1+code_edge} 1 {t2} 1 {t2+code_edge} 0 {t5} 0 {t5+code_edge} 1 {t6} 1 {t6+code_edge} 0 {t8} 0 {t8+code_edge} 1 {t9} 1 {t9+code_edge} 0)
VC1 c1 0 dc 0 pwl(0 0 {t1} 0 {t1+code_edge} 1 {t2} 1 {t2+code_edge} 0 {t5} 0 {t5+code_edge} 1 {t6} 1 {t6+code_edge} 0 {t8} 0 {t8+code_edge} 1)
VC2 c2 0 dc 0 pwl(0 0 {t1} 0 {t1+code_edge} 1 {t2} 1 {t2+code_edge} 0 {t5} 0 {t5+code_edge} 1 {t6} 1 {t6+code_edge} 0 {t8} 0 {t8+code_edge} 1)
VC3 c3 0 dc 0 pwl(0 0 {t1} 0 {t1+code_edge} 1 {t2} 1 {t2+code_edge} 0 {t4} 0 {t4+code_edge} 1 {t6} 1 {t6+code_edge} 0 {t8} 0 {t8+code_edge} 1)
VC4 c4 0 dc 0 pwl(0 0 {t1} 0 {t1+code_edge} 1 {t2} 1 {t2+code_edge} 0 {t3} 0 {t3+code_edge} 1 {t4} 1 {t4+code_edge} 0 {t6} 0 {t6+code_edge} 1)
VCH ch 0 dc 0 pwl(0 0 {t7} 0 {t7+code_edge} 1)
BA0 a0r 0 v=v(vddd)*v(c0)
BA1 a1r 0 v=v(vddd)*v(c1)
BA2 a2r 0 v=v(vddd)*v(c2)
BA3 a3r 0 v=v(vddd)*v(c3)
BA4 a4r 0 v=v(vddd)*v(c4)
BAH ahr 0 v=v(vddd)*v(ch)
RA0 a0r a0 1k
RA1 a1r a1 1k
RA2 a2r a2 1k
RA3 a3r a3 1k
RA4 a4r a4 1k
RAH ahr ah 1k
XU0 vdd vddd 0 a0 b0 level_up
XU1 vdd vddd 0 a1 b1 level_up
XU2 vdd vddd 0 a2 b2 level_up
XU3 vdd vddd 0 a3 b3 level_up
XU4 vdd vddd 0 a4 b4 level_up
XUH vdd vddd 0 ah bh level_up
CB0 b0 0 1f
CB1 b1 0 1f
CB2 b2 0 1f
CB3 b3 0 1f
CB4 b4 0 1f
CBH bh 0 1f

XD vdd 0 s vbn vbnc b0 b1 b2 b3 b4 bh trim_dac

.control
set num_threads=1
let current = vector(36)
let code = 0
while code < 32
  alter VC0 dc = code % 2
  alter VC1 dc = floor(code / 2) % 2
  alter VC2 dc = floor(code / 4) % 2
  alter VC3 dc = floor(code / 8) % 2
  alter VC4 dc = floor(code / 16) % 2
  op
  let current[code] = i(VS)
  destroy
  let code = code + 1
end

alter VC0 dc = 0
alter VC1 dc = 0
alter VC2 dc = 0
alter VC3 dc = 0
alter VC4 dc = 0
alter VCH dc = 1
op
let current[32] = i(VS)
destroy

alter VC4 dc = 1
op
let current[33] = i(VS)
destroy

alter VC0 dc = 1
alter VC1 dc = 1
alter VC2 dc = 1
alter VC3 dc = 1
op
let current[34] = i(VS)
destroy

alter VC0 dc = 0
op
let current[35] = i(VS)
destroy

* the dac sinks from s, so i(VS) is negative
let sink = -current
let lsb_na = (sink[31] - sink[0]) / 31 * 1e9
let b0_na = (sink[1] - sink[0]) * 1e9
let b1_na = (sink[2] - sink[0]) * 1e9
let b2_na = (sink[4] - sink[0]) * 1e9
let b3_na = (sink[8] - sink[0]) * 1e9
let b4_na = (sink[16] - sink[0]) * 1e9
let half_na = (sink[32] - sink[0]) * 1e9
let half_lsb = half_na / lsb_na
let dnl_lsb = 0
let code = 1
while code < 32
  let step = abs((sink[code] - sink[code - 1]) * 1e9 / lsb_na - 1)
  if step > dnl_lsb
    let dnl_lsb = step
  end
  let code = code + 1
end
* the mid code in units of the nominal lsb, ibias/250
let mid_lsb = sink[16] * 250 / iref
print b0_na b1_na b2_na b3_na b4_na half_na
print lsb_na half_lsb dnl_lsb mid_lsb

* code steps, one every two frames: 11111, 00000, 10000, 01000, 01111, 10000, then with the half cell
* 10000, 11111 and 11110, each judged in its compare frame
let expected = vector(9)
let expected[0] = sink[31]
let expected[1] = sink[0]
let expected[2] = sink[16]
let expected[3] = sink[8]
let expected[4] = sink[15]
let expected[5] = sink[16]
let expected[6] = sink[33]
let expected[7] = sink[34]
let expected[8] = sink[35]
let lsb = lsb_na * 1e-9
let stop_at = 18 * period + strobe_at
tran 20p $&stop_at 0 50p
let step = vector(9)
let window = vector(9)
let k = 1
while k < 10
  let settle_at = 2 * k * period + reset_end - 1e-9
  let start_at = 2 * k * period + reset_end
  let end_at = 2 * k * period + strobe_at
  let settled = 1
  let charge = 1
  meas tran settled find i(VS) at=$&settle_at
  meas tran charge integ i(VS) from=$&start_at to=$&end_at
  let step[k - 1] = abs(-settled - expected[k - 1]) / lsb
  let window[k - 1] = abs(-charge / (end_at - start_at) - expected[k - 1]) / lsb
  let k = k + 1
end
let step_lsb = vecmax(step)
let window_lsb = vecmax(window)
print step_lsb window_lsb
.endc
.end
