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

# isolbox PCell: a 1.05 um NWell ring, its N+ tie 0.24 inside the ring's inner edge
RING = 1.05
# Activ to the ring's NWell, thick N+ and isolated ties alike (NW.d1, nmosi.c, and nmosi.b's 1.24 um of
# nBuLay, which the PCell draws 0.65 um beyond the opening), ThickGateOx over Activ (TGO.a, TGO.c)
NWELL_TO_ACTIV = 0.62
THICK_OVER_ACTIV, THICK_OVER_GATE = 0.27, 0.34
TIE_WIDTH = 0.40

# sinks outside the isolbox: left strip, gate, right strip
SINKS = [("M2", "OUT", "VBF", "VSS"), ("M3", "VSS", "RST", "OUT")]

canvas = draw.Canvas("follower")
rect, label, boxes, via1 = canvas.rect, canvas.label, canvas.boxes, canvas.via1
snap, extent = draw.snap, draw.extent

sizes = devices(NETLIST, "follower")
if sorted(sizes) != ["D1", "M1", "M2", "M3"]:
    raise NetlistError(f"follower: devices {sorted(sizes)} are not M1, M2, M3 and the isolbox D1")
expected = {"M1": ("VDD", "IN", "OUT", "OUT"), "M2": ("OUT", "VBF", "VSS", "VSS"), "M3": ("OUT", "RST", "VSS", "VSS")}
for name, nets in expected.items():
    device = sizes[name]
    if device["model"] != "sg13_hv_nmos" or device["ng"] != 1:
        raise NetlistError(f"follower: {name} must be one finger of sg13_hv_nmos")
    drain, gate, source, body = device["nets"]
    if (gate, body) != nets[1::2] or {drain, source} != {nets[0], nets[2]}:
        raise NetlistError(f"follower: {name} is not connected as drawn ({device['nets']})")
    if abs(device["w"] * 1e8 - round(device["w"] * 1e8)) > 1e-6:
        raise NetlistError(f"follower: {name} width is off the 10 nm grid")
box_device = sizes["D1"]
if box_device["model"] != "isolbox" or box_device["nets"] != ["OUT", "VDD", "VSS"]:
    raise NetlistError(f"follower: D1 must be the isolbox of OUT in VDD over VSS ({box_device['nets']})")

# M1 and its body tie inside the isolbox, Activ top at zero, gate leaving upward
source_cell, source_activ = canvas.finger_cell("nmosHV", sizes["M1"])
opening_left = -NWELL_TO_ACTIV
opening_bottom = snap(-source_activ.height() - NWELL_TO_ACTIV)
tie_left = snap(source_activ.width() + THICK_OVER_ACTIV + THICK_OVER_ACTIV + 0.07)
opening_right = snap(tie_left + TIE_WIDTH + NWELL_TO_ACTIV)
opening_top = GATE_PAD + 0.44
box_l, box_w = opening_right - opening_left + 2 * RING, opening_top - opening_bottom + 2 * RING
if abs(box_l - box_device["l"] * 1e6) > 1e-3 or abs(box_w - box_device["w"] * 1e6) > 1e-3:
    draw.refuse(f"follower: the isolbox is drawn {box_l:.2f} x {box_w:.2f} um, so D1 needs l={box_l:.2f}u w={box_w:.2f}u")

box_cell = canvas.pcell("isolbox", {"l": draw.um(box_l * 1e-6), "w": draw.um(box_w * 1e-6), "cont_ring": "O"})
canvas.place(box_cell, pya.DTrans(opening_left, opening_bottom))
ring_metal = boxes(box_cell, "Metal1", pya.DTrans(opening_left, opening_bottom))
ring_left = min(box.left for box in ring_metal)
ring_bottom = min(box.bottom for box in ring_metal)

trans = pya.DTrans(snap(-source_activ.left), snap(-source_activ.top))
canvas.place(source_cell, trans)
strips = boxes(source_cell, "Metal1", trans)
drain_strip, source_strip = strips[0], strips[-1]
gate = extent(boxes(source_cell, "GatPoly", trans))
gate_x = canvas.gate_contact(gate, GATE_PAD)
rect("ThickGateOx", -THICK_OVER_ACTIV, gate.bottom - THICK_OVER_GATE,
     source_activ.width() + THICK_OVER_ACTIV, THICK_OVER_GATE)

