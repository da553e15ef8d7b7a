import subprocess
import sys
from pathlib import Path

import pytest

from cenmir import netlist

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def test_sizes_of_each_device():
    found = netlist.devices(CASES / "core_sizes.spice", "core")
    assert sorted(found) == ["M2", "M9", "MDP1", "R2"]
    assert found["M9"]["w"] == pytest.approx(5.6e-6)
    assert found["M9"]["l"] == pytest.approx(0.9e-6)
    assert found["M9"]["ng"] == 2
    assert found["M9"]["nets"] == ["D9", "GP", "VDD", "VDD"]
    assert found["M2"]["w"] == pytest.approx(1.87e-6)
    assert found["M2"]["l"] == pytest.approx(4e-6)
    assert found["R2"]["l"] == pytest.approx(38.5e-6)
    assert found["R2"]["b"] == 0


def test_values():
    assert netlist.number("38.5u") == pytest.approx(38.5e-6)
    assert netlist.number("2e-6") == pytest.approx(2e-6)
    assert netlist.number("1.5Meg") == pytest.approx(1.5e6)
    assert netlist.number("10m") == pytest.approx(0.01)


@pytest.mark.parametrize("case, words", [
    ("core_garbled.spice", "not a SPICE value"),
    ("core_multiplied.spice", "m must be 1"),
    ("missing.spice", "No such file"),
])
def test_bad_netlists_fail(case, words):
    with pytest.raises(netlist.NetlistError, match=words):
        netlist.devices(CASES / case, "core")


def test_missing_subcircuit_fails():
    with pytest.raises(netlist.NetlistError, match="no subcircuit nokit"):
        netlist.devices(CASES / "core_sizes.spice", "nokit")


def test_klayout_source_drops_shorted_dummies_only():
    text = netlist.klayout_source((CASES / "core_sizes.spice").read_text())
    assert "MDP1" not in text
    assert "\nM9 D9 GP VDD VDD sg13_hv_pmos" in text
    assert "\nR2 R2 VSS VSS rppd" in text
    assert "\nXCW1 GP VSS cparasitic" in text
    assert "\nM1 A A B B sg13_hv_nmos" in text


def test_command_fails_on_a_missing_file():
    done = subprocess.run([sys.executable, "-m", "cenmir.netlist", str(CASES / "missing.spice")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "No such file" in done.stderr



def test_low_voltage_mos_and_mim_capacitor():
    found = netlist.devices(CASES / "core_sizes.spice", "branch")
    assert found["M1"]["model"] == "sg13_lv_nmos"
    assert found["M1"]["l"] == pytest.approx(0.13e-6)
    assert found["C1"]["nets"] == ["N", "VSS"]
    assert found["C1"]["w"] == pytest.approx(2.53e-6)
    text = netlist.klayout_source((CASES / "core_sizes.spice").read_text())
    assert "\nC1 N VSS cap_cmim w=2.53u l=2.53u" in text
    assert "\nM1 Y A VSS VSS sg13_lv_nmos" in text


def test_isolbox_is_read_with_three_nets():
    found = netlist.devices(CASES / "isolbox_schematic.spice", "follower")
    assert found["D1"]["model"] == "isolbox"
    assert found["D1"]["nets"] == ["OUT", "VDD", "VSS"]
    assert found["D1"]["l"] == pytest.approx(5.48e-6)
    assert found["D1"]["w"] == pytest.approx(6.12e-6)
    with pytest.raises(netlist.NetlistError, match="an isolbox needs three nets"):
        netlist.devices(CASES / "isolbox_schematic.spice", "twopin")


def test_klayout_source_gives_the_isolbox_tub_a_net_of_its_own():
    text = netlist.klayout_source((CASES / "isolbox_schematic.spice").read_text())
    assert "\nD1 OUT D1_tub VSS isolbox l=5.48u w=6.12u" in text


@pytest.mark.parametrize("area, perimeter, sides", [
    (33.5376, 23.2, (6.12, 5.48)),
    (16.0, 16.0, (4.0, 4.0)),
    (2.0, 18.0, (8.772, 0.228)),
])
def test_isolbox_size_from_area_and_perimeter(area, perimeter, sides):
    assert netlist.isolbox_size(area, perimeter) == pytest.approx(sides, abs=1e-3)


@pytest.mark.parametrize("area, perimeter", [(40.0, 23.2), (0.0, 10.0), (-1.0, 10.0)])
def test_isolbox_size_refuses_what_no_rectangle_has(area, perimeter):
    with pytest.raises(netlist.NetlistError, match="no rectangle"):
        netlist.isolbox_size(area, perimeter)


def test_magic_netlist_gains_the_deck_isolbox():
    text = netlist.with_isolboxes((CASES / "isolbox_magic.spice").read_text(),
                                  (CASES / "isolbox_deck.cir").read_text(), "VDD")
    lines = text.splitlines()
    assert "XD1 OUT VDD VSS isolbox l=6.12u w=5.48u" in lines
    assert lines.index("XD1 OUT VDD VSS isolbox l=6.12u w=5.48u") == lines.index(".ends") - 1
    assert "C0 OUT VSS 1.2f" in lines


@pytest.mark.parametrize("deck, words", [
    ("isolbox_deck_unnamed.cir", "unnamed p-well or substrate"),
    ("isolbox_deck_no_area.cir", "no area or perimeter"),
    ("isolbox_magic.spice", "holds no isolbox"),
])
def test_bad_deck_netlists_fail(deck, words):
    with pytest.raises(netlist.NetlistError, match=words):
        netlist.with_isolboxes((CASES / "isolbox_magic.spice").read_text(), (CASES / deck).read_text(), "VDD")


def test_isolbox_command_fails_on_a_missing_deck_netlist():
    done = subprocess.run([sys.executable, "-m", "cenmir.netlist", str(CASES / "isolbox_magic.spice"),
                           "--deck", str(CASES / "missing.cir")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "No such file" in done.stderr
