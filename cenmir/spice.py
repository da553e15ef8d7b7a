"""SPICE values and printed figures, shared by the netlist, area, timing and measurement code."""

import re

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?([a-z]*)")


def number(text, units=""):
    """A SPICE value such as 5.6u, 4meg or 2e-6 in SI units, or None; trailing letters must be in units."""
    match = VALUE.fullmatch(text.strip().lower())
    if not match or match.group(3) not in ("",) + tuple(units.split()):
        return None
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def printed(text, names):
    """The last value printed as 'name = number' for each name, with the names that are missing and
    those whose value is not a number."""
    found, missing, garbled = {}, [], []
    for name in names:
        values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not values:
            missing.append(name)
            continue
        try:
            found[name] = float(values[-1])
        except ValueError:
            garbled.append(f"{name} = {values[-1]}")
    return found, missing, garbled
