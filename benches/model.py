#!/usr/bin/env python3
"""Model bench: block runs at one corner, the model fitted from them, and the transistor gain case."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cenmir import measure, model, ngspice, spice, timing

NODE_VOLTS = (1.55, 1.3, 1.8)
SATURATING = 2e-6
BRIGHT = 30e-6
PROBE_HZ = 100e6

SUPPLY = """.include {header}
.include {netlist}
.include {root}/benches/operating_point.spice
.include {root}/benches/timing.spice
.include {root}/benches/photodiode.spice

vdd vdd 0 {{vdd}}
vref vref 0 {{vdd}}
iibias vref ibias {{ibias}}
xbias vdd 0 ibias vbn vbnc vbpc vcg vbf bias
vrst vrst 0 1.1
"""

# mirror, input stage, clamp and trim dac at their operating point, each branch node held mid-range
CURRENTS = """cenmir model blocks at {corner}: mirror, input stage and trim dac currents
{supply}
.param light=0 code=0 half=0 node={node} gate_probe=0 diode_probe=0

xmirror vdd 0 gp d9 d10a d10b d10c vbn s2 s6a s6b s6c mirror_core
vm9 d9 d9_input 0
xinput vdd 0 pd gp d9_input s2 vcg vbpc vbnc input_stage
xclamp vdd 0 0 gp pd vcg vbn reset_clamp
xphotodiode pd 0 photodiode
iph pd 0 dc {{light}} ac 0
igate 0 gp dc 0 ac {{gate_probe}}
idiode 0 pd dc 0 ac {{diode_probe}}

* series sources read M10a's current, the subtraction's and the held node's
vsource d10a d10a_branch 0
vsink s6a_branch s6a 0
xbranch10 vdd 0 d10a_branch s6a_branch n10 vbpc vbnc vrst 0 branch_10f
xbranch50 vdd 0 d10b s6b n50 vbpc vbnc vrst 0 branch_50f
xbranch100 vdd 0 d10c s6c n100 vbpc vbnc vrst 0 branch_100f
vn10 hold 0 {{node}}
vheld hold n10 0
hsense sense 0 vheld 1
rsense sense 0 1meg
vn50 n50 0 {{node}}
vn100 n100 0 {{node}}

xdac vdd 0 s6a vbn vbnc bit0 bit1 bit2 bit3 bit4 halfbit trim_dac
vbit0 bit0 0 {{vdd * (floor(code / 1) - 2 * floor(code / 2))}}
vbit1 bit1 0 {{vdd * (floor(code / 2) - 2 * floor(code / 4))}}
vbit2 bit2 0 {{vdd * (floor(code / 4) - 2 * floor(code / 8))}}
vbit3 bit3 0 {{vdd * (floor(code / 8) - 2 * floor(code / 16))}}
vbit4 bit4 0 {{vdd * floor(code / 16)}}
vhalf halfbit 0 {{vdd * half}}

.control
set num_threads=1
set wr_singlescale
op
let dark_m9 = i(vm9)
let dark_source = i(vsource)
let dark_sink = i(vsink)
print dark_m9 dark_source dark_sink

* current noise into the held node
noise v(sense) iph dec 20 10k 100g
setplot noise1
wrdata current.txt onoise_spectrum

* gp and pd capacitance from their admittance
alterparam gate_probe = 1
reset
ac lin 1 {probe} {probe}
let gate_f = imag(1 / v(gp)) / (2 * pi * {probe})
let gate_g = real(1 / v(gp))
print gate_f gate_g
alterparam gate_probe = 0
alterparam diode_probe = 1
reset
ac lin 1 {probe} {probe}
let diode_f = imag(1 / v(pd)) / (2 * pi * {probe})
let diode_g = real(1 / v(pd))
print diode_f diode_g

alterparam diode_probe = 0
alterparam light = {light}
reset
op
let lit_m9 = i(vm9)
let lit_source = i(vsource)
print lit_m9 lit_source

* output conductance at the mid code, where the frames run
alterparam light = 0
alterparam code = {mid}
alterparam node = {low}
reset
op
let low_net = i(vheld)
print low_net
alterparam node = {high}
reset
op
let high_net = i(vheld)
print high_net

