"""Batch ngspice runs for the command benches, which must fail on any error or missing measure."""

import re
import subprocess
from pathlib import Path

from cenmir import spice

PROBLEM = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|failed!|Cannot open shared library")


class SimulationError(RuntimeError):
    pass


def values(log, names, where="the log"):
    """The last value printed as 'name = number' for each name; a missing or unreadable one raises."""
    found, missing, garbled = spice.printed(log, names)
    if missing:
        raise SimulationError(f"{missing[0]} was not measured; see {where}")
    if garbled:
        raise SimulationError(f"{garbled[0]} is not a number; see {where}")
    return found


def run(folder, stem, text, names):
    """Write the deck, run it in folder and return its printed figures."""
    folder = Path(folder)
    deck = folder / f"{stem}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    log_path = folder / f"{stem}.log"
    log_path.write_text(log)
    problems = [line for line in log.splitlines() if PROBLEM.search(line)]
    if done.returncode != 0 or problems:
        raise SimulationError(f"ngspice failed (exit {done.returncode}): {problems[:3]}; see {log_path}")
    return values(log, names, log_path)
