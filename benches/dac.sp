trim_dac bit currents, lsb and dnl
.include ../build/netlist/trim_dac.spice

* supplies
VDD vdd 0 {vdd}

* bias reference as the bias cell builds it
.include operating_point.spice
.csparam iref={ibias}
IREF vdd vbn {ibias}
XMREF vbn vbn sref 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
XRREF sref 0 0 rppd w=0.5u l=36u m=1 b=0
CBN vbn 0 100f
* vbnc 1.73 v, the bias cell at tt and 8 uA
VBNC vbnc0 0 1.73
RBNC vbnc0 vbnc 10k
CBNC vbnc 0 100f

* s held at its operating voltage, its current is the dac output
VS s 0 0.8

* bit drivers: a 0 or 1 control scaled to the supply, through 1 kohm
VC0 c0 0 0
VC1 c1 0 0
VC2 c2 0 0
VC3 c3 0 0
VC4 c4 0 0
VCH ch 0 0
EB0 b0d 0 vdd 0 1
EB1 b1d 0 vdd 0 1
EB2 b2d 0 vdd 0 1
EB3 b3d 0 vdd 0 1
EB4 b4d 0 vdd 0 1
EBH bhd 0 vdd 0 1
BB0 b0r 0 v=v(b0d)*v(c0)
BB1 b1r 0 v=v(b1d)*v(c1)
BB2 b2r 0 v=v(b2d)*v(c2)
BB3 b3r 0 v=v(b3d)*v(c3)
BB4 b4r 0 v=v(b4d)*v(c4)
BBH bhr 0 v=v(bhd)*v(ch)
RB0 b0r b0 1k
RB1 b1r b1 1k
RB2 b2r b2 1k
RB3 b3r b3 1k
RB4 b4r b4 1k
RBH bhr bh 1k

XD vdd 0 s vbn vbnc b0 b1 b2 b3 b4 bh trim_dac

.control
set num_threads=1
let current = vector(33)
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
.endc
.end
