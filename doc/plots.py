#!/usr/bin/env python3
"""Datasheet plots, drawn from the run folders that signoff sim or signoff run leaves."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot, ticker

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cenmir import measure, search, spice, timing

SIZE = (6.4, 4.0)
DPI = 100


class PlotError(ValueError):
    pass


# reading the runs

def run_folder(roots, bench, corner):
    """The first ROOT/spec/BENCH/CORNER folder that exists, or the same run at 20 Mfps named by its mode."""
    for root in roots:
        for name in (corner, f"{corner}_mode_20.0"):
            folder = Path(root) / "spec" / bench / name
            if folder.is_dir():
                return folder
    raise PlotError(f"no run of {bench} at {corner} under {', '.join(str(root) for root in roots)}")


def read_waves(path, names):
    """Columns of a wrdata file written with wr_singlescale, time first, as a dict of lists."""
    try:
        rows = measure.read_table(path, 1 + len(names))
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    if not all(math.isfinite(value) for row in rows for value in row):
        raise PlotError(f"{path}: a value is not finite")
    columns = [list(column) for column in zip(*rows)]
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise PlotError(f"{path}: the time column does not rise")
    return dict(zip(["time"] + list(names), columns))


def read_figures(path, names):
    try:
        figures = measure.read_printed(path, names)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    for name, value in figures.items():
        if not math.isfinite(value):
            raise PlotError(f"{path}: {name} is {value}")
    return figures


def read_numbered(path, stem):
    """Every figure printed as STEMn = number, keyed by n."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    numbers = sorted({int(number) for number in re.findall(rf"(?m)^\s*{stem}(\d+)\s*=", text)})
    if not numbers:
        raise PlotError(f"{path}: no {stem} figures")
    figures = read_figures(path, [f"{stem}{number}" for number in numbers])
    return {number: figures[f"{stem}{number}"] for number in numbers}


def read_params(path):
    """The .param values of a deck or header, as numbers."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    values = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for pair in line.split()[1:]:
                name, _, word = pair.partition("=")
                value = spice.number(word)
                if value is None:
                    raise PlotError(f"{path}: not a number: {pair}")
                values[name.lower()] = value
    return values


def pwl_at(times, values, when):
    if when <= times[0]:
        return values[0]
    for k in range(1, len(times)):
        if when <= times[k]:
            share = (when - times[k - 1]) / (times[k] - times[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def read_samples(folder, corner, names):
    """Each name's figure in every CORNER_sample_N folder of a bench, in sample order."""
    samples = {}
    for path in Path(folder).glob(f"{corner}_sample_*"):
        number = path.name.rpartition("_")[2]
        if number.isdigit():
            samples[int(number)] = read_figures(path / "command.log", names)
    if not samples:
        raise PlotError(f"{folder}: no samples at {corner}")
    if sorted(samples) != list(range(1, len(samples) + 1)):
        raise PlotError(f"{folder}: samples {sorted(samples)} are not numbered 1 to {len(samples)}")
    return {name: [samples[k][name] for k in sorted(samples)] for name in names}


def view(folder):
    """Which cells a run took as extracted layouts, from the cell file that signoff writes."""
    try:
        lines = (Path(folder) / "cells.spice").read_text().splitlines()
    except OSError as error:
        raise PlotError(f"{folder}/cells.spice: {error.strerror}") from None
    # an extraction of the project's own keeps Magic's title comment, so cells are read from .subckt lines
    cells = [line.split()[1] for line in lines if line.lower().startswith(".subckt ") and len(line.split()) > 1]
    extracted = [cell for cell in cells if any(line.startswith(f"* {cell}, extracted") for line in lines)]
    if not cells:
        raise PlotError(f"{folder}/cells.spice: no cell")
    if not extracted:
        return "schematic cells"
    if len(extracted) == len(cells):
        return "cells extracted"
    return f"schematic cells with {' and '.join(extracted)} extracted"


def revision():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise PlotError(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


# drawing

def caption(bench, corner, folder, rev):
    return f"{bench} bench at {corner}, {view(folder)}, {rev}"


def figure(rows=1):
    return pyplot.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)


def finish(fig, text):
    fig.text(0.01, 0.01, text, fontsize=7, color="dimgray")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    return fig, text


def frame_lines(axis, clock, count):
    for k in range(1, count):
        axis.axvline(1e9 * k * clock["frame"], color="lightgray", linewidth=0.8, zorder=0)


