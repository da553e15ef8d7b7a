import random
from pathlib import Path

import pytest

from cenmir import logic, model

CASES = Path(__file__).parent / "cases"
CLOCK = {"frame": 50e-9, "tstrobe": 47e-9, "tfclk": 51e-9}


def step_case(null, offset=0.0):
    return logic.Case(logic.STEP, null, offset, logic.placed(logic.TT_PIXEL, null, offset), [0.0] * logic.FRAMES)


def test_output_figures():
    found = logic.parse((CASES / "logic_output.txt").read_text(), logic.FIGURES)
    assert found == {"failures": 1, "cases": 104, "checks": 5392}


def test_garbled_and_cut_output_fail():
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.parse((CASES / "logic_output_garbled.txt").read_text(), logic.FIGURES)
    with pytest.raises(logic.LogicError, match="no failures"):
        logic.parse((CASES / "logic_output_cut.txt").read_text(), logic.FIGURES)
    with pytest.raises(logic.LogicError, match="twice"):
        logic.parse("failures = 0\nfailures = 0\n", ("failures",))
    with pytest.raises(logic.LogicError):
        logic.parse("", logic.RESET_FIGURES)


def test_null_placed_with_offset():
    offset = 3 * logic.OFFSET_SIGMA
    mismatch = logic.placed(logic.TT_PIXEL, 7.5, offset)
    assert model.null_code(logic.TT_PIXEL, mismatch, offset) == pytest.approx(7.5, abs=1e-6)
    assert model.search(logic.TT_PIXEL, mismatch, offset) == 7


def test_mid_step_table_rows():
    text = logic.table(logic.TT_PIXEL, [step_case(3.5)], CLOCK)
    header, expectations, masks, residuals = text.splitlines()
    assert header == "50000 47000 51000 1 27"
    assert expectations.split()[3:] == ["3", "3", "3", "25469", "3", "3", "3", "25469"]
    assert set(masks.split()) == {"000000070000000f"}
    residual = [int(word) for word in residuals.split()]
    assert len(residual) == 64
    assert residual[32 + 3] == 0
    assert residual[3] == pytest.approx(25468, abs=2)
    assert residual[4] < 0 < residual[2]


def test_code_bounds():
    assert logic.code_bounds(10.3, 0.2) == (10, 10)
    assert logic.code_bounds(10.1, 0.2) == (9, 10)
    assert logic.code_bounds(10.9, 0.2) == (10, 11)
    assert logic.code_bounds(-3.0, 0.2) == (0, 0)
    assert logic.code_bounds(40.0, 0.2) == (31, 31)


def test_noisy_searches_stay_in_bounds():
    draw = random.Random(5)
    step = model.lsb_volts(logic.TT_PIXEL)
    for _ in range(300):
        null = draw.uniform(-2, 34)
        mismatch = logic.placed(logic.TT_PIXEL, null, 0.0)
        noise = [draw.gauss(0, logic.NOISE_RMS) for _ in range(10)]
        samples = iter(noise)
        final = model.search(logic.TT_PIXEL, mismatch, 0.0, lambda: next(samples))
        low, high = logic.code_bounds(null, max(map(abs, noise[1::2])) / step)
        assert low <= final <= high


def test_settle_frames_do_not_decide():
    mismatch = logic.placed(logic.TT_PIXEL, 20.5, 0.0)
    for settle in (-1.0, 1.0):
        samples = iter([settle, 0.0] * 5)
        assert model.search(logic.TT_PIXEL, mismatch, 0.0, lambda: next(samples)) == 20
    samples = iter([0.0, 1.0] * 5)
    assert model.search(logic.TT_PIXEL, mismatch, 0.0, lambda: next(samples)) == 31


def test_failed_compile_raises(tmp_path):
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.simulate(tmp_path, "nothing", [tmp_path / "no_such_bench.sv"])
