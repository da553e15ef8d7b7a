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

# the pixel's analog blocks in frames from RST, with the trim code at the mid code
BLOCKS = """vrstp rst_source 0 pulse(0 {vdd} 0 {edge} {edge} {treset-edge} {frame})
rrst rst_source rst 500
xmirror vdd 0 gp d9 d10a d10b d10c vbn s2 s6a s6b s6c mirror_core
xinput vdd 0 pd gp d9 s2 vcg vbpc vbnc input_stage
xclamp vdd 0 rst gp pd vcg vbn reset_clamp
xphotodiode pd 0 photodiode
xbranch10 vdd 0 d10a s6a n10 vbpc vbnc vrst rst branch_10f
xbranch50 vdd 0 d10b s6b n50 vbpc vbnc vrst rst branch_50f
xbranch100 vdd 0 d10c s6c n100 vbpc vbnc vrst rst branch_100f
xdac vdd 0 s6a vbn vbnc 0 0 0 0 vdd 0 trim_dac
"""

# mirror, input stage, clamp and trim dac at their operating point, each branch node held mid-range.
# Every step away from the first operating point is a dc sweep: an operating point solved afresh for
# the lit pixel fell into a dead state of the bias cell in one mismatch sample.
CURRENTS = """cenmir model blocks at {corner}: mirror, input stage and trim dac currents
{supply}

xmirror vdd 0 gp d9 d10a d10b d10c vbn s2 s6a s6b s6c mirror_core
vm9 d9 d9_input 0
xinput vdd 0 pd gp d9_input s2 vcg vbpc vbnc input_stage
xclamp vdd 0 0 gp pd vcg vbn reset_clamp
xphotodiode pd 0 photodiode
iph pd 0 dc 0 ac 0
igate 0 gp dc 0 ac 0
idiode 0 pd dc 0 ac 0

* series sources read M10a's current, the subtraction's and the held node's
vsource d10a d10a_branch 0
vsink s6a_branch s6a 0
xbranch10 vdd 0 d10a_branch s6a_branch n10 vbpc vbnc vrst 0 branch_10f
vsource50 d10b d10b_branch 0
vsource100 d10c d10c_branch 0
xbranch50 vdd 0 d10b_branch s6b n50 vbpc vbnc vrst 0 branch_50f
xbranch100 vdd 0 d10c_branch s6c n100 vbpc vbnc vrst 0 branch_100f
vn10 hold 0 {node}
vheld hold n10 0
hsense sense 0 vheld 1
rsense sense 0 1meg
vn50 n50 0 {node}
vn100 n100 0 {node}

* code 0, 15, 16 or 31 from two sources, and the half cell
xdac vdd 0 s6a vbn vbnc lowbits lowbits lowbits lowbits topbit halfbit trim_dac
vlow lowbits 0 0
vtop topbit 0 0
vhalf halfbit 0 0

.control
set num_threads=1
set wr_singlescale
op
let ibias_a = @iibias[dc]
print ibias_a
let dark_m9 = i(vm9)
let dark_source = i(vsource)
let dark_sink = i(vsink)
let dark_source50 = i(vsource50)
let dark_source100 = i(vsource100)
print dark_m9 dark_source dark_sink dark_source50 dark_source100

* current noise into the held node
noise v(sense) iph dec 20 10k 100g
setplot noise1
wrdata current.txt onoise_spectrum

* gp and pd capacitance from their admittance
alter @igate[acmag] = 1
ac lin 1 {probe} {probe}
let gate_f = imag(1 / v(gp)) / (2 * pi * {probe})
let gate_g = real(1 / v(gp))
print gate_f gate_g
alter @igate[acmag] = 0
alter @idiode[acmag] = 1
ac lin 1 {probe} {probe}
let diode_f = imag(1 / v(pd)) / (2 * pi * {probe})
let diode_g = real(1 / v(pd))
print diode_f diode_g
alter @idiode[acmag] = 0

* each dc figure is taken at the sweep's last point, since the stop value can fall a rounding short
dc iph 0 {light} {light_step}
let last = length(i(vm9)) - 1
let lit_m9 = i(vm9)[last]
let lit_source = i(vsource)[last]
let lit_source50 = i(vsource50)[last]
let lit_source100 = i(vsource100)[last]
print lit_m9 lit_source lit_source50 lit_source100

* output conductance at the mid code, where the frames run
alter vtop dc = {vdd}
dc vn10 {low} {high} 0.05
let last = length(i(vheld)) - 1
let low_net = i(vheld)[0]
let high_net = i(vheld)[last]
print low_net high_net

dc vlow 0 {vdd} {bit_step}
let last = length(i(vsink)) - 1
let full_sink = i(vsink)[last]
print full_sink
alter vtop dc = 0
dc vhalf 0 {vdd} {bit_step}
let last = length(i(vsink)) - 1
let half_sink = i(vsink)[last]
print half_sink
.endc
.end
"""

