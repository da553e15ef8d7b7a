from pathlib import Path

import pytest

from cenmir import ngspice, search, timing
from tests import script

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def bench():
    return script("benches/trim_corner.py")


def test_numbers():
    assert timing.number("47n") == pytest.approx(47e-9)
    assert timing.number("0.2n") == pytest.approx(2e-10)
    assert timing.number("3meg") == pytest.approx(3e6)
    assert timing.number("1.5") == 1.5
    with pytest.raises(timing.TimingError):
        timing.number("4x7n")


def test_project_timing_in_order():
    clock = timing.read()
    assert clock["treset"] < clock["tstrobe"] < clock["frame"] < clock["tfclk"] < clock["frame"] + clock["treset"]
    assert clock["frame"] == pytest.approx(50e-9)


def test_garbled_missing_and_late_includes_fail():
    with pytest.raises(timing.TimingError):
        timing.read(CASES / "timing_garbled.spice")
    with pytest.raises(timing.TimingError):
        timing.read(CASES / "no_such_timing.spice")
    with pytest.raises(timing.TimingError, match="order"):
        timing.read(CASES / "timing_late_fclk.spice")


def test_crossings_interpolate_and_sign():
    times = [0.0, 1.0, 2.0, 3.0]
    edges = timing.crossings(times, [0.0, 1.0, 1.0, 0.0], 0.25)
    assert edges[0] == (pytest.approx(0.25), 1)
    assert edges[1] == (pytest.approx(2.75), -1)
    assert timing.last_crossing(edges, 0.0, 3.0) == pytest.approx(2.75)
    assert timing.last_crossing(edges, 1.0, 2.0) is None


def test_code_and_lsb():
    assert search.code([1.2, 0.0, 0.0, 0.0, 1.2], 1.2) == 17
    assert search.code([0.0, 0.0, 0.0, 0.0, 1.2], 1.2) == 16
    with pytest.raises(search.SearchError):
        search.code([1.2, 0.0], 1.2)
    # 0.3 V at code 16 and -0.18 V at code 24 is 60 mV a code, in either order
    assert search.lsb_volts([0.3, -0.18], [16, 24]) == pytest.approx(0.06)
    assert search.lsb_volts([-0.18, 0.3], [24, 16]) == pytest.approx(0.06)
    with pytest.raises(search.SearchError):
        search.lsb_volts([0.3, 0.3], [16, 16])
    with pytest.raises(search.SearchError):
        search.lsb_volts([-0.18, 0.3], [16, 24])


def test_printed_values():
    log = "residual = 1.5e-02\nresidual = 2.0e-02\ncode = 21\n"
    assert ngspice.values(log, ["residual", "code"]) == {"residual": 0.02, "code": 21.0}
    with pytest.raises(ngspice.SimulationError):
        ngspice.values(log, ["done"])
    with pytest.raises(ngspice.SimulationError):
        ngspice.values("done = nan-ish\n", ["done"])


def waves(decision_edges, fclk_edges, stop=350e-9, step=10e-12, vddd=1.2):
    """Sampled FCLK and decision from lists of step times, with linear 20 ps edges."""
    times = [k * step for k in range(int(stop / step) + 1)]

    def level(edges, time):
        value = 0.0
        for at, high in edges:
            share = min(max((time - at) / 20e-12, 0.0), 1.0)
            if share > 0:
                value = value + (vddd * high - value) * share
        return value

    fclk = []
    for time in times:
        phase = (time - 51e-9) % 50e-9
        fclk.append(vddd if time >= 51e-9 and phase < 2e-9 else 0.0)
    decision = [level(decision_edges, time) for time in times]
    return [times, fclk, decision]


def test_decision_slack_takes_the_worst_frame():
    module = bench()
    clock = timing.read()
    expected = 51e-9 - 47e-9 - 3.5e-9 - clock["tsetup"] - clock["tmargin"]
    # the slower edge 3.5 ns after its strobe, first in frame 2 and then in frame 3
    for rise, fall in ((100.5e-9, 148.0e-9), (98.0e-9, 150.5e-9)):
        slack, timed = module.decision_slack(waves([(rise, 1), (fall, 0)], []), clock, 1.2)
        assert timed == 2
        assert slack == pytest.approx(expected, abs=20e-12)


def test_decision_after_fclk_gives_negative_slack():
    module = bench()
    clock = timing.read()
    columns = waves([(97e-9 + 4.5e-9, 1)], [])
    slack, _ = module.decision_slack(columns, clock, 1.2)
    assert slack < -0.9e-9


def test_held_decision_cannot_be_timed():
    module = bench()
    with pytest.raises(search.SearchError):
        module.decision_slack(waves([], []), timing.read(), 1.2)


def test_code_slack_against_the_compare_frame():
    module = bench()
    clock = timing.read()
    base = waves([], [], stop=650e-9)
    times = base[0]
    idle = [0.0] * len(times)
    # the edge at 51 ns: its code is due 1 ns before the next frame's reset ends, at 102 ns
    early = [3.3 if time > 60e-9 else 0.0 for time in times]
    late = [3.3 if time > 100.5e-9 else 0.0 for time in times]
    assert module.code_slack(base + [idle] * 6 + [early] + [idle] * 5, clock, 3.3, 1.2) == pytest.approx(41.35e-9, abs=20e-12)
    for first, second in ((early, late), (late, early)):
        columns = base + [idle] * 6 + [first, second] + [idle] * 4
        assert module.code_slack(columns, clock, 3.3, 1.2) == pytest.approx(0.85e-9, abs=20e-12)
    with pytest.raises(search.SearchError):
        module.code_slack(base + [idle] * 12, clock, 3.3, 1.2)


def test_missing_logic_model_fails():
    line = "Cannot open shared library /x/trim_sar_cosim.so: cannot open shared object file"
    assert ngspice.PROBLEM.search(line)
    assert not ngspice.PROBLEM.search("Reducing trtol to 1 for xspice 'A' devices")


def test_each_mode_has_its_own_frame(monkeypatch):
    frames = {rate: timing.read(rate=rate)["frame"] for rate in timing.MODES}
    assert frames == {10: pytest.approx(100e-9), 20: pytest.approx(50e-9), 50: pytest.approx(20e-9)}
    assert timing.read(rate=50)["treset"] == pytest.approx(4e-9)
    monkeypatch.setenv("SIGNOFF_MODE", "10.0")
    assert timing.read()["tstrobe"] == pytest.approx(97e-9)
    monkeypatch.delenv("SIGNOFF_MODE")
    assert timing.read()["mode"] == 20


@pytest.mark.parametrize("text", ["30", "fast"])
def test_unknown_mode_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_MODE", text)
    with pytest.raises(timing.TimingError):
        timing.read()


def test_held_code_reads_what_the_search_set():
    measured = search.final_measures("612n").splitlines()
    assert [line.split()[2] for line in measured] == search.FINAL
    assert measured[4] == "meas tran final4 find v(code4) at=612n"
    assert measured[5] == "meas tran finaldone find v(done) at=612n"

    # each held line is compared with half of VDDD, and each code line driven at VDDD once held
    hold = search.hold(1.08)
    assert "let bit3 = final3 gt 0.54" in hold
    assert "alterparam helddone = $&bitdone" in hold
    held = search.held(1.32)
    assert "bcode4 code4_source 0 v = hold > 0.5 ? held4 * 1.32 : v(sar4)" in held
    assert held.count(" 1k") == 6
