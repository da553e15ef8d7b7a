import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def make(*words):
    return subprocess.run(["make", "-s", "-C", str(ROOT), *words], capture_output=True, text=True)


def test_unknown_corner_stops():
    done = make("sim", "CORNER=nokit")
    assert done.returncode != 0
    assert "unknown corner 'nokit'" in done.stderr


def test_known_corner_passes_the_check():
    assert make("corner-check", "CORNER=ss_cold").returncode == 0
