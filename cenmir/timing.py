"""Frame timing read from the bench include that every deck shares, and crossings of sampled waveforms."""

from pathlib import Path

from cenmir import spice

TIMING = Path(__file__).resolve().parent.parent / "benches" / "timing.spice"
NEEDED = ("frame", "treset", "tstrobe", "edge", "tfclk", "fclk_edge", "tclock_q", "tsetup", "tmargin", "tdac")


class TimingError(ValueError):
    pass


def number(word):
    """A SPICE number such as 47n, 0.2n, 1.5 or 3meg; anything else raises TimingError."""
    value = spice.number(word, units="s")
    if value is None:
        raise TimingError(f"not a number: {word!r}")
    return value


def read(path=TIMING):
    """Every .param of the include as seconds, checked for the names that the benches need."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TimingError(f"{path}: {error.strerror}") from None
    values = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for pair in line.split()[1:]:
            name, equals, value = pair.partition("=")
            if not equals:
                raise TimingError(f"{path}: not name=value: {pair!r}")
            values[name.lower()] = number(value)
    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise TimingError(f"{path}: no {', '.join(missing)}")
    if not values["treset"] < values["tstrobe"] < values["frame"] < values["tfclk"] < values["frame"] + values["treset"]:
        raise TimingError(f"{path}: the reset and the strobe must fall in that order inside the frame, and "
                          "FCLK within the next frame's reset")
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
