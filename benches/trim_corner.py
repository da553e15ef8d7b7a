#!/usr/bin/env python3
"""Trim search at one corner without mismatch, with a planted dark current, and the timing of its two
frame-boundary paths read from the same run."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cenmir import measure, ngspice, search, timing

# trials in frames 2 to 6, the trimmed dark frame is 7
SEARCH_FRAMES = 7
TRIAL_FRAMES = range(2, 7)
DARK_LSB = 5

WAVES = ["v(fclk)", "v(decision)", "v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(code4)", "v(done)",
         "v(xdut.xpixel.bit0)", "v(xdut.xpixel.bit1)", "v(xdut.xpixel.bit2)", "v(xdut.xpixel.bit3)",
         "v(xdut.xpixel.bit4)", "v(xdut.xpixel.half)"]

DECK = """cenmir trim search at {corner} with {dark_lsb} LSB of dark current
.include {header}
.include {netlist}
.include {root}/benches/rig.spice

* the trim logic, through d_cosim
{logic}

* standard-cell outputs drive the shifters
rcode0 sar0 code0 1k
rcode1 sar1 code1 1k
rcode2 sar2 code2 1k
rcode3 sar3 code3 1k
rcode4 sar4 code4 1k
rdone sar_done done 1k

* dark current at PD, in LSB of IBIAS/250, so the null sits away from the mid code
idark pd 0 {{{dark_lsb} * ibias / 250}}

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
save v(out10) v(outr) {waves}
tran 50p {stop} 0 0.5n
let signal = v(out10) - v(outr)
{measures}
wrdata waves.txt {waves}
.endc
.end
"""


def frame_start(count, clock):
    return (count - 1) * clock["frame"]


def decision_slack(columns, clock, vddd):
    """Worst FCLK less the decision's last crossing of VDDD/2, setup and margin, over the trial frames
    whose decision changed; a held decision has no path to time."""
    times, fclk, decision = columns[0], columns[1], columns[2]
    clocks = [time for time, edge in timing.crossings(times, fclk, vddd / 2) if edge > 0]
    edges = timing.crossings(times, decision, vddd / 2)
    slacks = []
    for count in TRIAL_FRAMES:
        strobe = frame_start(count, clock) + clock["tstrobe"]
        settled = timing.last_crossing(edges, strobe, strobe + clock["frame"])
        if settled is None:
            continue
        sampled = [time for time in clocks if time > strobe]
        if not sampled:
            raise search.SearchError(f"no FCLK after the strobe of frame {count}")
        slacks.append(sampled[0] - settled - clock["tsetup"] - clock["tmargin"])
    if not slacks:
        raise search.SearchError("the decision never changed during the search")
    return min(slacks), len(slacks)


def code_slack(columns, clock, vdd, vddd):
    """Worst margin of the code path, from FCLK through clock to Q and level_up to each BIT line at
    VDD/2, plus the DAC's settling, against 1 ns before the next reset ends."""
    times = columns[0]
    clocks = [time for time, edge in timing.crossings(times, columns[1], vddd / 2) if edge > 0]
    lines = [timing.crossings(times, column, vdd / 2) for column in columns[9:15]]
    slacks = []
    for count in range(1, SEARCH_FRAMES):
        start = frame_start(count, clock) + clock["tfclk"] - clock["fclk_edge"]
        deadline = frame_start(count + 1, clock) + clock["treset"] - 1e-9
        switched = [timing.last_crossing(edges, start, deadline) for edges in lines]
        switched = [time for time in switched if time is not None]
        if switched:
            slacks.append(deadline - max(switched) - clock["tdac"])
    if not slacks or len(clocks) < SEARCH_FRAMES - 1:
        raise search.SearchError("the code never changed during the search")
    return min(slacks)


def figures(values, columns, clock, vdd, vddd):
    codes, signals = [], []
    for count in TRIAL_FRAMES:
        signals.append(values[f"signal{count}"])
        codes.append(search.code([values[f"frame{count}_code{bit}"] for bit in range(5)], vddd))
    final = search.code([values[f"frame{SEARCH_FRAMES}_code{bit}"] for bit in range(5)], vddd)
    # the first two trials lie 8 codes apart and clear of the output's clipping for nulls near 21
    step = search.lsb_volts(signals[:2], codes[:2])
    residual = values[f"signal{SEARCH_FRAMES}"]
    slack, toggles = decision_slack(columns, clock, vddd)
    return {
        "code": final,
        "done": int(values["final_done"] > vddd / 2),
        "residual_mv": 1e3 * residual,
        "residual_lsb": abs(residual) / step,
        "lsb_mv": 1e3 * step,
        "null_code": final + 0.5 + residual / step,
        "untrimmed_mv": 1e3 * signals[0],
        "first_code": codes[0],
        "decision_slack_ns": 1e9 * slack,
        "decisions_timed": toggles,
        "code_slack_ns": 1e9 * code_slack(columns, clock, vdd, vddd),
    }


def measures(clock):
    lines = []
    for count in list(TRIAL_FRAMES) + [SEARCH_FRAMES]:
        at = frame_start(count, clock) + clock["tstrobe"]
        lines.append(f"meas tran signal{count} find signal at={at:.6g}")
        lines += [f"meas tran frame{count}_code{bit} find v(code{bit}) at={at:.6g}" for bit in range(5)]
    at = frame_start(SEARCH_FRAMES, clock) + clock["tstrobe"]
    lines.append(f"meas tran final_done find v(done) at={at:.6g}")
    names = [line.split()[2] for line in lines]
    lines.append("print " + " ".join(names))
    return "\n".join(lines), names


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    clock = timing.read()
    text, names = measures(clock)
    deck = DECK.format(
        corner=os.environ.get("SIGNOFF_CORNER", "tt"), header=os.environ["SIGNOFF_HEADER"],
        netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, logic=search.logic(vddd), dark_lsb=DARK_LSB,
        waves=" ".join(WAVES), stop=f"{SEARCH_FRAMES * clock['frame']:.6g}", measures=text)
    values = ngspice.run(folder, "trim_corner", deck, names)
    rows = measure.read_table(folder / "waves.txt", 1 + len(WAVES))
    columns = [list(column) for column in zip(*rows)]
    for name, value in figures(values, columns, clock, vdd, vddd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, timing.TimingError, search.SearchError, measure.MeasureError,
            KeyError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
