import math
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))
from cenmir.netlist import devices  # noqa: E402
import draw  # noqa: E402

NETLIST = globals().get("netlist", str(ROOT / "build/netlist/bias.spice"))
OUTPUT = globals().get("output", str(ROOT / "build/layout/bias.gds"))

TRACK, TRACK_PITCH = 0.30, 0.70
ACTIV_GAP = 0.60
GATE_PAD = 0.46
ROW_GAP = 2.60
SEGMENT_MAX = 40.0
SEGMENT_PITCH = 1.40

EXPECTED = {
    "M1": ("sg13_hv_nmos", ["IBIAS", "VBN", "S1", "VSS"], 1),
    "M2": ("sg13_hv_nmos", ["VBPC", "VBN", "S2", "VSS"], 1),
    "MA": ("sg13_hv_nmos", ["VBNC", "VBNC", "X1", "VSS"], 1),
    "MB": ("sg13_hv_nmos", ["X1", "X1", "VSS", "VSS"], 2),
    "MC": ("sg13_hv_nmos", ["VCG", "VCG", "X2", "VSS"], 1),
    "MD": ("sg13_hv_nmos", ["X2", "X2", "VSS", "VSS"], 1),
    "MF": ("sg13_hv_nmos", ["VBF", "VBF", "VSS", "VSS"], 1),
    "MP1": ("sg13_hv_pmos", ["VBPC", "VBPC", "VDD", "VDD"], 1),
    "MP2": ("sg13_hv_pmos", ["VBNC", "VBPC", "VDD", "VDD"], 1),
    "MP3": ("sg13_hv_pmos", ["VCG", "VBPC", "VDD", "VDD"], 1),
    "MP4": ("sg13_hv_pmos", ["VBF", "VBPC", "VDD", "VDD"], 1),
    "R0": ("rppd", ["IBIAS", "VBN", "VSS"], 0),
    "R1": ("rppd", ["S1", "VSS", "VSS"], 0),
    "R2": ("rppd", ["S2", "VSS", "VSS"], 0),
}

# straight segments per resistor: R0 in two, so both its ends climb on the left; R1 as one 36 um
# segment like the mirror's R2, and R2 in four like the mirror's R6B
SEGMENTS = {"R0": 2, "R1": 1, "R2": 4}
NMOS_ORDER = ["M1", "M2", "MA", "MB", "MC", "MD", "MF"]
PMOS_ORDER = ["MP1", "MP2", "MP3", "MP4"]
BOTTOM_TRACKS = ["IBIAS", "VBPC", "VBNC", "X1", "VCG", "X2", "VBF", "S1", "S2"]
TOP_TRACKS = ["VBPC", "VBNC", "VCG", "VBF"]
PORTS = ["IBIAS", "VBNC", "VBPC", "VCG", "VBF"]

canvas = draw.Canvas("bias")
rect, label, tap, boxes = canvas.rect, canvas.label, canvas.tap, canvas.boxes
via1, via2 = canvas.via1, canvas.via2
um, snap, extent = draw.um, draw.snap, draw.extent
CONT = draw.CONT


def check(sizes):
    if set(sizes) != set(EXPECTED):
        draw.refuse(f"bias: devices {sorted(sizes)}, drawn are {sorted(EXPECTED)}")
    for name, (model, nets, fingers) in EXPECTED.items():
        device = sizes[name]
        if device["model"] != model or device["nets"] != nets:
            draw.refuse(f"bias: {name} must be {model} on {' '.join(nets)}")
        if model == "rppd":
            if device["b"] != 0:
                draw.refuse(f"bias: {name} must be a straight rppd")
            piece = device["l"] * 1e6 / SEGMENTS[name]
            if piece > SEGMENT_MAX or not draw.on_grid(piece, 0.005) or not draw.on_grid(device["w"] * 1e6, 0.005):
                draw.refuse(f"bias: {name} does not split into {SEGMENTS[name]} segments of at most {SEGMENT_MAX:g} um on the grid")
            continue
        if device["ng"] != fingers:
            draw.refuse(f"bias: {name} is drawn with {fingers} fingers, the netlist has {device['ng']}")
        finger = device["w"] / fingers * 1e6
        if not draw.on_grid(finger, 0.01) or not draw.on_grid(device["l"] * 1e6, 0.01):
            draw.refuse(f"bias: {name} finger {finger:g} um by {device['l'] * 1e6:g} um is off the 10 nm grid")


def place_mos(name, kind, x, y, gate_above):
    """One PCell with all its fingers, its Activ's left side at x and its top (gates above) or bottom
    at y; strips alternate source and drain from the left."""
    device = sizes[name]
    cell = canvas.pcell(kind, {"w": um(device["w"]), "l": um(device["l"]), "ng": str(device["ng"])})
    activ = extent(boxes(cell, "Activ"))
    trans = pya.DTrans(snap(x - activ.left), snap(y - (activ.top if gate_above else activ.bottom)))
    canvas.place(cell, trans)
    drain, gate, source, _ = device["nets"]
    strips = boxes(cell, "Metal1", trans)
    return {
        "name": name, "activ": activ.transformed(trans), "gates": boxes(cell, "GatPoly", trans),
        "gate_net": gate, "strips": [(strip, source if k % 2 == 0 else drain) for k, strip in enumerate(strips)],
    }