CURRENT_NAMES = ["ibias_a", "dark_m9", "dark_source", "dark_sink", "dark_source50", "dark_source100", "lit_source50", "lit_source100", "gate_f", "gate_g", "diode_f", "diode_g", "lit_m9", "lit_source", "low_net", "high_net",
                 "full_sink", "half_sink"]

# the pixel's blocks in the dark at the mid code, a known charge added at D10A in frame 2 and frame 3
# driven into saturation, so N10's capacitance includes what its cascodes pass from D10A and S6A
NODE = """cenmir model blocks at {corner}: N10's capacitance, the follower's gain and the swing
{supply}
{blocks}{signals}
xfollow10 vdd 0 n10 out10 vbf rst follower
xfollow50 vdd 0 n50 out50 vbf rst follower
xfollow100 vdd 0 n100 out100 vbf rst follower
xwire_n10 n10 0 cparasitic c=0.5f
xwire_n50 n50 0 cparasitic c=0.5f
xwire_n100 n100 0 cparasitic c=0.5f
xwire_out10 out10 0 cparasitic c=2f
xwire_out50 out50 0 cparasitic c=2f
xwire_out100 out100 0 cparasitic c=2f
cout10 out10 0 100f
cout50 out50 0 100f
cout100 out100 0 100f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(n10) v(out10) v(n50) v(out50) v(n100) v(out100)
tran 50p {end} 0 0.5n
{measures}
.endc
.end
"""

# charge for a swing near 1 V and a current that saturates, at each branch's source
BRANCHES = {"10": ("a", 1, 2e-6), "50": ("b", 3, 10e-6), "100": ("c", 6, 20e-6)}
NODE_NAMES = [f"{kind}{branch}" for branch in BRANCHES
              for kind in ("node_dark", "node_lit", "out_dark", "out_lit", "out_saturated")]


def node_deck_parts(light, times):
    """The injected sources and the measures of the node run, one set for each branch."""
    signals, measures = [], []
    for branch, (source, share, saturating) in BRANCHES.items():
        signals.append(f"isignal{branch} vdd d10{source} pwl(0 0 {times['start']} 0 "
                       f"{times['start_edge']} {share * light} {times['stop']} {share * light} {times['stop_edge']} 0\n"
                       f"+ {times['saturate']} 0 {times['saturate_edge']} {saturating})")
        for name, node, at in (("node_dark", "n", "dark_at"), ("node_lit", "n", "lit_at"), ("out_dark", "out", "dark_at"),
                               ("out_lit", "out", "lit_at"), ("out_saturated", "out", "saturated_at")):
            measures.append(f"meas tran {name}{branch} find v({node}{branch}) at={times[at]}")
    measures.append("print " + " ".join(NODE_NAMES))
    return "\n".join(signals), "\n".join(measures)


