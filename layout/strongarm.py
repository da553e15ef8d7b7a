import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))
from cenmir.netlist import devices  # noqa: E402
import bands  # noqa: E402
import draw  # noqa: E402

NETLIST = globals().get("netlist", str(ROOT / "build/netlist/strongarm.spice"))
OUTPUT = globals().get("output", str(ROOT / "build/layout/strongarm.gds"))
PORTS = ["VDD", "VSS", "INP", "INN", "STROBE", "Q"]

# each half and its mirror image: (left, right, nets of the left, nets of the right)
HALVES = [
    ("M1", "M2", ["DP", "INP", "TAIL", "VDD"], ["DN", "INN", "TAIL", "VDD"]),
    ("M3", "M4", ["XP", "XN", "DP", "VDD"], ["XN", "XP", "DN", "VDD"]),
    ("M5", "M6", ["XP", "XN", "VSS", "VSS"], ["XN", "XP", "VSS", "VSS"]),
    ("MR1", "MR2", ["DP", "STROBEB", "VSS", "VSS"], ["DN", "STROBEB", "VSS", "VSS"]),
    ("MR3", "MR4", ["XP", "STROBEB", "VSS", "VSS"], ["XN", "STROBEB", "VSS", "VSS"]),
    ("MSP", "MRP", ["SETB", "STROBE", "VDD", "VDD"], ["RESETB", "STROBE", "VDD", "VDD"]),
    ("MSD", "MRD", ["SETB", "XN", "XP", "VSS"], ["RESETB", "XP", "XN", "VSS"]),
    ("MSN", "MRN", ["SET", "STROBEB", "VSS", "VSS"], ["RESET", "STROBEB", "VSS", "VSS"]),
    ("MSU", "MRU", ["SET", "XP", "XN", "VDD"], ["RESET", "XN", "XP", "VDD"]),
    ("MQP", "MBP", ["Q", "SETB", "VDD", "VDD"], ["QB", "RESETB", "VDD", "VDD"]),
    ("MQN", "MBN", ["Q", "RESET", "VSS", "VSS"], ["QB", "SET", "VSS", "VSS"]),
    ("MK3", "MK1", ["Q", "QB", "VDD", "VDD"], ["QB", "Q", "VDD", "VDD"]),
    ("MK4", "MK2", ["Q", "QB", "VSS", "VSS"], ["QB", "Q", "VSS", "VSS"]),
]
SHARED = {
    "MS1": ["STROBEB", "STROBE", "VDD", "VDD"], "MS2": ["STROBEB", "STROBE", "VSS", "VSS"],
    "MT": ["TAIL", "STROBEB", "VDD", "VDD"], "MB": ["TAIL", "BOOSTB", "VDD", "VDD"],
    "MD1": ["DELAY", "STROBEB", "VDD", "VDD"], "MD2": ["DELAY", "STROBEB", "VSS", "VSS"],
    "MD3": ["BOOSTB", "DELAY", "VDD", "VDD"], "MD4": ["BOOSTB", "DELAY", "VSS", "VSS"],
}
PAIRS = [("INP", "INN"), ("DP", "DN"), ("XP", "XN"), ("SETB", "RESETB"), ("SET", "RESET"), ("Q", "QB")]

sizes = devices(NETLIST, "strongarm")
known = set(SHARED) | {name for half in HALVES for name in half[:2]}
if set(sizes) != known:
    bands.refuse(f"strongarm: devices {sorted(sizes)}, the drawing knows {sorted(known)}")
for name, nets in SHARED.items():
    if sizes[name]["nets"] != nets or sizes[name]["ng"] != 1:
        bands.refuse(f"strongarm: {name} is not the single finger on {nets} that is drawn")
for left, right, left_nets, right_nets in HALVES:
    first, second = sizes[left], sizes[right]
    if first["nets"] != left_nets or second["nets"] != right_nets:
        bands.refuse(f"strongarm: {left} and {right} are not the halves on {left_nets} and {right_nets}")
    if (first["model"], first["w"], first["l"], first["ng"]) != (second["model"], second["w"], second["l"], second["ng"]):
        bands.refuse(f"strongarm: {left} and {right} differ, so they can't be drawn as mirror images")
    if first["ng"] != 1:
        bands.refuse(f"strongarm: {left} has {first['ng']} fingers, the drawing splits single fingers")

canvas = draw.Canvas("strongarm")
stack = bands.Stack(canvas, sizes)

GAP = 1.5


def finger(name, order, count):
    """One finger of name, its strips in order: SD puts the source on the left, DS the drain."""
    entry = bands.fingers(sizes, name, count)[0]
    return entry[0], dict(entry[1], mirror=order == "DS")


def flipped(order):
    return order[::-1]


def gap():
    return [("", {"gap": GAP})]


def centroid(*halves):
    """Split pairs about one middle, the right half the left one reversed and mirrored, so every
    device has its centroid in the middle."""
    left = [finger(name, order, 2) for name, order in halves]
    right = [finger(name, flipped(order), 2) for name, order in reversed(halves)]
    return left + right + gap()


def mirrored(*halves):
    """Single fingers too narrow to split, each left half with its right half in the mirror position."""
    left = [finger(name, order, 1) for name, _, order in halves]
    right = [finger(other, flipped(order), 1) for _, other, order in reversed(halves)]
    return left + right + gap()


# Each group is its own mirror image, and inside a group every finger faces its neighbour with the same
# net, its partner's net or a supply. The groups stand 1.5 um apart.
pmos = ([finger(name, "SD", 1) for name in ("MS1", "MD1", "MD3", "MT", "MB")] + gap()
        + mirrored(("MK3", "MK1", "DS")) + mirrored(("MSP", "MRP", "DS"))
        + centroid(("MQP", "SD"), ("MBP", "DS")) + centroid(("MSU", "DS"), ("MRU", "SD"))
        + centroid(("M1", "SD"), ("M3", "SD"), ("M4", "DS"), ("M2", "DS")))
nmos = ([finger(name, "SD", 1) for name in ("MS2", "MD2", "MD4")] + gap()
        + mirrored(("MK4", "MK2", "DS")) + mirrored(("MSN", "MRN", "DS"))
        + centroid(("MQN", "SD"), ("MBN", "DS")) + centroid(("MSD", "DS"), ("MRD", "SD"))
        + mirrored(("MR1", "MR2", "DS"), ("MR3", "MR4", "SD")) + centroid(("M5", "SD"), ("M6", "DS")))

stack.rail("VDD")
stack.row("pmosHV", pmos, gates_up=False)
stack.rail("VSS")
stack.row("nmosHV", nmos, gates_up=True)
stack.rail("VSS")
# the strobe and tail nets swing the furthest, so their columns stand beyond the rows on the left
stack.build(PORTS, left=["STROBE", "STROBEB", "TAIL", "DELAY", "BOOSTB"], pairs=PAIRS, inside=True)

Path(OUTPUT).parent.mkdir(parents=True, exist_ok=True)
canvas.write(OUTPUT)
box = canvas.top.dbbox()
print(f"strongarm: {box.width():.2f} x {box.height():.2f} um, {OUTPUT}")
