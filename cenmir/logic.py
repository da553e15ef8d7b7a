"""Self-checking bench of trim_sar around the pixel model, and the reset test, both in Icarus."""

import math
import os
import random
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from cenmir import model, timing

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_sar.sv"
BENCH = ROOT / "benches" / "logic" / "trim_sar_tb.sv"
RESET_BENCH = ROOT / "benches" / "logic" / "trim_sar_reset_tb.sv"

# pixel near tt; the logic sees only the sign of each decision, so any pixel with a 50 mV LSB serves
TT_PIXEL = model.Pixel(ibias=6e-6, input_gain=0.98, mirror_gain=0.98, source_ratio=1.0, sink_ratio=0.936,
                       lsb=6e-6 / 250, node_capacitance=17e-15, follower_gain=0.82, integration=44e-9)

# comparator bench, 10 mismatch samples at tt, comparator extracted
OFFSET_SIGMA = 6.5e-3

# Each decision gets the pixel's temporal noise at OUT10: the noise bench's estimate at tt (1273 e- rms)
# times the gain bench's 7.63 uV/e- at OUT10. The comparator's own noise and that of OUTR's follower are
# not in it, because ngspice devices are silent in a transient and no bench estimates them.
NOISE_RMS = 1273 * 7.63e-6

SEED = 20
RANDOM_CASES = 64
OFFSET_STEPS = (-3, -2, -1, 0, 1, 2, 3)
RAIL_NULLS = (-0.4, -1.5, -6, -16, 32.4, 33.5, 38, 48)

# frames of one case: TRIM rises in frame 0, search frames 1 to 10 (settle and compare in turn), holds,
# TRIM again in frame 13, search frames 14 to 23
FRAMES = 27
SEARCHES = (tuple(range(1, 11)), tuple(range(14, 24)))

STEP, RANDOM, RAIL = 0, 1, 2
FIGURES = ("failures", "cases", "checks")
RESET_FIGURES = ("unknown_outputs", "reset_checks")


class LogicError(RuntimeError):
    pass


@dataclass
class Case:
    kind: int
    null: float
    offset: float
    mismatch: model.Mismatch
    noise: list


def placed(pixel, null, offset):
    """The source mismatch that puts the comparator's null at a given code; null_code is linear in it."""
    start = model.null_code(pixel, model.Mismatch(), offset)
    slope = (model.null_code(pixel, model.Mismatch(source=1e-3), offset) - start) / 1e-3
    mismatch = model.Mismatch(source=(null - start) / slope)
    if abs(model.null_code(pixel, mismatch, offset) - null) > 1e-6:
        raise LogicError(f"null {null} could not be placed")
    return mismatch


def cases(pixel=TT_PIXEL, seed=SEED):
    """Mid-step nulls without noise, random nulls and rails with noise, offsets within 3 sigma."""
    draw = random.Random(seed)
    made = []

    def add(kind, null, offset, noisy):
        noise = [draw.gauss(0, NOISE_RMS) if noisy else 0.0 for _ in range(FRAMES)]
        made.append(Case(kind, null, offset, placed(pixel, null, offset), noise))

    for code in range(model.LAST_CODE + 1):
        add(STEP, code + 0.5, OFFSET_STEPS[code % len(OFFSET_STEPS)] * OFFSET_SIGMA, False)
    for _ in range(RANDOM_CASES):
        add(RANDOM, draw.uniform(0, model.LAST_CODE + 1), draw.uniform(-3, 3) * OFFSET_SIGMA, True)
    for index, null in enumerate(RAIL_NULLS):
        add(RAIL, null, (3 if index % 2 else -3) * OFFSET_SIGMA, True)
    return made


def code_bounds(null, noise_lsb):
    """Final codes that a search can reach when no decision's noise exceeds noise_lsb. A kept trial t
    had t below the null plus its noise, and a cleared one had t at or above the null less its noise,
    so the final code c obeys null - noise - 1 <= c < null + noise (rails aside)."""
    low = math.ceil(null - noise_lsb - 1 - 1e-9)
    high = math.ceil(null + noise_lsb + 1e-9) - 1
    clamp = lambda code: min(max(code, 0), model.LAST_CODE)
    return clamp(low), clamp(high)


