#!/usr/bin/env python3
"""Trim bench: the SAR search through d_cosim, then dark and light frames, then a rerun at 85 C."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cenmir import ngspice, search, timing

# search frames 2 to 11, the final code set early in frame 12, trimmed dark frame 13, light frame 14
TRIM_FRAMES = 14
HOT_FRAMES = 2
HOT_CELSIUS = 85
# the code found at 20 Mfps, held in dark frames of the other modes; the last frame is read
MODE_FRAMES = {10: 2, 50: 3}
LIGHT = 0.6e-6

# decision, trim, rst_n, fclk in; done, code[4:0] out (vlnggen's vectors run from the top bit)
DECK = """cenmir trim search at {corner}
.include {header}
.include {netlist}
.include {root}/benches/rig.spice

.param light={light}

* the trim logic, through d_cosim
{logic}

* standard-cell outputs drive the shifters; in the hot rerun the code found at 27 C is held
{held}

* uniform light in the last frame of the search run
iph pd 0 pwl(0 0 {light_on} 0 {light_on_edge} {{light}} {light_off} {{light}} {light_off_edge} 0)

.option method=gear reltol=1e-4
.control
set num_threads=1
alterparam strobes=1
reset
save v(out10) v(outr) v(code0) v(code1) v(code2) v(code3) v(code4) v(done)
tran 50p {stop} 0 0.5n
let signal = v(out10) - v(outr)
meas tran untrimmed find signal at={untrimmed_at}
meas tran trimmed find signal at={trimmed_at}
meas tran lit find signal at={lit_at}
{final}
print untrimmed trimmed lit final0 final1 final2 final3 final4 finaldone

* same sample at 85 C, code held, dark frames only
{hold}
alterparam light = 0
reset
option temp={hot}
save v(out10) v(outr)
tran 50p {hot_stop} 0 0.5n
let signal = v(out10) - v(outr)
meas tran hot find signal at={hot_at}
print hot

* the same code in the other frame-rate modes, at the corner's temperature
{modes}
.endc
.end
"""

NAMES = ["untrimmed", "trimmed", "lit", *search.FINAL, "hot"]
NAMES += [f"mode{rate}" for rate in MODE_FRAMES]

MODE_RUN = """alterparam mode = {rate}
reset
option temp={celsius}
save v(out10) v(outr)
tran 50p {stop} 0 0.5n
let signal = v(out10) - v(outr)
meas tran mode{rate} find signal at={at}
print mode{rate}"""


def mode_runs(celsius):
    runs = []
    for rate, count in MODE_FRAMES.items():
        clock = timing.read(rate=rate)
        runs.append(MODE_RUN.format(rate=rate, celsius=celsius, stop=f"{count * clock['frame']:.4g}",
                                    at=f"{(count - 1) * clock['frame'] + clock['tstrobe']:.4g}"))
    return "\n\n".join(runs)


def figures(values, vddd):
    code = search.code([values[f"final{k}"] for k in range(5)], vddd)
    residual_mv = 1000 * values["trimmed"]
    untrimmed_mv = 1000 * values["untrimmed"]
    hot_mv = 1000 * values["hot"]
    modes = {}
    for rate in MODE_FRAMES:
        modes[f"residual{rate}_mv"] = 1000 * values[f"mode{rate}"]
        modes[f"residual{rate}_mv2"] = modes[f"residual{rate}_mv"] ** 2
    return {
        "residual2_mv2": residual_mv ** 2,
        "residual_mv": residual_mv,
        "untrimmed2_mv2": untrimmed_mv ** 2,
        "untrimmed_mv": untrimmed_mv,
        "response10_v": values["lit"] - values["trimmed"],
        "hot_residual2_mv2": hot_mv ** 2,
        "hot_residual_mv": hot_mv,
        "code": code,
        "spread_share": (code + 0.5 - search.MID_CODE) / search.MID_CODE,
        "at_rail": int(code in (0, 31)),
        "done": int(values["finaldone"] > vddd / 2),
        **modes,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    clock = timing.read(rate=20)
    frame, strobe = clock["frame"], clock["tstrobe"]
    at_strobe = lambda count: f"{(count - 1) * frame + strobe:.4g}"
    light_start = (TRIM_FRAMES - 1) * frame + 10e-9
    text = DECK.format(
        corner=os.environ.get("SIGNOFF_CORNER", "tt"), header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        root=ROOT, logic=search.logic(vddd), held=search.held(vddd), hold=search.hold(vddd),
        light=LIGHT, light_on=f"{light_start:.4g}", light_on_edge=f"{light_start + 1e-9:.4g}",
        light_off=f"{light_start + 30e-9:.4g}", light_off_edge=f"{light_start + 31e-9:.4g}",
        stop=f"{TRIM_FRAMES * frame:.4g}", untrimmed_at=at_strobe(2), trimmed_at=at_strobe(TRIM_FRAMES - 1),
        final=search.final_measures(at_strobe(TRIM_FRAMES - 1)),
        lit_at=at_strobe(TRIM_FRAMES), hot=HOT_CELSIUS, hot_stop=f"{HOT_FRAMES * frame:.4g}", hot_at=at_strobe(HOT_FRAMES),
        modes=mode_runs(float(os.environ.get("SIGNOFF_TEMP", "27"))))
    for name, value in figures(ngspice.run(folder, "trim", text, NAMES), vddd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, timing.TimingError, search.SearchError, KeyError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
