"""Frame timing read from the bench include that every deck shares, and crossings of sampled waveforms."""

import os
import re
from pathlib import Path

from cenmir import spice

TIMING = Path(__file__).resolve().parent.parent / "benches" / "timing.spice"
MODES = (10, 20, 50)
PAIR = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)")
NEEDED = ("frame", "treset", "tstrobe", "edge", "tfclk", "fclk_edge", "tclock_q", "tsetup", "tmargin", "tdac")


class TimingError(ValueError):
    pass


def number(word):
    """A SPICE number such as 47n, 0.2n, 1.5 or 3meg; anything else raises TimingError."""
    value = spice.number(word, units="s")
    if value is None:
        raise TimingError(f"not a number: {word!r}")
    return value


def mode():
    """The frame-rate mode in Mfps that signoff set for this run (SIGNOFF_MODE), 20 when none is set."""
    text = os.environ.get("SIGNOFF_MODE", "20")
    try:
        value = float(text)
    except ValueError:
        raise TimingError(f"SIGNOFF_MODE is {text!r}, not a number") from None
    if value not in MODES:
        raise TimingError(f"no frame timing for {text} Mfps; the modes are {', '.join(map(str, MODES))}")
    return int(value)


def read(path=TIMING, rate=None):
    """The timing of one mode (the run's own when rate is None) in seconds, checked for the names that
    the benches need. A name_10, name_20 or name_50 entry gives the mode's own value; the expressions
    in braces that choose them are ngspice's."""
    rate = mode() if rate is None else rate
    if rate not in MODES:
        raise TimingError(f"no frame timing for {rate} Mfps")
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TimingError(f"{path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        body = line[len(".param"):]
        pairs = PAIR.findall(body)
        if not pairs or PAIR.sub("", body).strip():
            raise TimingError(f"{path}: not name=value pairs: {line!r}")
        for name, value in pairs:
            if not value.startswith("{"):
                found[name.lower()] = number(value)
    values = {}
    for name in NEEDED:
        own = found.get(f"{name}_{rate}", found.get(name))
        if own is not None:
            values[name] = own
    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise TimingError(f"{path}: no {', '.join(missing)} at {rate} Mfps")
    if not values["treset"] < values["tstrobe"] < values["frame"] < values["tfclk"] < values["frame"] + values["treset"]:
        raise TimingError(f"{path}: the reset and the strobe must fall in that order inside the frame, and "
                          "FCLK within the next frame's reset")
    values["mode"] = rate
    return values


def crossings(times, volts, level):
    """Times at which a sampled waveform passes level, interpolated, with +1 for a rise and -1 for a fall."""
    if len(times) != len(volts):
        raise TimingError("crossings needs equal lists of times and values")
    found = []
    for k in range(1, len(times)):
        before, after = volts[k - 1] - level, volts[k] - level
        if (before < 0) != (after < 0):
            share = before / (before - after)
            found.append((times[k - 1] + share * (times[k] - times[k - 1]), 1 if after >= 0 else -1))
    return found


def last_crossing(edges, start, stop):
    """The last crossing in [start, stop), or None where the waveform held its level."""
    inside = [time for time, _ in edges if start <= time < stop]
    return inside[-1] if inside else None