def plot_frames(roots, rev, clock):
    folder = run_folder(roots, "frames", "tt")
    waves = read_waves(folder / "frames.txt", ["out10", "out50", "out100", "outr"])
    figures = read_figures(folder / "run.log", ["light10_v", "dark_offset_mv"])
    fig, axes = figure()
    axis = axes[0][0]
    time = [1e9 * t for t in waves["time"]]
    for name, label in (("out10", "OUT10"), ("out50", "OUT50"), ("out100", "OUT100"), ("outr", "OUTR")):
        axis.plot(time, waves[name], label=label, linewidth=1)
    frame_lines(axis, clock, round(waves["time"][-1] / clock["frame"]))
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("output (V)")
    axis.set_title(f"Six frames, OUT10 signal {figures['light10_v']:.3g} V, "
                   f"dark offset {figures['dark_offset_mv']:.2g} mV", fontsize=10)
    axis.legend(fontsize=8, ncol=2, loc="upper left")
    return finish(fig, caption("frames", "tt", folder, rev))


def plot_swing(roots, rev, clock, corners):
    fig, axes = figure()
    axis = axes[0][0]
    folders = []
    for corner in corners:
        folder = run_folder(roots, "swing", corner)
        frames = read_numbered(folder / "run.log", "frame")
        if sorted(frames) != list(range(len(frames))) or len(frames) < 2:
            raise PlotError(f"{folder}/run.log: frame figures {sorted(frames)} do not run from frame0")
        span = read_figures(folder / "post.log", ["linear10_v"])["linear10_v"]
        # frameK is read at the strobe of frame K + 1, after the settling frame, with K light steps
        step = read_figures(folder / "run.log", ["istep_a"])["istep_a"]
        light = [1e9 * k * step for k in sorted(frames)]
        response = [frames[k] - frames[0] for k in sorted(frames)]
        axis.plot(light, response, marker="o", markersize=3, linewidth=1, label=f"{corner}, linear span {span:.3g} V")
        folders.append(folder)
    axis.set_xlabel("photocurrent (nA)")
    axis.set_ylabel("OUT10 less OUTR, less dark (V)")
    axis.set_title("OUT10 swing over a ramp of light", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="lower right")
    return finish(fig, caption("swing", ", ".join(corners), folders[0], rev))


def plot_lag(roots, rev, clock):
    folder = run_folder(roots, "lag", "tt")
    waves = read_waves(folder / "lag.txt", ["out10", "outr"])
    figures = read_figures(folder / "run.log", ["dark", "after_bright", "lag10_bright_pct"])
    frame = clock["frame"]
    count = round(waves["time"][-1] / frame)
    signal = [out10 - outr for out10, outr in zip(waves["out10"], waves["outr"])]
    fig, axes = pyplot.subplots(1, 2, figsize=SIZE, dpi=DPI)

    # bright frame and the dark frame after it
    start = (count - 2) * frame
    shown = [k for k, t in enumerate(waves["time"]) if t >= start]
    if len(shown) < 2:
        raise PlotError(f"{folder}/lag.txt: nothing after {1e9 * start:.4g} ns")
    axes[0].plot([1e9 * waves["time"][k] for k in shown], [signal[k] for k in shown], linewidth=1)
    axes[0].axvline(1e9 * (count - 1) * frame, color="lightgray", linewidth=0.8, zorder=0)
    axes[0].set_xlabel("time (ns)")
    axes[0].set_ylabel("OUT10 less OUTR (V)")
    axes[0].set_title("Bright frame, then dark", fontsize=10)

    # the dark frame after it less the earlier dark frame, from the end of the reset
    earlier = [(t - frame, value) for t, value in zip(waves["time"], signal) if frame <= t <= 2 * frame]
    later = [(t - (count - 1) * frame, value) for t, value in zip(waves["time"], signal)
             if (count - 1) * frame + clock["treset"] <= t <= count * frame]
    if len(earlier) < 2 or len(later) < 2:
        raise PlotError(f"{folder}/lag.txt: does not cover the dark frames")
    times, values = zip(*earlier)
    difference = [(t, value - pwl_at(times, values, t)) for t, value in later]
    axes[1].plot([1e9 * t for t, _ in difference], [1e3 * value for _, value in difference], linewidth=1)
    axes[1].axvline(1e9 * clock["tstrobe"], color="gray", linestyle=":", linewidth=0.8)
    axes[1].axhline(0, color="lightgray", linewidth=0.8, zorder=0)
    axes[1].plot([1e9 * clock["tstrobe"]], [1e3 * (figures["after_bright"] - figures["dark"])], "o", markersize=4)
    axes[1].set_ylabel("after bright less dark frame 2 (mV)")
    axes[1].set_xlabel("time in frame (ns)")
    axes[1].set_title(f"Lag after the bright frame, {figures['lag10_bright_pct']:.2g} %", fontsize=10)
    return finish(fig, caption("lag", "tt", folder, rev))


