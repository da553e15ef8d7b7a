import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))
from cenmir.netlist import devices  # noqa: E402
import shifter  # noqa: E402

NETLIST = globals().get("netlist", str(ROOT / "build/netlist/level_down.spice"))
OUTPUT = globals().get("output", str(ROOT / "build/layout/level_down.gds"))

EXPECTED = {
    "MP1": ("sg13_hv_pmos", ["AB", "A", "VDDD", "VDDD"]),
    "MN1": ("sg13_hv_nmos", ["AB", "A", "VSS", "VSS"]),
    "MP2": ("sg13_lv_pmos", ["Y", "AB", "VDDD", "VDDD"]),
    "MN2": ("sg13_lv_nmos", ["Y", "AB", "VSS", "VSS"]),
}

# thick input inverter and thin output inverter in one VDDD well; VDD only passes over the cell
sizes = devices(NETLIST, "level_down")
shifter.check("level_down", sizes, EXPECTED)

Path(OUTPUT).parent.mkdir(parents=True, exist_ok=True)
shifter.draw_shifter("level_down", sizes, [("MN1", "MP1"), ("MN2", "MP2")], ["A", "AB", "Y"], ["A", "Y"], OUTPUT,
                     through=["VDD"])