def expected(pixel, case, frames):
    """The model's final code for the search frames given, its reachable codes and its residual bound
    in V. Only the compare frames, every second one, decide."""
    samples = iter([case.noise[frame] for frame in frames])
    final = model.search(pixel, case.mismatch, case.offset, lambda: next(samples))
    step = model.lsb_volts(pixel) * (1 + case.mismatch.lsb)
    noise_lsb = max(abs(case.noise[frame]) for frame in frames[1::2]) / step
    if case.kind == STEP:
        low, high = int(case.null), int(case.null)
    else:
        low, high = code_bounds(case.null, noise_lsb)
    return final, low, high, (0.5 + noise_lsb) * step


def decision_mask(pixel, case, noise):
    """The model comparator's decision at every code, bit code without the half cell, bit 32 + code with it."""
    mask = 0
    for done in (False, True):
        for code in range(model.LAST_CODE + 1):
            if model.decision(model.dark_signal(pixel, code, done, case.mismatch), case.offset, noise):
                mask |= 1 << (32 * done + code)
    return mask


def microvolts(volts):
    return int(round(volts * 1e6))


def table(pixel, made, clock):
    """The table that trim_sar_tb reads: a header of times in ps and counts, then per case a line of
    expectations, a line of decision masks (one a frame) and a line of residuals in uV with the
    comparator's offset (32 codes without the half cell, then 32 with it)."""
    picoseconds = lambda seconds: int(round(seconds * 1e12))
    lines = [f"{picoseconds(clock['frame'])} {picoseconds(clock['tstrobe'])} {picoseconds(clock['tfclk'])} "
             f"{len(made)} {FRAMES}"]
    for case in made:
        first, second = expected(pixel, case, SEARCHES[0]), expected(pixel, case, SEARCHES[1])
        words = [case.kind, int(round(case.null * 1000)), microvolts(case.offset)]
        for final, low, high, limit in (first, second):
            words += [final, low, high, math.ceil(limit * 1e6)]
        lines.append(" ".join(str(word) for word in words))
        lines.append(" ".join(f"{decision_mask(pixel, case, case.noise[frame]):016x}" for frame in range(FRAMES)))
        residuals = [model.dark_signal(pixel, code, done, case.mismatch) + case.offset
                     for done in (False, True) for code in range(model.LAST_CODE + 1)]
        lines.append(" ".join(str(microvolts(value)) for value in residuals))
    return "\n".join(lines) + "\n"


def parse(text, names):
    """The figures named, each from exactly one 'name = integer' line of the simulator's output."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in names:
            continue
        if name in found:
            raise LogicError(f"{name} printed twice")
        try:
            found[name] = int(value.strip())
        except ValueError:
            raise LogicError(f"garbled line: {line!r}") from None
        if found[name] < 0:
            raise LogicError(f"negative count: {line!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"no {', '.join(missing)} in the simulator's output")
    return found


def simulate(folder, name, sources, plusargs=()):
    """Compiles with iverilog -g2012 and runs vvp; a tool failure raises LogicError."""
    binary = folder / f"{name}.vvp"
    steps = (["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], ["vvp", "-n", str(binary), *plusargs])
    for step in steps:
        try:
            done = subprocess.run(step, capture_output=True, text=True, cwd=folder)
        except OSError as error:
            raise LogicError(f"{step[0]}: {error.strerror}") from None
        (folder / f"{name}.{step[0]}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise LogicError(f"{step[0]} failed on {name} (exit {done.returncode}), see {folder}/{name}.{step[0]}.log")
    return done.stdout


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    made = cases()
    path = folder / "logic_table.txt"
    path.write_text(table(TT_PIXEL, made, timing.read()))

    output = simulate(folder, "trim_sar_tb", [BENCH, RTL], [f"+table={path}"])
    figures = parse(output, FIGURES)
    if figures["cases"] != len(made):
        raise LogicError(f"the bench ran {figures['cases']} cases of {len(made)}")
    if figures["checks"] == 0:
        raise LogicError("the bench made no checks")
    misses = [line for line in output.splitlines() if line.startswith("miss")]

    reset = parse(simulate(folder, "trim_sar_reset_tb", [RESET_BENCH, RTL]), RESET_FIGURES)
    if reset["reset_checks"] == 0:
        raise LogicError("the reset test made no checks")
    return {**figures, **reset}, misses


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]).resolve()
    figures, misses = run(folder)
    for line in misses:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, timing.TimingError, model.ModelError, KeyError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
