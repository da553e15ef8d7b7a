import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))
from cenmir.netlist import devices  # noqa: E402
import branch  # noqa: E402

NETLIST = globals().get("netlist", str(ROOT / "build/netlist/branch_10f.spice"))
OUTPUT = globals().get("output", str(ROOT / "build/layout/branch_10f.gds"))

# M8 and M5 in two fingers each, so N is their shared middle drain
sizes = devices(NETLIST, "branch_10f")
branch.check(sizes, {"M8": 2, "M5": 2, "M11": 1})

Path(OUTPUT).parent.mkdir(parents=True, exist_ok=True)
branch.draw_branch("branch_10f", sizes, OUTPUT)
