#!/usr/bin/env python3
"""Lag of a trimmed pixel: a dark trim search without mismatch, then the lag bench's frames with the
code and DONE that the search set, at a time step that resolves the reset."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cenmir import ngspice, search, timing

# search frames 2 to 11, final code read in frame 13; then eight imaging frames: settle, dark, a frame
# that just saturates OUT10, dark, 30 uA, dark, 40 uA, dark
SEARCH_FRAMES = 13
LAG_FRAMES = 8
STEP = "20p"

DECK = """cenmir lag at {corner} with the code that a dark search finds there
.include {header}
.include {netlist}
.include {root}/benches/rig.spice

* the frame-rate mode, after the operating point's own
.param mode={mode}

* the trim logic, through d_cosim
{logic}
{held}

* light in the rerun only, each pulse over the second half of its frame and ending on the boundary:
* 2 uA in frame 3, 30 uA in frame 5 (the lag bench's cases) and 40 uA in frame 7, scaled to the mode
.param lit=0
.param isat={{2u * light_scale}} ibright={{30u * light_scale}} ibeyond={{40u * light_scale}}
iph pd 0 pwl(0 0 {{2.5*frame}} 0 {{2.5*frame+1n}} {{lit*isat}} {{3*frame-1n}} {{lit*isat}} {{3*frame}} 0
+ {{4.5*frame}} 0 {{4.5*frame+1n}} {{lit*ibright}} {{5*frame-1n}} {{lit*ibright}} {{5*frame}} 0
+ {{6.5*frame}} 0 {{6.5*frame+1n}} {{lit*ibeyond}} {{7*frame-1n}} {{lit*ibeyond}} {{7*frame}} 0)

.option method=gear reltol=1e-4
.control
set num_threads=1
alterparam strobes=1
reset
save v(out10) v(outr) v(code0) v(code1) v(code2) v(code3) v(code4) v(done)
tran 50p {search_stop} 0 0.5n
{final}
print final0 final1 final2 final3 final4 finaldone

* imaging frames, STROBE low, code held
{hold}
alterparam strobes = 0
alterparam lit = 1
reset
save v(out10) v(outr)
tran {step} {lag_stop} 0 {step}
let signal = v(out10) - v(outr)
{lag}
let saturated_v = saturated - dark
let lag10_sat_pct = 100 * abs(after - dark) / saturated_v
let lag10_bright_pct = 100 * abs(after_bright - dark) / saturated_v
let lag10_beyond_pct = 100 * abs(after_beyond - dark) / saturated_v
let lag10_pct = lag10_sat_pct
if lag10_bright_pct > lag10_sat_pct
  let lag10_pct = lag10_bright_pct
end
print lag10_pct lag10_sat_pct lag10_bright_pct lag10_beyond_pct saturated_v
.endc
.end
"""

FRAMES = ["settling", "dark", "saturated", "after", "bright", "after_bright", "beyond", "after_beyond"]
FIGURES = ["lag10_pct", "lag10_sat_pct", "lag10_bright_pct", "lag10_beyond_pct", "saturated_v"]


def lag_measures(clock):
    """One measure of OUT10 less OUTR at each imaging frame's strobe time."""
    return "\n".join(f"meas tran {name} find signal at={count * clock['frame'] + clock['tstrobe']:.6g}"
                     for count, name in enumerate(FRAMES))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    clock = timing.read()
    frame = clock["frame"]
    found_at = f"{(SEARCH_FRAMES - 1) * frame + clock['tstrobe']:.6g}"
    deck = DECK.format(
        corner=os.environ.get("SIGNOFF_CORNER", "tt"), header=os.environ["SIGNOFF_HEADER"],
        netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, mode=clock["mode"], logic=search.logic(vddd),
        held=search.held(vddd), search_stop=f"{SEARCH_FRAMES * frame:.6g}", final=search.final_measures(found_at),
        hold=search.hold(vddd), step=STEP, lag_stop=f"{LAG_FRAMES * frame:.6g}", lag=lag_measures(clock))
    values = ngspice.run(folder, "lag_trimmed", deck, search.FINAL + FRAMES + FIGURES)
    code = search.code([values[f"final{bit}"] for bit in range(5)], vddd)
    print(f"code = {code}")
    print(f"done = {int(values['finaldone'] > vddd / 2)}")
    for name in FIGURES:
        print(f"{name} = {values[name]:.6g}")
    print(f"first_frame_mv = {1e3 * (values['settling'] - values['dark']):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, timing.TimingError, search.SearchError, KeyError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
