import math
from pathlib import Path

import pytest

from cenmir import model, timing
from tests import script

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

# round figures near tt
PIXEL = model.Pixel(ibias=6e-6, input_gain=1.0, mirror_gain=1.0, source_ratio=1.0, sink_ratio=0.936,
                    lsb=24e-9, node_capacitance=16e-15, follower_gain=0.8, integration=44e-9)


def bench():
    return script("benches/model.py")


def test_conversion_gain_is_charge_over_capacitance():
    assert model.conversion_gain(PIXEL, 5e-9, 37e-9) == pytest.approx(1.602176634e-19 / 16e-15)
    halved = model.Pixel(**{**PIXEL.__dict__, "mirror_gain": 0.5})
    assert model.conversion_gain(halved, 5e-9, 37e-9) == pytest.approx(0.5 * model.conversion_gain(PIXEL, 5e-9, 37e-9))


def test_leak_and_poles_only_lower_the_gain():
    leaky = model.Pixel(**{**PIXEL.__dict__, "output_conductance": 10e-9})
    # about the window's remaining half over the node's 1.6 us
    assert model.kept_share(leaky, 5e-9, 37e-9) == pytest.approx(1 - 23e-9 / 1.6e-6, abs=2e-4)
    assert model.passed_share([1e-9, 0.0], 5e-9, 37e-9, 44e-9) == pytest.approx(1 - 1e-9 / 32e-9 * math.exp(-7), rel=1e-9)
    assert 0.99 < model.passed_share([1.5e-9, 1.1e-9], 5e-9, 37e-9, 44e-9) < 1
    with pytest.raises(model.ModelError):
        model.kept_share(leaky, 5e-9, 50e-9)


def test_mid_code_cancels_the_bias_and_the_sign_follows_the_offset():
    assert model.offset_current(PIXEL, 16) == pytest.approx(0, abs=1e-15)
    assert model.dark_signal(PIXEL, 15) > 0 > model.dark_signal(PIXEL, 17)
    assert model.lsb_volts(PIXEL) == pytest.approx(0.8 * 24e-9 * 44e-9 / 16e-15)
    assert model.null_code(PIXEL) == pytest.approx(16)


def test_search_finds_every_mid_step_null():
    for code in range(32):
        mismatch = model.Mismatch(source=(code + 0.5 - 16) * 24e-9 / 6e-6)
        assert model.search(PIXEL, mismatch) == code
    assert model.search(PIXEL, model.Mismatch(source=0.2)) == 31
    assert model.search(PIXEL, model.Mismatch(source=-0.2)) == 0


def test_release_charge_moves_the_dark_level():
    released = model.Pixel(**{**PIXEL.__dict__, "gate_capacitance": 50e-15, "gate_release": -0.05})
    # a low GP lets M10a copy more: 2.5 fC onto 16 fF, seen through the follower
    assert model.dark_signal(released, 16) == pytest.approx(0.8 * 2.5e-15 / 16e-15)


def test_lag_is_a_share_of_the_swing():
    clamped = model.Pixel(**{**PIXEL.__dict__, "gate_capacitance": 50e-15, "diode_capacitance": 190e-15})
    assert model.lag_share(clamped, -1e-3, 0.0, 2.0) == pytest.approx(0.8 * 50e-18 / 16e-15 / 2.0)
    with pytest.raises(model.ModelError):
        model.lag_share(clamped, -1e-3, 0.0, 0.0)


def test_noise_of_a_white_current():
    # white noise over a window T gives a charge variance of S T / 2
    frequencies = [1e3 * 10 ** (k / 20) for k in range(0, 181)]
    noise = model.noise_electrons(PIXEL, frequencies, [1e-24] * len(frequencies), 300.0, 0.0)
    window = math.sqrt(1e-24 * 44e-9 / 2)
    reset = math.sqrt(1.380649e-23 * 300 * 16e-15)
    assert noise == pytest.approx(math.hypot(window, reset) / 1.602176634e-19, rel=0.02)


def test_garbled_parameters_fail():
    with pytest.raises(model.ModelError):
        model.Pixel(**{**PIXEL.__dict__, "node_capacitance": float("nan")})
    with pytest.raises(model.ModelError):
        model.Pixel(**{**PIXEL.__dict__, "lsb": -24e-9})
    with pytest.raises(model.ModelError):
        model.Pixel(**{**PIXEL.__dict__, "mirror_gain": "1"})
    with pytest.raises(model.ModelError):
        model.offset_current(PIXEL, 32)


def test_gain_case_from_the_gain_run():
    module = bench()
    clock = timing.read()
    # 0.5 uA for 32 ns from 110 ns, the third frame's 7 ns after its reset
    printed = {"cg10_uv": 9.1, "charge_a": 0.5e-6, "charge_s": 32e-9, "charge_start": 110e-9}
    current, duration, start, stop = module.gain_case(printed, clock)
    assert current == pytest.approx(0.5e-6)
    assert duration == pytest.approx(32e-9)
    assert start == pytest.approx(7.25e-9)
    assert stop == pytest.approx(39.25e-9)
    with pytest.raises(ValueError):
        module.gain_case({"cg10_uv": 9.1, "charge_a": 0.5e-6}, clock)
    with pytest.raises(ValueError):
        module.gain_case({**printed, "charge_s": -32e-9}, clock)
