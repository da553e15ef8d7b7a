import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))
from cenmir.netlist import devices  # noqa: E402
import bands  # noqa: E402
import draw  # noqa: E402

NETLIST = globals().get("netlist", str(ROOT / "build/netlist/reset_clamp.spice"))
OUTPUT = globals().get("output", str(ROOT / "build/layout/reset_clamp.gds"))
PORTS = ["VDD", "VSS", "RST", "GP", "PD", "VCG", "VBN"]
EXPECTED = {
    "MI1": ("sg13_hv_pmos", ["RSTB", "RST", "VDD", "VDD"], 1),
    "MI2": ("sg13_hv_nmos", ["RSTB", "RST", "VSS", "VSS"], 1),
    "MGR": ("sg13_hv_pmos", ["GR", "GR", "VDD", "VDD"], 16),
    "MGS": ("sg13_hv_pmos", ["GP", "RSTB", "GR", "VDD"], 1),
    "MGK": ("sg13_hv_nmos", ["GR", "RST", "GK", "VSS"], 1),
    "MGI": ("sg13_hv_nmos", ["GK", "VBN", "GKR", "VSS"], 4),
    "MPR": ("sg13_hv_nmos", ["VDD", "VCG", "PR", "VSS"], 18),
    "MPS": ("sg13_hv_nmos", ["PD", "RST", "PR", "VSS"], 1),
    "MPK": ("sg13_hv_nmos", ["PR", "RST", "PK", "VSS"], 1),
    "MPI": ("sg13_hv_nmos", ["PK", "VBN", "PKR", "VSS"], 3),
    "RGI": ("rppd", ["GKR", "VSS", "VSS"], 1),
    "RPI": ("rppd", ["PKR", "VSS", "VSS"], 1),
}

sizes = devices(NETLIST, "reset_clamp")
bands.check("reset_clamp", sizes, EXPECTED)

canvas = draw.Canvas("reset_clamp")
stack = bands.Stack(canvas, sizes)
fingers = lambda name: bands.fingers(sizes, name)  # noqa: E731
paired = lambda name: bands.shared_drains(sizes, name)  # noqa: E731

# the gate replica and its switches by the joins on the left; the PD replica in a row of its own
# in the input stage's form (12 um fingers in pairs around a shared drain, gates up), so the short
# devices keep short drains
stack.rail("VDD")
stack.row("pmosHV", fingers("MI1") + fingers("MGS") + paired("MGR"), gates_up=False)
stack.rail("VSS")
stack.row("nmosHV", fingers("MI2") + fingers("MGK") + fingers("MGI") + fingers("MPI") + fingers("MPK")
          + fingers("MPS"), gates_up=True)
stack.rail("VSS")
stack.row("nmosHV", paired("MPR"), gates_up=True)
stack.rail("VSS")
stack.resistors(["RGI", "RPI"])
stack.rail("VSS")
stack.build(PORTS, left=["GR", "RSTB", "GK", "RST", "GP"])

Path(OUTPUT).parent.mkdir(parents=True, exist_ok=True)
canvas.write(OUTPUT)
box = canvas.top.dbbox()
print(f"reset_clamp: {box.width():.2f} x {box.height():.2f} um, {OUTPUT}")