# body tie, strapped to the source
tie_bottom, tie_top = -source_activ.height(), 0.0
rect("Activ", tie_left, tie_bottom, tie_left + TIE_WIDTH, tie_top)
rect("pSD", tie_left - 0.03, tie_bottom - 0.03, tie_left + TIE_WIDTH + 0.03, tie_top + 0.03)
rect("Metal1", tie_left, tie_bottom, tie_left + TIE_WIDTH, tie_top)
count = int((tie_top - tie_bottom - 0.14 + draw.CONT_SPACE) // (draw.CONT + draw.CONT_SPACE))
first = snap((tie_top + tie_bottom) / 2 - (count * draw.CONT + (count - 1) * draw.CONT_SPACE) / 2)
for k in range(count):
    y = first + k * (draw.CONT + draw.CONT_SPACE)
    rect("Cont", tie_left + 0.12, y, tie_left + 0.28, y + draw.CONT)
strap_y = snap(-source_activ.height() / 2)
rect("Metal1", source_strip.left, strap_y - 0.15, tie_left + TIE_WIDTH, strap_y + 0.15)

# drain to the ring, which is tied to VDD
rect("Metal1", ring_left, opening_bottom + 0.05, drain_strip.right, opening_bottom + 0.35)
rect("Metal1", drain_strip.left, opening_bottom + 0.05, drain_strip.right, drain_strip.top)

# input on Metal2 above the box
via1(gate_x, GATE_PAD)
box_top = opening_top + RING
rect("Metal2", gate_x - 0.15, GATE_PAD - 0.2, gate_x + 0.15, box_top + 0.3)
label("Metal2", "IN", gate_x - 0.15, box_top, gate_x + 0.15, box_top + 0.3)

# sinks in a row right of the box, their ties 0.62 um from its NWell (NW.f1)
tall = max(sizes[name]["w"] for name, *_ in SINKS) * 1e6
x = snap(opening_right + RING + 0.62 + 0.3 + 0.1)
row_left = x
placed = []
for name, left, gate_net, right in SINKS:
    cell, activ = canvas.finger_cell("nmosHV", sizes[name])
    trans = pya.DTrans(snap(x - activ.left), snap(-activ.top))
    canvas.place(cell, trans)
    strips = boxes(cell, "Metal1", trans)
    placed.append((gate_net, extent(boxes(cell, "GatPoly", trans)), [(strips[0], left), (strips[-1], right)]))
    x += activ.width() + ACTIV_GAP
row_right = x - ACTIV_GAP

for gate_net, poly, _ in placed:
    middle = canvas.gate_contact(poly, GATE_PAD)
    label("Metal1", gate_net, middle - 0.15, GATE_PAD - 0.16, middle + 0.15, GATE_PAD + 0.16)

# output track under the row, reaching the tie in the box
out_y = -tall - 0.7
ptap_y = out_y - 0.9
top_ptap_y = GATE_PAD + 1.0
out_xs = [tie_left + TIE_WIDTH / 2]
for _, _, strips in placed:
    for strip, net in strips:
        end = ptap_y if net == "VSS" else out_y
        rect("Metal1", strip.left, end, strip.right, strip.top)
        if net == "OUT":
            via1(strip.center().x, out_y)
            out_xs.append(strip.center().x)
tie_x = tie_left + TIE_WIDTH / 2
via1(tie_x, strap_y)
rect("Metal2", tie_x - 0.15, out_y, tie_x + 0.15, strap_y + 0.2)
rect("Metal2", min(out_xs) - 0.15, out_y - TRACK / 2, max(out_xs) + 0.3, out_y + TRACK / 2)
label("Metal2", "OUT", max(out_xs) - 0.3, out_y - TRACK / 2, max(out_xs) + 0.3, out_y + TRACK / 2)

# supply port on the ring's left side
vdd_x = ring_left + 0.14
vdd_y = out_y - TRACK_PITCH
via1(vdd_x, ring_bottom + 0.14)
rect("Metal2", vdd_x - 0.15, vdd_y - TRACK / 2, vdd_x + 0.15, ring_bottom + 0.34)
label("Metal2", "VDD", vdd_x - 0.15, vdd_y - TRACK / 2, vdd_x + 0.15, vdd_y + TRACK / 2)

# substrate ties below and above the sinks, joined at the right edge
tie_span = (row_left - 0.3, row_right + 0.3)
canvas.tap(*tie_span, ptap_y, p_type=True)
canvas.tap(*tie_span, top_ptap_y, p_type=True)
rect("Metal1", row_right + 0.7, ptap_y - 0.2, row_right + 1.0, top_ptap_y + 0.2)
rect("Metal1", row_right + 0.3, ptap_y - 0.2, row_right + 1.0, ptap_y + 0.2)
rect("Metal1", row_right + 0.3, top_ptap_y - 0.2, row_right + 1.0, top_ptap_y + 0.2)
label("Metal1", "VSS", row_right - 0.3, ptap_y - 0.2, row_right + 0.3, ptap_y + 0.2)
rect("ThickGateOx", row_left - 0.6, ptap_y - 0.6, row_right + 1.3, top_ptap_y + 0.6)

Path(OUTPUT).parent.mkdir(parents=True, exist_ok=True)
canvas.write(OUTPUT)
print(f"follower: {canvas.top.dbbox().width():.2f} x {canvas.top.dbbox().height():.2f} um, {OUTPUT}")
