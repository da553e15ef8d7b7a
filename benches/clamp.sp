reset clamp: GP and PD held during RST against their settled dark levels, and the charge the release sends into the 10 fF branch
.include ../build/netlist/mirror_core.spice
.include ../build/netlist/input_stage.spice
.include ../build/netlist/reset_clamp.spice
.include photodiode.spice
.include operating_point.spice
.include timing.spice
.csparam unit_lsb={ibias/250}

vdd vdd 0 {vdd}

* nmos gate from one current unit, as in the bias cell
iib vdd vbn {ibias}
xm1 vbn vbn s1 0 sg13_hv_nmos w=2u l=4u ng=1
xr1 s1 0 0 rppd w=0.5u l=36u b=0
cvbn vbn 0 100f

* cascode and VCG biases as the bias cell gives them at tt and 6 uA, through its output resistance
vvbpc vbpc_s 0 {vdd-1.31}
rvbpc vbpc_s vbpc 10k
vvbnc vbnc_s 0 1.54
rvbnc vbnc_s vbnc 10k
vvcg vcg_s 0 1.93
rvcg vcg_s vcg 10k

* reset from the column driver through its wiring, as in the frame benches
vrstp rst_source 0 pulse(0 {vdd} 0 {edge} {edge} {treset-edge} {frame})
rrst rst_source rst 500

xmirror vdd 0 gp d9 d10a d10b d10c vbn s2 s6a s6b s6c mirror_core
xinput vdd 0 pd gp d9 s2 vcg vbpc vbnc input_stage
xclamp vdd 0 rst gp pd vcg vbn reset_clamp
xphotodiode pd 0 photodiode
xwire_pd pd 0 cparasitic c=3f
xwire_gp gp 0 cparasitic c=1f

* frames 1 to 3 dark, frame 4 saturating (30 uA over its second half), frame 5 dark
.param ibright=30u
iph pd 0 pwl(0 0 175n 0 176n {ibright} 199n {ibright} 200n 0)

* branch cascodes, copies of the branch cells, with series sources that read M10A and M6A
xm8a n10 vbpc d10a_c vdd sg13_hv_pmos w=8u l=0.5u ng=2
vm10a d10a d10a_c 0
xm8b n50 vbpc d10b vdd sg13_hv_pmos w=2u l=0.5u ng=1
xm8c n100 vbpc d10c vdd sg13_hv_pmos w=2u l=0.5u ng=1
xm5a n10 vbnc s6a_c 0 sg13_hv_nmos w=4u l=0.45u ng=2
vm6a s6a_c s6a 0
xm5b n50 vbnc s6b 0 sg13_hv_nmos w=1u l=0.45u ng=1
xm5c n100 vbnc s6c 0 sg13_hv_nmos w=1u l=0.45u ng=1
vn10 n10 0 1.1
vn50 n50 0 1.6
vn100 n100 0 1.6

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(gp) v(pd) v(rst) i(vm10a)
tran 20p 250n 0 0.2n
let lsb = unit_lsb

* frame 3 from frame 2: levels at frame 2's strobe and at the end of frame 3's reset
let settled_at = frame + tstrobe
let clamped_at = 2 * frame + treset
let released_at = 2 * frame + treset + edge
let strobe_at = 2 * frame + tstrobe
meas tran settled_gp find v(gp) at=$&settled_at
meas tran settled_pd find v(pd) at=$&settled_at
meas tran clamped_gp find v(gp) at=$&clamped_at
meas tran clamped_pd find v(pd) at=$&clamped_at
let gp_step_mv = (clamped_gp - settled_gp) * 1e3
let pd_step_mv = (clamped_pd - settled_pd) * 1e3

* M10A's current beyond its settled dark value, averaged from the release to the strobe
meas tran i_settled find i(vm10a) at=$&strobe_at
meas tran i_mean avg i(vm10a) from=$&released_at to=$&strobe_at
let release_na = (i_mean - i_settled) * 1e9
let release_lsb = release_na * 1e-9 / lsb

* the same after the saturating frame 4, printed for the lag
let clamped_at = 4 * frame + treset
meas tran bright_gp find v(gp) at=$&clamped_at
meas tran bright_pd find v(pd) at=$&clamped_at
let bright_gp_mv = (bright_gp - clamped_gp) * 1e3
let bright_pd_mv = (bright_pd - clamped_pd) * 1e3
print settled_gp settled_pd gp_step_mv pd_step_mv release_na release_lsb bright_gp_mv bright_pd_mv
.endc
.end