alterparam node = {node}
alterparam code = 31
reset
op
let full_sink = i(vsink)
print full_sink
alterparam code = 0
alterparam half = 1
reset
op
let half_sink = i(vsink)
print half_sink
.endc
.end
"""

CURRENT_NAMES = ["dark_m9", "dark_source", "dark_sink", "gate_f", "gate_g", "diode_f", "diode_g", "lit_m9", "lit_source", "low_net", "high_net",
                 "full_sink", "half_sink"]

# the pixel's blocks in the dark at the mid code, a known charge added at D10A in frame 2 and frame 3
# driven into saturation, so N10's capacitance includes what its cascodes pass from D10A and S6A
NODE = """cenmir model blocks at {corner}: N10's capacitance, the follower's gain and the swing
{supply}
vrstp rst_source 0 pulse(0 {{vdd}} 0 {{edge}} {{edge}} {{treset-edge}} {{frame}})
rrst rst_source rst 500
xmirror vdd 0 gp d9 d10a d10b d10c vbn s2 s6a s6b s6c mirror_core
xinput vdd 0 pd gp d9 s2 vcg vbpc vbnc input_stage
xclamp vdd 0 rst gp pd vcg vbn reset_clamp
xphotodiode pd 0 photodiode
xbranch10 vdd 0 d10a s6a n10 vbpc vbnc vrst rst branch_10f
xbranch50 vdd 0 d10b s6b n50 vbpc vbnc vrst rst branch_50f
xbranch100 vdd 0 d10c s6c n100 vbpc vbnc vrst rst branch_100f
xdac vdd 0 s6a vbn vbnc 0 0 0 0 vdd 0 trim_dac
isignal vdd d10a pwl(0 0 {start} 0 {start_edge} {light} {stop} {light} {stop_edge} 0
+ {saturate} 0 {saturate_edge} {saturating})
xfollow vdd 0 n10 out10 vbf rst follower
xwire_n10 n10 0 cparasitic c=0.5f
xwire_out10 out10 0 cparasitic c=2f
cout10 out10 0 100f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(n10) v(out10)
tran 50p {end} 0 0.5n
meas tran node_dark find v(n10) at={dark_at}
meas tran node_lit find v(n10) at={lit_at}
meas tran out_dark find v(out10) at={dark_at}
meas tran out_lit find v(out10) at={lit_at}
meas tran out_saturated find v(out10) at={saturated_at}
print node_dark node_lit out_dark out_lit out_saturated
.endc
.end
"""

NODE_NAMES = ["node_dark", "node_lit", "out_dark", "out_lit", "out_saturated"]

# GP and PD at the end of a reset after a dark frame and after a saturating one
CLAMP = """cenmir model blocks at {corner}: the clamp's levels on GP and PD
{supply}
.param light=0
vrstp rst_source 0 pulse(0 {{vdd}} 0 {{edge}} {{edge}} {{treset-edge}} {{frame}})
rrst rst_source rst 500
xmirror vdd 0 gp d9 d10a d10b d10c vbn s2 s6a s6b s6c mirror_core
xinput vdd 0 pd gp d9 s2 vcg vbpc vbnc input_stage
xclamp vdd 0 rst gp pd vcg vbn reset_clamp
xphotodiode pd 0 photodiode
xbranch10 vdd 0 d10a s6a n10 vbpc vbnc vrst rst branch_10f
xbranch50 vdd 0 d10b s6b n50 vbpc vbnc vrst rst branch_50f
xbranch100 vdd 0 d10c s6c n100 vbpc vbnc vrst rst branch_100f
iph pd 0 pwl(0 0 {start} 0 {start_edge} {{light}} {stop} {{light}} {stop_edge} 0)

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(gp) v(pd)
tran 50p {end} 0 0.5n
meas tran settled_gp find v(gp) at={settled_at}
meas tran settled_pd find v(pd) at={settled_at}
meas tran clamped_gp find v(gp) at={clamped_at}
meas tran clamped_pd find v(pd) at={clamped_at}
print settled_gp settled_pd clamped_gp clamped_pd
alterparam light = {bright}
reset
save v(gp) v(pd)
tran 50p {end} 0 0.5n
meas tran bright_gp find v(gp) at={clamped_at}
meas tran bright_pd find v(pd) at={clamped_at}
print bright_gp bright_pd
.endc
.end
"""

CLAMP_NAMES = ["settled_gp", "settled_pd", "clamped_gp", "clamped_pd", "bright_gp", "bright_pd"]

# the follower alone, its input held at the reset level
FOLLOWER = """cenmir model blocks at {corner}: the follower's own noise at OUT10
{supply}
vin n10 0 dc 1.1 ac 1
xfollow vdd 0 n10 out10 vbf 0 follower
xwire_out10 out10 0 cparasitic c=2f
cout10 out10 0 100f