def gate_contact(record, y):
    """All gates in poly to one contact at y, over the middle strip when there are two fingers."""
    gates = record["gates"]
    for gate in gates:
        if y > gate.top:
            rect("GatPoly", gate.left, gate.top - 0.01, gate.right, y + 0.15)
        else:
            rect("GatPoly", gate.left, y - 0.15, gate.right, gate.bottom + 0.01)
    if len(gates) == 1:
        x = snap(gates[0].center().x)
    else:
        x = snap(record["strips"][1][0].center().x)
        rect("GatPoly", gates[0].left, y - 0.15, gates[-1].right, y + 0.15)
    rect("Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
    rect("Metal1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)
    return x


def strip_to(strip, y):
    if y > strip.top:
        rect("Metal1", strip.left, strip.top - 0.1, strip.right, y)
    else:
        rect("Metal1", strip.left, y, strip.right, strip.bottom + 0.1)


sizes = devices(NETLIST, "bias")
check(sizes)
tracks_xs = {}

# vertical plan, NMOS Activ tops at zero with their gates up, PMOS above with their gates down
nmos_tall = max(sizes[name]["w"] / sizes[name]["ng"] for name in NMOS_ORDER) * 1e6
pmos_tall = max(sizes[name]["w"] for name in PMOS_ORDER) * 1e6
nmos_pad = GATE_PAD
pmos_bottom = ROW_GAP
pmos_pad = pmos_bottom - GATE_PAD
top_y = {net: pmos_bottom + pmos_tall + 0.7 + k * TRACK_PITCH for k, net in enumerate(TOP_TRACKS)}
ntap_y = max(top_y.values()) + 1.0
well_top = ntap_y + 0.9
bottom_y = {net: -nmos_tall - 0.7 - k * TRACK_PITCH for k, net in enumerate(BOTTOM_TRACKS)}
ptap_y = min(bottom_y.values()) - 0.9

# NMOS row: sources and drains down to their tracks or to the substrate ties, diodes tied up to the gate
nmos = []
x = 0.0
for name in NMOS_ORDER:
    record = place_mos(name, "nmosHV", x, 0.0, gate_above=True)
    nmos.append(record)
    x = record["activ"].right + ACTIV_GAP
    middle = gate_contact(record, nmos_pad)
    record["pad_x"] = middle
    for strip, net in record["strips"]:
        centre = snap(strip.center().x)
        if net == "VSS":
            strip_to(strip, ptap_y)
            continue
        strip_to(strip, bottom_y[net])
        via1(centre, bottom_y[net])
        tracks_xs.setdefault(("bottom", net), []).append(centre)
        if net == record["gate_net"]:
            strip_to(strip, nmos_pad)
            rect("Metal1", min(middle, centre) - 0.15, nmos_pad - 0.16, max(middle, centre) + 0.15, nmos_pad + 0.16)
nmos_right = max(record["activ"].right for record in nmos)

# VBN gate bus over M1 and M2, which must stand first in the row
vbn = [record for record in nmos if record["gate_net"] == "VBN"]
if [record["name"] for record in vbn] != NMOS_ORDER[:len(vbn)]:
    draw.refuse("bias: the VBN gates must be the first of the NMOS row")

# PMOS row: gates to the VBPC bus under it, sources to the well tie, drains up to their tracks
pmos = []
x = 0.0
for name in PMOS_ORDER:
    record = place_mos(name, "pmosHV", x, pmos_bottom, gate_above=False)
    pmos.append(record)
    x = record["activ"].right + ACTIV_GAP
    if record["gate_net"] != "VBPC":
        draw.refuse(f"bias: {name} gate must be on VBPC")
    record["pad_x"] = gate_contact(record, pmos_pad)
    for strip, net in record["strips"]:
        centre = snap(strip.center().x)
        if net == "VDD":
            strip_to(strip, ntap_y)
            continue
        strip_to(strip, top_y[net])
        via1(centre, top_y[net])
        tracks_xs.setdefault(("top", net), []).append(centre)
        if net == "VBPC":
            strip_to(strip, pmos_pad)
pmos_left = min(record["activ"].left for record in pmos)
pmos_right = max(record["activ"].right for record in pmos)
rect("pSD", pmos_left - 0.18, pmos_bottom - 0.4, pmos_right + 0.18, pmos_bottom + pmos_tall + 0.4)
bus = [record["pad_x"] for record in pmos]
rect("Metal1", min(bus) - 0.15, pmos_pad - 0.16, max(bus) + 0.15, pmos_pad + 0.16)
tap(pmos_left - 0.3, pmos_right + 0.3, ntap_y, p_type=False)
label("Metal1", "VDD", pmos_left - 0.3, ntap_y - 0.2, pmos_left + 0.3, ntap_y + 0.2)
rect("NWell", pmos_left - 1.0, pmos_bottom - 1.0, pmos_right + 1.0, well_top)

# resistors under the rows, each a chain of equal straight segments joined end to end
resistor_x = 1.5
first_segment = ptap_y - 1.2
segment_y = first_segment
rightmost = 0.0
heads = {}
for chain in SEGMENTS:
    device = sizes[chain]
    count = SEGMENTS[chain]
    piece = device["l"] * 1e6 / count
    cell = canvas.pcell("rppd", {"w": um(device["w"]), "l": um(piece * 1e-6), "b": "0"})
    ends = []
    for k in range(count):
        trans = pya.DCplxTrans(1, 270, False, resistor_x, snap(segment_y + device["w"] * 1e6 / 2))
        canvas.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        found = sorted((box.transformed(trans) for box in boxes(cell, "Metal1")), key=lambda box: box.left)
        ends.append(found)
        rightmost = max(rightmost, found[-1].right)
        segment_y -= SEGMENT_PITCH
    for k in range(count - 1):
        side = 1 if k % 2 == 0 else 0
        upper, lower = ends[k][side], ends[k + 1][side]
        rect("Metal1", upper.left, lower.bottom, upper.right, upper.top)
    heads[chain] = (ends[0][0], ends[-1][1] if count % 2 == 1 else ends[-1][0])

# substrate ties above and below the resistors, joined by VSS spines at both sides
bottom_ptap_y = segment_y + SEGMENT_PITCH - 1.2
spine_left = -1.0
spine_right = snap(max(nmos_right, pmos_right, rightmost) + 0.7)
for x in (spine_left, spine_right):
    rect("Metal1", x, bottom_ptap_y, x + 0.3, ptap_y)
tap(spine_left, spine_right + 0.3, ptap_y, p_type=True)
tap(spine_left, spine_right + 0.3, bottom_ptap_y, p_type=True)
label("Metal1", "VSS", spine_left, ptap_y - 0.2, spine_left + 0.6, ptap_y + 0.2)
rect("ThickGateOx", spine_left - 0.3, ptap_y - 0.6, spine_right + 0.6, well_top)
for chain, (start, finish) in heads.items():
    if sizes[chain]["nets"][1] != "VSS":
        continue
    y = finish.center().y
    if finish.left < resistor_x:
        rect("Metal1", spine_left, y - 0.15, finish.right, y + 0.15)
    else:
        rect("Metal1", finish.left, y - 0.15, spine_right + 0.3, y + 0.15)

# resistor ends climb on Metal3 at the left, to their bottom tracks or, for VBN, to the gate bus
climbs = [(heads["R0"][0], "IBIAS"), (heads["R0"][1], "VBN"), (heads["R1"][0], "S1"), (heads["R2"][0], "S2")]
for k, (head, net) in enumerate(climbs):
    if head.left > resistor_x:
        draw.refuse(f"bias: the {net} end of its resistor must lie on the left")
    x = spine_left - 0.6 - k * TRACK_PITCH
    y = head.center().y
    via1(head.center().x, y)
    rect("Metal2", x - 0.2, y - 0.15, head.center().x + 0.2, y + 0.15)
    via2(x, y)
    target = nmos_pad if net == "VBN" else bottom_y[net]
    rect("Metal3", x - 0.15, y, x + 0.15, target)
    if net == "VBN":
        canvas.via_stack(x, target, 3)
        vbn_left = x
    else:
        via2(x, target)
        tracks_xs.setdefault(("bottom", net), []).append(x)
vbn_right = max(record["pad_x"] for record in vbn)
rect("Metal1", vbn_left - 0.15, nmos_pad - 0.16, vbn_right + 0.15, nmos_pad + 0.16)
label("Metal1", "VBN", vbn_left - 0.15, nmos_pad - 0.16, vbn_left + 0.15, nmos_pad + 0.16)

# nets on both rows cross on Metal3 at the right, from their top track to their bottom track
for k, net in enumerate(TOP_TRACKS):
    x = snap(max(nmos_right, pmos_right) + 1.0 + k * TRACK_PITCH)
    via2(x, top_y[net])
    via2(x, bottom_y[net])
    rect("Metal3", x - 0.15, bottom_y[net], x + 0.15, top_y[net])
    tracks_xs[("top", net)].append(x)
    tracks_xs[("bottom", net)].append(x)

for (side, net), xs in tracks_xs.items():
    y = top_y[net] if side == "top" else bottom_y[net]
    rect("Metal2", min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)
    if side == "bottom" and net in PORTS:
        label("Metal2", net, min(xs) - 0.3, y - TRACK / 2, min(xs), y + TRACK / 2)
for side, names in (("top", TOP_TRACKS), ("bottom", BOTTOM_TRACKS)):
    for net in names:
        if (side, net) not in tracks_xs:
            draw.refuse(f"bias: {side} track {net} has no connection")

Path(OUTPUT).parent.mkdir(parents=True, exist_ok=True)
canvas.write(OUTPUT)
box = canvas.top.dbbox()
print(f"bias: {box.width():.2f} x {box.height():.2f} um, {OUTPUT}")
