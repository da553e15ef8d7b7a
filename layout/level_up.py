import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))
from cenmir.netlist import devices  # noqa: E402
import shifter  # noqa: E402

NETLIST = globals().get("netlist", str(ROOT / "build/netlist/level_up.spice"))
OUTPUT = globals().get("output", str(ROOT / "build/layout/level_up.gds"))

EXPECTED = {
    "MI1": ("sg13_lv_pmos", ["AB", "A", "VDDD", "VDDD"]),
    "MI2": ("sg13_lv_nmos", ["AB", "A", "VSS", "VSS"]),
    "MN1": ("sg13_hv_nmos", ["QB", "A", "VSS", "VSS"]),
    "MN2": ("sg13_hv_nmos", ["Q", "AB", "VSS", "VSS"]),
    "MP1": ("sg13_hv_pmos", ["QB", "Q", "VDD", "VDD"]),
    "MP2": ("sg13_hv_pmos", ["Q", "QB", "VDD", "VDD"]),
    "MP3": ("sg13_hv_pmos", ["Y", "QB", "VDD", "VDD"]),
    "MN3": ("sg13_hv_nmos", ["Y", "QB", "VSS", "VSS"]),
}

# thin inverter in its own VDDD well on the left, then the latch halves and the output inverter
sizes = devices(NETLIST, "level_up")
shifter.check("level_up", sizes, EXPECTED)

Path(OUTPUT).parent.mkdir(parents=True, exist_ok=True)
shifter.draw_shifter("level_up", sizes, [("MI2", "MI1"), ("MN1", "MP1"), ("MN2", "MP2"), ("MN3", "MP3")],
                     [("A", "Y"), "AB", "Q", "QB"], ["A", "Y"], OUTPUT)
