#!/usr/bin/env python3
"""Trim search at one corner without mismatch, with a planted dark current, and the timing of its two
frame-boundary paths read from the same run."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cenmir import measure, ngspice, search, timing

# search frames 2 to 11, each trial a settle frame and a compare frame; the edge early in frame 12 sets
# the final code and DONE, and frame 13 is the trimmed dark frame
SEARCH_FRAMES = range(2, 12)
SETTLE_FRAMES = SEARCH_FRAMES[0::2]
COMPARE_FRAMES = SEARCH_FRAMES[1::2]
TRIMMED_FRAME = 13
DARK_LSB = 5

WAVES = ["v(fclk)", "v(decision)", "v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(code4)", "v(done)",
         "v(xdut.xpixel.bit0)", "v(xdut.xpixel.bit1)", "v(xdut.xpixel.bit2)", "v(xdut.xpixel.bit3)",
         "v(xdut.xpixel.bit4)", "v(xdut.xpixel.half)"]

DECK = """cenmir trim search at {corner} and {mode} Mfps with {dark_lsb} LSB of dark current
.include {header}
.include {netlist}
.include {root}/benches/rig.spice

* the frame-rate mode, after the operating point's own
.param mode={mode}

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
alterparam strobes=1
reset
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


def rising(times, volts, level):
    return [time for time, edge in timing.crossings(times, volts, level) if edge > 0]


def decision_slack(columns, clock, vddd):
    """Worst FCLK less the decision's last crossing of VDDD/2, setup and margin, over the search frames
    whose decision changed, settle and compare frames alike, since the flop samples both; a held
    decision has no path to time."""
    times, fclk, decision = columns[0], columns[1], columns[2]
    clocks = rising(times, fclk, vddd / 2)
    edges = timing.crossings(times, decision, vddd / 2)
    slacks = []
    for count in SEARCH_FRAMES:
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
    """Worst margin of the code path, from each FCLK edge of the search through clock to Q and level_up
    to each BIT line's last crossing of VDD/2 before the next edge, plus the DAC's settling, against
    1 ns before the reset of the following compare frame ends."""
    times = columns[0]
    clocks = rising(times, columns[1], vddd / 2)
    lines = [timing.crossings(times, column, vdd / 2) for column in columns[9:15]]
    slacks = []
    for count in list(SEARCH_FRAMES) + [TRIMMED_FRAME - 1]:
        start = frame_start(count, clock) + clock["tfclk"] - clock["frame"] - clock["fclk_edge"]
        deadline = frame_start(count + 1, clock) + clock["treset"] - 1e-9
        switched = [timing.last_crossing(edges, start, start + clock["frame"]) for edges in lines]
        switched = [time for time in switched if time is not None]
        if switched:
            slacks.append(deadline - max(switched) - clock["tdac"])
    if not slacks or len(clocks) < TRIMMED_FRAME - 2:
        raise search.SearchError("the code never changed during the search")
    return min(slacks)


def figures(values, columns, clock, vdd, vddd):
    codes, signals = [], []
    for count in COMPARE_FRAMES:
        signals.append(values[f"signal{count}"])
        codes.append(search.code([values[f"frame{count}_code{bit}"] for bit in range(5)], vddd))
    final = search.code([values[f"frame{TRIMMED_FRAME}_code{bit}"] for bit in range(5)], vddd)
    # the first two trials lie 8 codes apart and clear of the output's clipping for nulls near 21
    step = search.lsb_volts(signals[:2], codes[:2])
    residual = values[f"signal{TRIMMED_FRAME}"]
    slack, toggles = decision_slack(columns, clock, vddd)
    found = {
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
    # each trial's decisions as the flop takes them, the settle frame's ignored and the compare frame's kept
    for trial, (settle, compare) in enumerate(zip(SETTLE_FRAMES, COMPARE_FRAMES), 1):
        found[f"trial{trial}_settle"] = int(values[f"taken{settle}"] > vddd / 2)
        found[f"trial{trial}_compare"] = int(values[f"taken{compare}"] > vddd / 2)
    return found


def measures(clock):
    lines = []
    for count in list(COMPARE_FRAMES) + [TRIMMED_FRAME]:
        at = frame_start(count, clock) + clock["tstrobe"]
        lines.append(f"meas tran signal{count} find signal at={at:.6g}")
        lines += [f"meas tran frame{count}_code{bit} find v(code{bit}) at={at:.6g}" for bit in range(5)]
    for count in SEARCH_FRAMES:
        at = frame_start(count + 1, clock) + clock["tfclk"] - clock["frame"]
        lines.append(f"meas tran taken{count} find v(decision) at={at:.6g}")
    at = frame_start(TRIMMED_FRAME, clock) + clock["tstrobe"]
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
        waves=" ".join(WAVES), stop=f"{TRIMMED_FRAME * clock['frame']:.6g}", measures=text, mode=clock["mode"])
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
