"""The model's longer records: dark maps of a small array before and after trim, and the HDR transfer
curve of the three branches, from model bench runs with mismatch samples."""

import argparse
import re
import math
import random
import statistics
import subprocess
import sys
from pathlib import Path

from cenmir import model, spice

BRANCHES = ("10", "50", "100")
ARRAY = 32
SEED = 7


class RecordError(ValueError):
    pass


def figures(log, names=None):
    """Every 'name = number' line of a log, or the named ones, each of which must be there."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise RecordError(f"{log}: {error.strerror}") from None
    if names is None:
        names = sorted(set(re.findall(r"(?m)^\s*([a-z_0-9]+)\s*=\s*\S+", text)))
    found, missing, garbled = spice.printed(text, names)
    if missing or garbled:
        raise RecordError(f"{log}: {'no ' + missing[0] if missing else garbled[0]}")
    return found


def runs(folder, bench):
    """The printed figures of the nominal run at tt and of each mismatch sample."""
    base = Path(folder) / "spec" / bench
    log = "command.log" if bench == "model" else "run.log"
    nominal = base / "tt" / log
    samples = sorted(base.glob(f"tt_sample_*/{log}"), key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not nominal.exists() or len(samples) < 2:
        raise RecordError(f"{base}: a nominal tt run and two mismatch samples or more are needed")
    return figures(nominal), [figures(path) for path in samples]


def branches(printed):
    return {branch: model.Branch(
        mirror_gain=printed[f"mirror_gain{branch}"], node_capacitance=printed[f"node{branch}_ff"] * 1e-15,
        follower_gain=printed[f"follower_gain{branch}"], swing=printed[f"swing{branch}_v"]) for branch in BRANCHES}


def spreads(nominal, samples):
    """Relative sigma of M10a's and M6a's currents and of the LSB, and the sigma of GP's release in V."""
    def sigma(values):
        return statistics.stdev(values)
    return {
        "source": sigma([sample["source_ratio"] / nominal["source_ratio"] - 1 for sample in samples]),
        "sink": sigma([sample["sink_ratio"] / nominal["sink_ratio"] - 1 for sample in samples]),
        "lsb": sigma([sample["lsb_na"] / nominal["lsb_na"] - 1 for sample in samples]),
        "release": 1e-3 * sigma([sample["gate_release_mv"] for sample in samples]),
    }


def dark_maps(pixel, spread, offset_sigma, size=ARRAY, seed=SEED):
    """OUT10 less OUTR of every pixel of a size x size array at the mid code, and after each pixel's own
    trim search with its comparator offset and the half cell on."""
    draw = random.Random(seed)
    before, after, codes = [], [], []
    for _ in range(size):
        rows = ([], [], [])
        for _ in range(size):
            mismatch = model.Mismatch(source=draw.gauss(0, spread["source"]), sink=draw.gauss(0, spread["sink"]),
                                      lsb=draw.gauss(0, spread["lsb"]))
            own = model.Pixel(**{**pixel.__dict__, "gate_release": pixel.gate_release + draw.gauss(0, spread["release"])})
            code = model.search(own, mismatch, draw.gauss(0, offset_sigma))
            rows[0].append(model.dark_signal(own, model.MID_CODE, False, mismatch))
            rows[1].append(model.dark_signal(own, code, True, mismatch))
            rows[2].append(code)
        before.append(rows[0])
        after.append(rows[1])
        codes.append(rows[2])
    return before, after, codes


def rms(rows):
    values = [value for row in rows for value in row]
    return math.sqrt(sum(value * value for value in values) / len(values))


def hdr_curve(pixel, made, points=121):
    """Photocurrents from 1 nA to 100 uA and each branch's output at them."""
    currents = [1e-9 * 10 ** (5 * k / (points - 1)) for k in range(points)]
    return currents, {branch: [model.branch_signal(pixel, made[branch], current) for current in currents]
                      for branch in BRANCHES}


def revision():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    if done.returncode:
        raise RecordError("git describe failed")
    return done.stdout.strip()


