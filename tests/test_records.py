from pathlib import Path

import pytest

from cenmir import model, records

CASES = Path(__file__).parent / "cases"
PIXEL = model.Pixel(ibias=6e-6, input_gain=1.0, mirror_gain=1.0, source_ratio=1.0, sink_ratio=0.936,
                    lsb=24e-9, node_capacitance=16e-15, follower_gain=0.8, integration=44e-9)


def test_spreads_of_the_samples():
    nominal, samples = records.runs(CASES / "records", "model")
    spread = records.spreads(nominal, samples)
    # two samples 1 % either side: a sample sigma of 1.414 %
    assert spread["source"] == pytest.approx(0.01414, rel=1e-3)
    assert spread["sink"] == 0
    assert spread["release"] == pytest.approx(2.828e-3, rel=1e-3)


def test_runs_missing_or_garbled_fail(tmp_path):
    with pytest.raises(records.RecordError):
        records.runs(tmp_path, "model")
    garbled = tmp_path / "command.log"
    garbled.write_text("source_ratio = one\n")
    with pytest.raises(records.RecordError):
        records.figures(garbled, ["source_ratio"])
    with pytest.raises(records.RecordError):
        records.figures(tmp_path / "missing.log")


def test_trim_takes_a_map_to_within_half_an_lsb():
    spread = {"source": 0.02, "sink": 0.01, "lsb": 0.0, "release": 0.0}
    before, after, codes = records.dark_maps(PIXEL, spread, 0.0, size=8)
    lsb = model.lsb_volts(PIXEL)
    assert records.rms(before) > 2 * lsb
    inside = [abs(value) <= 0.5 * lsb + 1e-9 for row, code_row in zip(after, codes)
              for value, code in zip(row, code_row) if 0 < code < model.LAST_CODE]
    assert inside and all(inside)


def test_hdr_curve_clips_at_each_swing():
    branch = model.Branch(mirror_gain=0.25, node_capacitance=55e-15, follower_gain=0.8, swing=2.0)
    assert model.branch_signal(PIXEL, branch, 1e-9) == pytest.approx(0.8 * 1e-9 * 0.25 * 44e-9 / 55e-15)
    assert model.branch_signal(PIXEL, branch, 1e-3) == 2.0
    full = model.branch_full_scale(PIXEL, branch)
    assert model.branch_signal(PIXEL, branch, full) == pytest.approx(2.0)
