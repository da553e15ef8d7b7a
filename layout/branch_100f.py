import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))
from cenmir.netlist import devices  # noqa: E402
import branch  # noqa: E402

NETLIST = globals().get("netlist", str(ROOT / "build/netlist/branch_100f.spice"))
OUTPUT = globals().get("output", str(ROOT / "build/layout/branch_100f.gds"))

# one finger each, with N on the right of M8 and M5 and on the left of M11
sizes = devices(NETLIST, "branch_100f")
branch.check(sizes, {"M8": 1, "M5": 1, "M11": 1})

Path(OUTPUT).parent.mkdir(parents=True, exist_ok=True)
branch.draw_branch("branch_100f", sizes, OUTPUT)
