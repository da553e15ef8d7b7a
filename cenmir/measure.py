"""Figures that ngspice's own measures can't give: the linear swing and the noise window."""

import math
import sys
from pathlib import Path

from cenmir import spice, timing

ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23


class MeasureError(ValueError):
    pass


def read_table(path, columns):
    """Rows of floats from a wrdata file; a short, empty or unparsable file raises MeasureError."""
    rows = []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) < columns:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, {columns} expected")
        rows.append(values[:columns])
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows, too few to measure")
    return rows


def linear_span(times, volts, tolerance=0.01):
    """The largest rise from the first sample whose every sample lies within tolerance of the rise
    from the straight line through the first sample and that endpoint."""
    if len(times) != len(volts) or len(times) < 2:
        raise MeasureError("linear_span needs two equal lists of two samples or more")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("linear_span needs rising times")
    start_time, start = times[0], volts[0]
    best = 0.0
    for end in range(1, len(times)):
        rise = volts[end] - start
        if rise <= best:
            continue
        slope = rise / (times[end] - start_time)
        worst = max(abs(volts[k] - start - slope * (times[k] - start_time)) for k in range(end + 1))
        if worst <= tolerance * rise:
            best = rise
    return best


def window_charge_noise(frequencies, densities, window):
    """Rms charge, in coulombs, of a current noise (one-sided A^2/Hz) integrated for a window of
    seconds: the integral of S(f) (sin(pi f T) / (pi f))^2, trapezoidal in f."""
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise MeasureError("window_charge_noise needs two equal lists of two points or more")
    if window <= 0 or any(density < 0 for density in densities):
        raise MeasureError("window_charge_noise needs a positive window and densities")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])) or frequencies[0] <= 0:
        raise MeasureError("window_charge_noise needs positive, rising frequencies")

    def shaped(frequency, density):
        argument = math.pi * frequency * window
        return density * (math.sin(argument) / (math.pi * frequency)) ** 2

    total = 0.0
    for k in range(1, len(frequencies)):
        step = frequencies[k] - frequencies[k - 1]
        total += 0.5 * step * (shaped(frequencies[k - 1], densities[k - 1]) + shaped(frequencies[k], densities[k]))
    return math.sqrt(total)


def reset_noise_electrons(capacitance, kelvin):
    return math.sqrt(BOLTZMANN * kelvin * capacitance) / ELECTRON


def read_printed(path, names):
    """The last value printed as 'name = number' for each name in a log; a missing one raises MeasureError."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    found, missing, garbled = spice.printed(text, names)
    if missing:
        raise MeasureError(f"{path}: {missing[0]} was not printed")
    if garbled:
        raise MeasureError(f"{path}: {garbled[0]} is not a number")
    return found


def noise_electrons(spectrum, printed, kelvin, window=45e-9):
    """Input-referred noise of the 10 fF branch, in electrons rms, and its parts.

    spectrum holds rows of (f, output noise in A/rtHz, f, input noise in A/rtHz) at the held node;
    printed holds cnode_f (F), follower_gain_f and follower_vrms (V) at OUT10, and cpd_f and cgp_f (F),
    the photodiode and gate nodes that the reset clamp samples."""
    frequencies = [row[0] for row in spectrum]
    output = [row[1] ** 2 for row in spectrum]
    if spectrum[0][3] <= 0:
        raise MeasureError("the input-referred noise is zero at the lowest frequency")
    gain = spectrum[0][1] / spectrum[0][3]
    capacitance, follower_gain = printed["cnode_f"], printed["follower_gain_f"]
    clamped = printed["cpd_f"] + printed["cgp_f"]
    if capacitance <= 0 or follower_gain <= 0 or printed["cpd_f"] <= 0 or printed["cgp_f"] <= 0:
        raise MeasureError("node capacitances and follower gain must be positive")
    parts = {
        "mirror_e": window_charge_noise(frequencies, output, window) / ELECTRON / gain,
        "reset_e": reset_noise_electrons(capacitance, kelvin),
        "follower_e": printed["follower_vrms"] / follower_gain * capacitance / ELECTRON,
        # the kT/C left on pd and gp at the clamp's release returns through the mirror at unity
        "clamp_e": reset_noise_electrons(clamped, kelvin),
    }
    parts["input_e"] = math.sqrt(sum(value ** 2 for value in parts.values()))
    return parts


def noise_main(folder, celsius):
    spectrum = read_table(f"{folder}/current.txt", 4)
    printed = read_printed(f"{folder}/run.log", ["cnode_f", "follower_gain_f", "follower_vrms", "cpd_f", "cgp_f"])
    clock = timing.read()
    window = clock["tstrobe"] - clock["treset"]
    parts = noise_electrons(spectrum, printed, float(celsius) + 273.15, window)
    print(f"noise figures are an estimate from .noise, over one {window * 1e9:.3g} ns window")
    for name, value in parts.items():
        print(f"{name} = {value:.6g}")


def swing_main(log, count):
    """The linear span of the responses to equal steps of light, frame0 being the dark frame."""
    frames = read_printed(log, [f"frame{k}" for k in range(int(count))])
    responses = [frames[f"frame{k}"] - frames["frame0"] for k in range(int(count))]
    print(f"linear10_v = {linear_span(list(range(int(count))), responses):.6g}")


if __name__ == "__main__":
    try:
        {"swing": swing_main, "noise": noise_main}[sys.argv[1]](*sys.argv[2:])
    except (MeasureError, timing.TimingError, KeyError, IndexError, TypeError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