.control
set num_threads=1
noise v(out10) vin dec 20 10k 100g
setplot noise2
let follower_vrms = onoise_total
print follower_vrms
.endc
.end
"""


def gain_case():
    """The charge of the gain bench's light frame and when it falls, from its own deck: amperes,
    seconds, and start and stop in s after that frame's reset ends."""
    text = (ROOT / "benches" / "gain.sp").read_text()
    params = re.search(r"^\.param icharge=(\S+) tcharge=(\S+)", text, re.M)
    light = re.search(r"^iph pd 0 pwl\(0 0 (\S+) 0 (\S+) \{icharge\}", text, re.M)
    if not params or not light:
        raise ValueError("benches/gain.sp: no icharge, tcharge or light pulse in the expected form")
    values = [spice.number(word, units="s") for word in (*params.groups(), *light.groups())]
    if None in values:
        raise ValueError(f"benches/gain.sp: unreadable charge or times {params.groups() + light.groups()}")
    current, duration, rise_start, rise_end = values
    clock = timing.read()
    centre = 0.5 * (rise_start + rise_end)
    start = centre - (centre // clock["frame"]) * clock["frame"] - clock["treset"]
    return current, duration, start, start + duration


def transistor_gain_deck(header, netlist):
    """The gain bench's own deck with the kit and cells from signoff in place of the leaf includes."""
    text = (ROOT / "benches" / "gain.sp").read_text()
    if ".include leaves.spice" not in text:
        raise ValueError("benches/gain.sp no longer includes leaves.spice")
    text = text.replace(".include leaves.spice", f".include {header}\n.include {netlist}")
    return re.sub(r"^\.include (\w+\.spice)", rf".include {ROOT}/benches/\1", text, flags=re.M)


def fit(currents, node, clamp, light, duration, start, clock, ibias):
    """The corner's model parameters from the block runs."""
    lit_step = currents["lit_m9"] - currents["dark_m9"]
    swing = node["node_lit"] - node["node_dark"]
    if lit_step <= 0 or swing <= 0:
        raise ngspice.SimulationError(f"light moved neither M9 ({lit_step:.3g} A) nor N10 ({swing:.3g} V)")
    low, high = NODE_VOLTS[1:]
    conductance = (currents["high_net"] - currents["low_net"]) / (high - low)
    integration = clock["tstrobe"] - clock["treset"]

    # the node run's charge leaks too, by a share that depends on the capacitance it gives
    capacitance = light * duration / swing
    for _ in range(3):
        leaky = model.Pixel(ibias, 1, 1, 1, 1, 1, capacitance, 1, integration, conductance)
        capacitance = light * duration * model.kept_share(leaky, start, start + duration) / swing
    return model.Pixel(
        ibias=ibias,
        input_gain=lit_step / light,
        mirror_gain=(currents["lit_source"] - currents["dark_source"]) / lit_step,
        source_ratio=currents["dark_source"] / ibias,
        sink_ratio=currents["dark_sink"] / ibias,
        lsb=(currents["full_sink"] - currents["dark_sink"]) / model.LAST_CODE,
        node_capacitance=capacitance,
        follower_gain=(node["out_lit"] - node["out_dark"]) / swing,
        integration=integration,
        # the held source takes what the branch pushes into N10
        output_conductance=conductance,
        gate_capacitance=currents["gate_f"],
        diode_capacitance=currents["diode_f"],
        gate_conductance=currents["gate_g"],
        diode_conductance=currents["diode_g"],
        gate_release=clamp["clamped_gp"] - clamp["settled_gp"],
        diode_release=clamp["clamped_pd"] - clamp["settled_pd"],
    )


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    ibias = float(os.environ.get("SIGNOFF_IBIAS", "6e-6"))
    clock = timing.read()
    frame, strobe, reset = clock["frame"], clock["tstrobe"], clock["treset"]
    supply = SUPPLY.format(header=header, netlist=netlist, root=ROOT)
    light, duration, start, stop = gain_case()
    ns = lambda seconds: f"{seconds:.6g}"

    node, low, high = NODE_VOLTS
    currents = ngspice.run(folder, "currents", CURRENTS.format(
        corner=corner, supply=supply, light=light, node=node, low=low, high=high, probe=PROBE_HZ,
        mid=model.MID_CODE), CURRENT_NAMES)
    spectrum = measure.read_table(folder / "current.txt", 2)

    begin = frame + reset + start
    node = ngspice.run(folder, "node", NODE.format(
        corner=corner, supply=supply, light=light, start=ns(begin - 0.25e-9), start_edge=ns(begin + 0.25e-9),
        stop=ns(begin + duration - 0.25e-9), stop_edge=ns(begin + duration + 0.25e-9),
        saturate=ns(2 * frame + reset), saturate_edge=ns(2 * frame + reset + 0.5e-9), saturating=SATURATING,
        end=ns(3 * frame), dark_at=ns(strobe), lit_at=ns(frame + strobe), saturated_at=ns(2 * frame + strobe)),
        NODE_NAMES)

    bright = frame / 2
    clamp = ngspice.run(folder, "clamp", CLAMP.format(
        corner=corner, supply=supply, bright=BRIGHT, start=ns(bright), start_edge=ns(bright + 1e-9),
        stop=ns(frame - 1e-9), stop_edge=ns(frame), end=ns(frame + reset + 1e-9),
        settled_at=ns(strobe), clamped_at=ns(frame + reset)), CLAMP_NAMES)

    follower = ngspice.run(folder, "follower", FOLLOWER.format(corner=corner, supply=supply), ["follower_vrms"])
    gain = ngspice.run(folder, "gain", transistor_gain_deck(header, netlist), ["cg10_uv"])

    pixel = fit(currents, node, clamp, light, duration, start, clock, ibias)
    predicted = 1e6 * model.conversion_gain(pixel, start, stop)
    measured = gain["cg10_uv"]
    swing = node["out_saturated"] - node["out_dark"]
    figures = {
        "cg10_uv": predicted,
        "cg10_transistor_uv": measured,
        "cg_error_pct": 100 * abs(predicted / measured - 1),
        "input_gain": pixel.input_gain,
        "mirror_gain": pixel.mirror_gain,
        "source_ratio": pixel.source_ratio,
        "sink_ratio": pixel.sink_ratio,
        "lsb_na": 1e9 * pixel.lsb,
        "half_lsb": (currents["half_sink"] - currents["dark_sink"]) / pixel.lsb,
        "node_ff": 1e15 * pixel.node_capacitance,
        "output_ns": 1e9 * pixel.output_conductance,
        "kept_share": model.kept_share(pixel, start, stop),
        "passed_share": model.passed_share(pixel.input_taus, start, stop, pixel.integration),
        "diode_tau_ns": 1e9 * pixel.input_taus[0],
        "gate_tau_ns": 1e9 * pixel.input_taus[1],
        "follower_gain": pixel.follower_gain,
        "gate_ff": 1e15 * pixel.gate_capacitance,
        "diode_ff": 1e15 * pixel.diode_capacitance,
        "gate_release_mv": 1e3 * pixel.gate_release,
        "diode_release_mv": 1e3 * pixel.diode_release,
        "lsb_mv": 1e3 * model.lsb_volts(pixel),
        "dark_offset_mv": 1e3 * model.dark_signal(pixel, model.MID_CODE),
        "null_code": model.null_code(pixel),
        "swing_v": swing,
        "lag_pct": 100 * model.lag_share(pixel, clamp["bright_gp"] - clamp["clamped_gp"],
                                         clamp["bright_pd"] - clamp["clamped_pd"], swing),
        "noise_e": model.noise_electrons(pixel, [row[0] for row in spectrum], [row[1] ** 2 for row in spectrum],
                                         kelvin, follower["follower_vrms"]),
    }
    print(f"model figures from block runs at {corner}; cg10_transistor_uv is the gain bench's case on the whole pixel")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, timing.TimingError, model.ModelError, KeyError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