# GP and PD at the end of a reset after a dark frame and after a saturating one
CLAMP = """cenmir model blocks at {corner}: the clamp's levels on GP and PD
{supply}
.param light=0
{blocks}iph pd 0 pwl(0 0 {start} 0 {start_edge} {{light}} {stop} {{light}} {stop_edge} 0)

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


def gain_case(values, clock):
    """The charge of the gain bench's light frame and when it falls, from the figures that its own run
    printed: amperes, seconds, and start and stop in s after that frame's reset ends. The pulse's
    0.5 ns edges are counted from their middle."""
    try:
        current, duration, rise = values["charge_a"], values["charge_s"], values["charge_start"]
    except KeyError as error:
        raise ValueError(f"the gain run printed no {error.args[0]}") from None
    if not (current > 0 and duration > 0 and rise > 0):
        raise ValueError(f"the gain run printed a light pulse of {current} A for {duration} s at {rise} s")
    centre = rise + 0.25e-9
    start = centre - (centre // clock["frame"]) * clock["frame"] - clock["treset"]
    return current, duration, start, start + duration


def transistor_gain_deck(text, header, netlist):
    """The gain bench's own deck with the kit and cells from signoff in place of the leaf includes."""
    if ".include leaves.spice" not in text:
        raise ValueError("benches/gain.sp no longer includes leaves.spice")
    text = text.replace(".include leaves.spice", f".include {header}\n.include {netlist}")
    return re.sub(r"^\.include (\w+\.spice)", rf".include {ROOT}/benches/\1", text, flags=re.M)


def branches(currents, node, light, duration):
    """The three branches' gains, capacitances and swings from the block runs."""
    lit_step = currents["lit_m9"] - currents["dark_m9"]
    made = {}
    for branch, (_, share, _) in BRANCHES.items():
        suffix = "" if branch == "10" else branch
        swing = node[f"node_lit{branch}"] - node[f"node_dark{branch}"]
        if swing <= 0:
            raise ngspice.SimulationError(f"the charge did not move N{branch}")
        made[branch] = model.Branch(
            mirror_gain=(currents[f"lit_source{suffix}"] - currents[f"dark_source{suffix}"]) / lit_step,
            node_capacitance=share * light * duration / swing,
            follower_gain=(node[f"out_lit{branch}"] - node[f"out_dark{branch}"]) / swing,
            swing=node[f"out_saturated{branch}"] - node[f"out_dark{branch}"])
    return made