def draw(pixel, made, maps, currents, curves, noise_electrons, caption, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    before, after, _ = maps
    figure, axes = pyplot.subplots(1, 2, figsize=(6.4, 3.2), dpi=100, constrained_layout=True)
    limit = max(abs(value) for row in before for value in row) * 1e3
    for axis, rows, title in ((axes[0], before, "mid code"), (axes[1], after, "after trim")):
        image = axis.imshow([[1e3 * value for value in row] for row in rows], cmap="coolwarm", vmin=-limit, vmax=limit)
        axis.set_title(f"{title}, {1e3 * rms(rows):.1f} mV rms", fontsize=9)
        axis.set_xticks([])
        axis.set_yticks([])
    figure.colorbar(image, ax=axes, shrink=0.8, label="OUT10 less OUTR, dark (mV)")
    figure.suptitle(caption, fontsize=7)
    figure.savefig(folder / "fpn_map.png")
    pyplot.close(figure)

    figure, axis = pyplot.subplots(figsize=(6.4, 4.0), dpi=100, constrained_layout=True)
    for branch in BRANCHES:
        axis.semilogx([1e6 * current for current in currents], curves[branch], label=f"OUT{branch}")
    floor = noise_electrons * model.ELECTRON / pixel.integration
    axis.axvline(1e6 * floor, color="grey", linestyle=":", label="noise floor of OUT10")
    axis.set_xlabel("photocurrent over the window (uA)")
    axis.set_ylabel("output less dark (V)")
    axis.legend(fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    axis.set_title(caption, fontsize=7)
    figure.savefig(folder / "hdr_curve.png")
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model_runs", help="signoff sim output folder of the model bench with samples")
    parser.add_argument("comparator_runs", help="signoff sim output folder of the comparator bench with samples")
    parser.add_argument("--plots", help="folder for fpn_map.png and hdr_curve.png")
    arguments = parser.parse_args()

    nominal, samples = runs(arguments.model_runs, "model")
    comparator, offsets = runs(arguments.comparator_runs, "comparator")
    pixel = model.from_printed(nominal)
    made = branches(nominal)
    spread = spreads(nominal, samples)
    offset_sigma = 1e-3 * statistics.stdev([sample["offset_mv"] for sample in offsets])
    maps = dark_maps(pixel, spread, offset_sigma)
    currents, curves = hdr_curve(pixel, made)
    floor = nominal["noise_e"] * model.ELECTRON / pixel.integration

    print(f"model at tt from {len(samples)} mismatch samples of the model bench and {len(offsets)} of the comparator bench")
    print(f"source_sigma_pct = {100 * spread['source']:.4g}")
    print(f"sink_sigma_pct = {100 * spread['sink']:.4g}")
    print(f"lsb_sigma_pct = {100 * spread['lsb']:.4g}")
    print(f"release_sigma_mv = {1e3 * spread['release']:.4g}")
    print(f"comparator_sigma_mv = {1e3 * offset_sigma:.4g}")
    print(f"array = {ARRAY} x {ARRAY}, seed {SEED}")
    print(f"untrimmed_rms_mv = {1e3 * rms(maps[0]):.4g}")
    print(f"trimmed_rms_mv = {1e3 * rms(maps[1]):.4g}")
    codes = [code for row in maps[2] for code in row]
    print(f"codes_at_rail = {sum(code in (0, model.LAST_CODE) for code in codes)}")
    for branch in BRANCHES:
        print(f"full_scale{branch}_ua = {1e6 * model.branch_full_scale(pixel, made[branch]):.4g}")
    print(f"noise_floor_na = {1e9 * floor:.4g}")
    span = model.branch_full_scale(pixel, made["100"]) / floor
    print(f"dynamic_range_db = {20 * math.log10(span):.4g}")
    if arguments.plots:
        caption = f"model at tt, parameters from make records at {revision()} (schematic cells, extracted mirror_core)"
        folder = Path(arguments.plots)
        folder.mkdir(parents=True, exist_ok=True)
        draw(pixel, made, maps, currents, curves, nominal["noise_e"], caption, folder)


if __name__ == "__main__":
    try:
        main()
    except (RecordError, model.ModelError, statistics.StatisticsError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
