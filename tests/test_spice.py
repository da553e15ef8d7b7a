import pytest

from cenmir import spice


def test_values_with_suffixes():
    assert spice.number("5.6u") == pytest.approx(5.6e-6)
    assert spice.number("4MEG") == pytest.approx(4e6)
    assert spice.number("38.5U") == pytest.approx(38.5e-6)
    assert spice.number("2e-6") == pytest.approx(2e-6)
    # m is milli, not mega
    assert spice.number("3m") == pytest.approx(3e-3)


def test_unit_letters_only_where_allowed():
    assert spice.number("47ns", units="s") == pytest.approx(47e-9)
    assert spice.number("47ns") is None
    assert spice.number("4.7x") is None
    assert spice.number("") is None


def test_printed_values():
    found, missing, garbled = spice.printed("a = 1\nb = x\na = 2e-3\n", ["a", "b", "c"])
    assert found == {"a": 2e-3}
    assert missing == ["c"]
    assert garbled == ["b = x"]
