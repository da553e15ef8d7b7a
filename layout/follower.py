import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))
from cenmir.netlist import NetlistError, devices  # noqa: E402
import draw  # noqa: E402

NETLIST = globals().get("netlist", str(ROOT / "build/netlist/follower.spice"))
OUTPUT = globals().get("output", str(ROOT / "build/layout/follower.gds"))

TRACK, TRACK_PITCH = 0.30, 0.70
ACTIV_GAP = 0.50
GATE_PAD = 0.46

# left strip, gate, right strip of each device, left to right
ROW = [("M1", "VDD", "IN", "OUT"), ("M2", "OUT", "VBF", "VSS"), ("M3", "VSS", "RST", "OUT")]

canvas = draw.Canvas("follower")
rect, label, boxes, tap, via1 = canvas.rect, canvas.label, canvas.boxes, canvas.tap, canvas.via1
snap, extent = draw.snap, draw.extent
CONT = draw.CONT

sizes = devices(NETLIST, "follower")
if sorted(sizes) != sorted(name for name, *_ in ROW):
    raise NetlistError(f"follower: devices {sorted(sizes)} are not M1, M2 and M3")
for name, left, gate, right in ROW:
    device = sizes[name]
    drain, gate_net, source, body = device["nets"]
    if device["model"] != "sg13_hv_nmos" or device["ng"] != 1:
        raise NetlistError(f"follower: {name} must be one finger of sg13_hv_nmos")
    if gate_net != gate or body != "VSS" or {drain, source} != {left, right}:
        raise NetlistError(f"follower: {name} is not connected as drawn ({device['nets']})")
    if abs(device["w"] * 1e8 - round(device["w"] * 1e8)) > 1e-6:
        raise NetlistError(f"follower: {name} width is off the 10 nm grid")

tall = max(sizes[name]["w"] for name, *_ in ROW) * 1e6

# vertical plan, Activ tops at zero and gates leaving upward
tracks = {"OUT": -tall - 0.7, "VDD": -tall - 0.7 - TRACK_PITCH}
ptap_y = min(tracks.values()) - 0.9
top_ptap_y = GATE_PAD + 1.0

# devices
x = 0.0
placed = []
for name, left, gate, right in ROW:
    cell, activ = canvas.finger_cell("nmosHV", sizes[name])
    trans = pya.DTrans(snap(x - activ.left), snap(-activ.top))
    canvas.place(cell, trans)
    strips = boxes(cell, "Metal1", trans)
    placed.append((gate, extent(boxes(cell, "GatPoly", trans)), [(strips[0], left), (strips[-1], right)]))
    x += activ.width() + ACTIV_GAP
right_edge = x - ACTIV_GAP

# gates to contacted pads above the row, each a port
for gate, poly, _ in placed:
    middle = snap(poly.center().x)
    rect("GatPoly", poly.left, poly.top - 0.01, poly.right, GATE_PAD + 0.15)
    rect("Cont", middle - CONT / 2, GATE_PAD - CONT / 2, middle + CONT / 2, GATE_PAD + CONT / 2)
    label("Metal1", gate, middle - 0.15, GATE_PAD - 0.16, middle + 0.15, GATE_PAD + 0.16)
    rect("Metal1", middle - 0.15, GATE_PAD - 0.16, middle + 0.15, GATE_PAD + 0.16)

# sources and drains down to the tracks, VSS to the substrate ties
xs = {net: [] for net in tracks}
for _, _, strips in placed:
    for strip, net in strips:
        end = ptap_y if net == "VSS" else tracks[net]
        rect("Metal1", strip.left, end, strip.right, strip.top)
        if net != "VSS":
            via1(strip.center().x, end)
            xs[net].append(strip.center().x)

for net, y in tracks.items():
    rect("Metal2", -0.3, y - TRACK / 2, right_edge + 0.3, y + TRACK / 2)
    label("Metal2", net, -0.3, y - TRACK / 2, 0.3, y + TRACK / 2)

# substrate ties below and above, joined at the left edge
tap(-0.3, right_edge + 0.3, ptap_y, p_type=True)
tap(-0.3, right_edge + 0.3, top_ptap_y, p_type=True)
rect("Metal1", -1.0, ptap_y - 0.2, -0.7, top_ptap_y + 0.2)
rect("Metal1", -1.0, ptap_y - 0.2, -0.3, ptap_y + 0.2)
rect("Metal1", -1.0, top_ptap_y - 0.2, -0.3, top_ptap_y + 0.2)
label("Metal1", "VSS", -0.3, ptap_y - 0.2, 0.3, ptap_y + 0.2)
rect("ThickGateOx", -1.3, ptap_y - 0.6, right_edge + 0.9, top_ptap_y + 0.6)

Path(OUTPUT).parent.mkdir(parents=True, exist_ok=True)
canvas.write(OUTPUT)
print(f"follower: {canvas.top.dbbox().width():.2f} x {canvas.top.dbbox().height():.2f} um, {OUTPUT}")
