import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))
from cenmir.netlist import devices  # noqa: E402
import bands  # noqa: E402
import draw  # noqa: E402

NETLIST = globals().get("netlist", str(ROOT / "build/netlist/input_stage.spice"))
OUTPUT = globals().get("output", str(ROOT / "build/layout/input_stage.gds"))
PORTS = ["VDD", "VSS", "PD", "GP", "D9", "S2", "VCG", "VBPC", "VBNC"]
EXPECTED = {
    "MCG": ("sg13_hv_nmos", ["GP", "VCG", "PD", "VSS"], 2),
    "M7": ("sg13_hv_pmos", ["GP", "VBPC", "D9", "VDD"], 2),
    "M3": ("sg13_hv_nmos", ["PD", "VBNC", "S2", "VSS"], 2),
    "MCAP": ("sg13_hv_nmos", ["VSS", "VCG", "VSS", "VSS"], 6),
    "MCBP": ("sg13_hv_pmos", ["VDD", "VBPC", "VDD", "VDD"], 1),
    "MCBN": ("sg13_hv_nmos", ["VSS", "VBNC", "VSS", "VSS"], 1),
}

sizes = devices(NETLIST, "input_stage")
bands.check("input_stage", sizes, EXPECTED)

canvas = draw.Canvas("input_stage")
stack = bands.Stack(canvas, sizes)
fingers = lambda name: bands.fingers(sizes, name)  # noqa: E731
paired = lambda name: bands.shared_drains(sizes, name)  # noqa: E731

# signal devices at the left end of their rows, next to the joins, and the bias line capacitors beside them;
# GP and PD each take one drain strip shared by two fingers
stack.rail("VDD")
stack.row("pmosHV", paired("M7") + fingers("MCBP"), gates_up=False)
stack.rail("VSS")
stack.row("nmosHV", paired("MCG") + paired("M3") + fingers("MCBN"), gates_up=True)
stack.rail("VSS")

# the VCG capacitor in two rows of three fingers
capacitor = fingers("MCAP")
stack.row("nmosHV", capacitor[:3], gates_up=True)
stack.rail("VSS")
stack.row("nmosHV", capacitor[3:], gates_up=True)
stack.rail("VSS")
stack.build(PORTS, left=PORTS)

Path(OUTPUT).parent.mkdir(parents=True, exist_ok=True)
canvas.write(OUTPUT)
box = canvas.top.dbbox()
print(f"input_stage: {box.width():.2f} x {box.height():.2f} um, {OUTPUT}")
