trim_dac alone: bit currents, lsb and dnl from a 6 uA reference
.include ../build/netlist/trim_dac.spice
.include operating_point.spice

VDD vdd 0 {vdd}

* bias reference as the bias cell builds it
IREF vdd vbn {ibias}
XMREF vbn vbn sref 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
XRREF sref 0 0 rppd w=0.5u l=36u m=1 b=0
CBN vbn 0 100f

* cascode bias from the bias cell's diode stack, which its quarter-scale vbn copy feeds with ibias/4
IBNC vdd vbnc {ibias/4}
XMA vbnc vbnc xa 0 sg13_hv_nmos w=2.5u l=1u ng=1 m=1
XMB xa xa 0 0 sg13_hv_nmos w=2.8u l=1u ng=2 m=1

* s follows vbnc less the branch cascode's gate-source voltage, as S6A does in the pixel
ES s_follow 0 vbnc 0 1
VS s s_follow -0.79

* code at the level_up outputs, each 0 or vdd
VC0 c0 0 0
VC1 c1 0 0
VC2 c2 0 0
VC3 c3 0 0
VC4 c4 0 0
VCH ch 0 0
BB0 b0 0 v=v(vdd)*v(c0)
BB1 b1 0 v=v(vdd)*v(c1)
BB2 b2 0 v=v(vdd)*v(c2)
BB3 b3 0 v=v(vdd)*v(c3)
BB4 b4 0 v=v(vdd)*v(c4)
BBH bh 0 v=v(vdd)*v(ch)

XD vdd 0 s vbn vbnc b0 b1 b2 b3 b4 bh trim_dac

.control
set num_threads=1
let current = vector(33)
let vbnc_v = vector(1)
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
let vbnc_v[0] = v(vbnc)
destroy

* the dac sinks from s, so i(VS) is negative
let sink = -current
let lsb_na = (sink[31] - sink[0]) / 31 * 1e9
let half_lsb = (sink[32] - sink[0]) * 1e9 / lsb_na
let dnl_lsb = 0
let code = 1
while code < 32
  let step = abs((sink[code] - sink[code - 1]) * 1e9 / lsb_na - 1)
  if step > dnl_lsb
    let dnl_lsb = step
  end
  let code = code + 1
end
print lsb_na half_lsb dnl_lsb vbnc_v
.endc
.end