def plot_trim_search(roots, rev):
    folder = run_folder(roots, "trim_corner", "tt")
    log = folder / "trim_corner.log"
    signals = read_numbered(log, "signal")
    frames = sorted(signals)
    if len(frames) < 2:
        raise PlotError(f"{log}: fewer than two strobe figures")
    values = read_figures(log, [f"frame{k}_code{bit}" for k in frames for bit in range(5)])
    null = read_figures(folder / "command.log", ["null_code", "code"])
    vddd = read_params(folder / "header.spice").get("vddd")
    if vddd is None:
        raise PlotError(f"{folder}/header.spice: no vddd")
    codes = [search.code([values[f"frame{k}_code{bit}"] for bit in range(5)], vddd) for k in frames]
    fig, axes = figure(2)
    axes[0][0].plot(frames, [1e3 * signals[k] for k in frames], marker="o", linewidth=1)
    axes[0][0].axhline(0, color="gray", linewidth=0.8)
    axes[0][0].set_ylabel("OUT10 less OUTR\nat strobe (mV)")
    axes[0][0].set_title(f"Trim search, final code {null['code']:.0f}, null at {null['null_code']:.3g}",
                         fontsize=10)
    axes[1][0].step(frames, codes, where="mid", marker="o", linewidth=1, label="code")
    axes[1][0].axhline(null["null_code"], color="gray", linestyle="--", linewidth=0.8, label="null")
    axes[1][0].set_ylabel("code")
    axes[1][0].yaxis.set_major_locator(ticker.MaxNLocator(integer=True))
    axes[1][0].set_xlabel("frame (the last one trimmed, DONE high)")
    axes[1][0].set_xticks(frames)
    axes[1][0].legend(fontsize=8, loc="lower right")
    return finish(fig, caption("trim_corner", "tt", folder, rev))


def plot_trim_residual(roots, rev, expected):
    folder = run_folder(roots, "trim", "tt_sample_1").parent
    samples = read_samples(folder, "tt", ["untrimmed_mv", "residual_mv"])
    count = len(samples["residual_mv"])
    if expected and count != expected:
        raise PlotError(f"{folder}: {count} samples, {expected} expected")
    everything = samples["untrimmed_mv"] + samples["residual_mv"]
    low, high = min(everything), max(everything)
    width = (high - low) / 30 or 1
    bins = [low + width * k for k in range(31)]
    fig, axes = figure()
    axis = axes[0][0]
    for name, label in (("untrimmed_mv", "before trim"), ("residual_mv", "after trim")):
        values = samples[name]
        mean = sum(values) / count
        sigma = (sum((value - mean) ** 2 for value in values) / (count - 1)) ** 0.5
        axis.hist(values, bins=bins, alpha=0.6, label=f"{label}, mean {mean:.3g} mV, sigma {sigma:.3g} mV")
    axis.set_xlabel("OUT10 less OUTR in a dark frame (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"Dark residual over {count} mismatch samples", fontsize=10)
    axis.legend(fontsize=8, loc="upper left")
    return finish(fig, caption("trim", f"tt, {count} samples", folder / "tt_sample_1", rev))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("roots", nargs="+", help="folders that signoff sim --out or signoff run filled")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    parser.add_argument("--swing-corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--samples", type=int, default=0, help="samples that the trim run must hold")
    arguments = parser.parse_args()
    rev = revision()
    clock = timing.read()

    # every run is read before any file is written
    figures = {
        "frames": plot_frames(arguments.roots, rev, clock),
        "swing": plot_swing(arguments.roots, rev, clock, arguments.swing_corners.split(",")),
        "lag": plot_lag(arguments.roots, rev, clock),
        "trim_search": plot_trim_search(arguments.roots, rev),
        "trim_residual": plot_trim_residual(arguments.roots, rev, arguments.samples),
    }
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, (fig, text) in figures.items():
        metadata = {"Software": "doc/plots.py (make plots)", "Description": text}
        fig.savefig(out / f"{name}.png", dpi=DPI, metadata=metadata)
        print(f"{out / name}.png")

if __name__ == "__main__":
    try:
        main()
    except (PlotError, timing.TimingError, search.SearchError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