def fit(currents, node, clamp, light, duration, start, clock, ibias):
    """The corner's model parameters from the block runs."""
    lit_step = currents["lit_m9"] - currents["dark_m9"]
    swing = node["node_lit10"] - node["node_dark10"]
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
        integration=integration,

        # currents run: mirror, input stage and trim dac at their operating point
        input_gain=lit_step / light,
        mirror_gain=(currents["lit_source"] - currents["dark_source"]) / lit_step,
        source_ratio=currents["dark_source"] / ibias,
        sink_ratio=currents["dark_sink"] / ibias,
        lsb=(currents["full_sink"] - currents["dark_sink"]) / model.LAST_CODE,
        # the held source takes what the branch pushes into N10
        output_conductance=conductance,
        gate_capacitance=currents["gate_f"],
        diode_capacitance=currents["diode_f"],
        gate_conductance=currents["gate_g"],
        diode_conductance=currents["diode_g"],

        # node run: the branch with its follower, a known charge at D10A
        node_capacitance=capacitance,
        follower_gain=(node["out_lit10"] - node["out_dark10"]) / swing,

        # clamp run: GP and PD at the end of a reset against their settled dark levels
        gate_release=clamp["clamped_gp"] - clamp["settled_gp"],
        diode_release=clamp["clamped_pd"] - clamp["settled_pd"],
    )


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    vdd = float(os.environ["SIGNOFF_VDD"])
    clock = timing.read()
    frame, strobe, reset = clock["frame"], clock["tstrobe"], clock["treset"]
    supply = SUPPLY.format(header=header, netlist=netlist, root=ROOT)
    gain_deck = (ROOT / "benches" / "gain.sp").read_text()
    gain = ngspice.run(folder, "gain", transistor_gain_deck(gain_deck, header, netlist),
                       ["cg10_uv", "charge_a", "charge_s", "charge_start"])
    light, duration, start, stop = gain_case(gain, clock)
    ns = lambda seconds: f"{seconds:.6g}"

    node, low, high = NODE_VOLTS
    currents = ngspice.run(folder, "currents", CURRENTS.format(
        corner=corner, supply=supply, light=light, light_step=light / 5, node=node, low=low, high=high,
        probe=PROBE_HZ, vdd=vdd, bit_step=vdd / 10), CURRENT_NAMES)
    spectrum = measure.read_table(folder / "current.txt", 2)

    begin = frame + reset + start
    times = {"start": ns(begin - 0.25e-9), "start_edge": ns(begin + 0.25e-9), "stop": ns(begin + duration - 0.25e-9),
             "stop_edge": ns(begin + duration + 0.25e-9), "saturate": ns(2 * frame + reset),
             "saturate_edge": ns(2 * frame + reset + 0.5e-9), "dark_at": ns(strobe), "lit_at": ns(frame + strobe),
             "saturated_at": ns(2 * frame + strobe)}
    signals, measures = node_deck_parts(light, times)
    node = ngspice.run(folder, "node", NODE.format(
        corner=corner, supply=supply, blocks=BLOCKS, signals=signals, measures=measures, end=ns(3 * frame)), NODE_NAMES)

    bright = frame / 2
    clamp = ngspice.run(folder, "clamp", CLAMP.format(
        corner=corner, supply=supply, blocks=BLOCKS, bright=BRIGHT, start=ns(bright), start_edge=ns(bright + 1e-9),
        stop=ns(frame - 1e-9), stop_edge=ns(frame), end=ns(frame + reset + 1e-9),
        settled_at=ns(strobe), clamped_at=ns(frame + reset)), CLAMP_NAMES)

    follower = ngspice.run(folder, "follower", FOLLOWER.format(corner=corner, supply=supply), ["follower_vrms"])

    pixel = fit(currents, node, clamp, light, duration, start, clock, currents["ibias_a"])
    predicted = 1e6 * model.conversion_gain(pixel, start, stop)
    measured = gain["cg10_uv"]
    hdr = branches(currents, node, light, duration)
    swing = hdr["10"].swing
    figures = {
        "cg10_uv": predicted,
        "cg10_transistor_uv": measured,
        "cg_error_pct": 100 * abs(predicted / measured - 1),
        **model.printed(pixel),
        "half_lsb": (currents["half_sink"] - currents["dark_sink"]) / pixel.lsb,
        "kept_share": model.kept_share(pixel, start, stop),
        "passed_share": model.passed_share(pixel.input_taus, start, stop, pixel.integration),
        "diode_tau_ns": 1e9 * pixel.input_taus[0],
        "gate_tau_ns": 1e9 * pixel.input_taus[1],
        "lsb_mv": 1e3 * model.lsb_volts(pixel),
        "dark_offset_mv": 1e3 * model.dark_signal(pixel, model.MID_CODE),
        "null_code": model.null_code(pixel),
        "swing_v": swing,
        "lag_pct": 100 * model.lag_share(pixel, clamp["bright_gp"] - clamp["clamped_gp"],
                                         clamp["bright_pd"] - clamp["clamped_pd"], swing),
        "noise_e": model.noise_electrons(pixel, [row[0] for row in spectrum], [row[1] ** 2 for row in spectrum],
                                         kelvin, follower["follower_vrms"]),
    }
    for branch, made in hdr.items():
        figures[f"gain{branch}_uv"] = 1e6 * model.ELECTRON * pixel.input_gain * made.mirror_gain / made.node_capacitance
        figures[f"mirror_gain{branch}"] = made.mirror_gain
        figures[f"node{branch}_ff"] = 1e15 * made.node_capacitance
        figures[f"follower_gain{branch}"] = made.follower_gain
        figures[f"swing{branch}_v"] = made.swing
        figures[f"full_scale{branch}_ua"] = 1e6 * model.branch_full_scale(pixel, made)
    print(f"model figures from block runs at {corner}; cg10_transistor_uv is the gain bench's case on the whole pixel")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, timing.TimingError, model.ModelError, KeyError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
