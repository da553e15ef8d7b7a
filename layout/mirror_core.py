import math
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))
from cenmir.netlist import devices  # noqa: E402
import draw  # noqa: E402

NETLIST = globals().get("netlist", str(ROOT / "build/netlist/mirror_core.spice"))
OUTPUT = globals().get("output", str(ROOT / "build/layout/mirror_core.gds"))

TRACK, TRACK_PITCH = 0.30, 0.70
ACTIV_GAP = 0.50
GATE_PAD = 0.46
SEGMENT_MAX = 40.0
SEGMENT_PITCH = 1.40

canvas = draw.Canvas("mirror_core")
layout, top = canvas.layout, canvas.top
rect, label, boxes, tap = canvas.rect, canvas.label, canvas.boxes, canvas.tap
via1, via2, finger_cell = canvas.via1, canvas.via2, canvas.finger_cell
um, snap, extent = draw.um, draw.snap, draw.extent


def track(net, y, xs, port):
    rect("Metal2", min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)
    if port:
        x = min(xs) - 0.3
        label("Metal2", net, x, y - TRACK / 2, x + 0.3, y + TRACK / 2)


def fingers(name):
    return [(name, sizes[name])] * sizes[name]["ng"]


def common_centroid(first, second):
    """Fingers in ABBA order, so both devices share one centre."""
    count = sizes[first]["ng"]
    if sizes[second]["ng"] != count or count % 2:
        draw.refuse(f"{first} and {second} need the same even finger count for a common centroid")
    pair = [(first, sizes[first]), (second, sizes[second])]
    return [pair[0], pair[1], pair[1], pair[0]] * (count // 2)


def row_width(order, kind):
    return sum(finger_cell(kind, device)[1].width() for _, device in order) + ACTIV_GAP * (len(order) - 1)


def mos_row(order, kind, x0, anchor, gate_above):
    """One PCell per finger along x, Activ tops on anchor when the gates leave upward, bottoms
    when they leave downward."""
    placed = []
    x = x0
    for name, device in order:
        cell, activ = finger_cell(kind, device)
        dy = anchor - activ.top if gate_above else anchor - activ.bottom
        trans = pya.DTrans(snap(x - activ.left), snap(dy))
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        strips = boxes(cell, "Metal1", trans)
        drain, gate_net, source, _ = device["nets"]
        placed.append({
            "name": name, "nets": device["nets"], "activ": activ.transformed(trans),
            "gate": extent(boxes(cell, "GatPoly", trans)), "gate_net": gate_net,
            "strips": [(strips[0], source), (strips[-1], drain)],
        })
        x += activ.width() + ACTIV_GAP
    return placed


def gate_contact(record, y_pad):
    return canvas.gate_contact(record["gate"], y_pad)


def is_dummy(record):
    return len(set(record["nets"])) == 1


def wire_row(row, y_pad, rail, rail_y, tracks):
    """Gates to a bus on the pad side, dummies whole to the rail, the rest to tracks."""
    bus = []
    for record in row:
        middle = gate_contact(record, y_pad)
        left, right = record["strips"][0][0], record["strips"][-1][0]
        if is_dummy(record):
            edge = left.top - 0.1 if y_pad > left.top else left.bottom + 0.1
            rect("Metal1", left.left, edge, right.right, y_pad + (0.16 if y_pad > edge else -0.16))
            rect("Metal1", left.left, edge, left.right, rail_y)
            rect("Metal1", right.left, edge, right.right, rail_y)
            continue
        bus.append(middle)
        for strip, net in record["strips"]:
            end = rail_y if net == rail else tracks[net]
            start = strip.bottom if y_pad > strip.top else strip.top
            rect("Metal1", strip.left, start, strip.right, end)
            if net != rail:
                via1(strip.center().x, end)
                tracks_xs.setdefault(net, []).append(strip.center().x)
    rect("Metal1", min(bus) - 0.15, y_pad - 0.16, max(bus) + 0.15, y_pad + 0.16)
    return min(bus) - 0.15, max(bus) + 0.15


sizes = devices(NETLIST, "mirror_core")
tracks_xs = {}

# finger order: quarter devices outside each centroid, dummies at the ends
pmos_order = fingers("MDP1") + fingers("M10B") + common_centroid("M9", "M10A") + fingers("M10C") + fingers("MDP2")
nmos_order = fingers("MDN1") + fingers("M6B") + common_centroid("M2", "M6A") + fingers("M6C") + fingers("MDN2")
chains = ["R6B", "R2", "R6A", "R6C"]
for chain in chains:
    if sizes[chain]["nets"][1:] != ["VSS", "VSS"] or sizes[chain]["b"] != 0:
        draw.refuse(f"{chain} must be a straight rppd from its source to VSS")

pmos_width = row_width(pmos_order, "pmosHV")
nmos_width = row_width(nmos_order, "nmosHV")
pmos_x = snap((nmos_width - pmos_width) / 2)
pmos_tall = max(device["w"] / device["ng"] for _, device in pmos_order) * 1e6
nmos_tall = max(device["w"] / device["ng"] for _, device in nmos_order) * 1e6

# vertical plan, pmos Activ bottoms at zero
pmos_tracks = {net: pmos_tall + 0.7 + k * TRACK_PITCH for k, net in enumerate(["D10B", "D9", "D10A", "D10C"])}
ntap_y = max(pmos_tracks.values()) + 1.0
nwell_bottom = -1.0
ptap_y = nwell_bottom - 1.2
nmos_top = snap(ptap_y - 0.2 - 0.3 - 0.16 - GATE_PAD)
nmos_tracks = {net: nmos_top - nmos_tall - 0.7 - k * TRACK_PITCH
               for k, net in enumerate(["S6B", "S2", "S6A", "S6C", "R6B", "R2", "R6A", "R6C"])}
first_segment = min(nmos_tracks.values()) - 1.2

# pmos row and its well
pmos = mos_row(pmos_order, "pmosHV", pmos_x, 0.0, gate_above=False)
gp_left, gp_right = wire_row(pmos, -GATE_PAD, "VDD", ntap_y, pmos_tracks)
label("Metal1", "GP", gp_left, -GATE_PAD - 0.16, gp_left + 0.3, -GATE_PAD + 0.16)
pmos_left = min(record["activ"].left for record in pmos)
pmos_right = max(record["activ"].right for record in pmos)
tap(pmos_left - 0.3, pmos_right + 0.3, ntap_y, p_type=False)
label("Metal1", "VDD", pmos_left - 0.3, ntap_y - 0.2, pmos_left + 0.3, ntap_y + 0.2)
rect("NWell", pmos_left - 1.0, nwell_bottom, pmos_right + 1.0, ntap_y + 0.9)
rect("pSD", pmos_left - 0.18, -0.4, pmos_right + 0.18, pmos_tall + 0.4)

# nmos row
nmos = mos_row(nmos_order, "nmosHV", 0.0, nmos_top, gate_above=True)
vbn_left, vbn_right = wire_row(nmos, nmos_top + GATE_PAD, "VSS", ptap_y, nmos_tracks)
label("Metal1", "VBN", vbn_left, nmos_top + GATE_PAD - 0.16, vbn_left + 0.3, nmos_top + GATE_PAD + 0.16)
nmos_right = max(record["activ"].right for record in nmos)

# degeneration resistors, each a chain of equal straight segments joined end to end
resistor_x = 1.5
starts = []
finishes = []
segment_y = first_segment
rightmost = 0.0
for chain in chains:
    device = sizes[chain]
    length = device["l"] * 1e6
    count = math.ceil(length / SEGMENT_MAX - 1e-9)
    piece = length / count
    if abs(piece - snap(piece)) > 1e-6:
        draw.refuse(f"{chain}: {length} um does not split into {count} segments on the grid")
    cell = layout.create_cell("rppd", "SG13_dev", {"w": um(device["w"]), "l": um(piece * 1e-6), "b": "0"})
    heads = []
    for k in range(count):
        trans = pya.DCplxTrans(1, 270, False, resistor_x, snap(segment_y + device["w"] * 1e6 / 2))
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        ends = sorted((box.transformed(trans) for box in boxes(cell, "Metal1")), key=lambda box: box.left)
        heads.append(ends)
        rightmost = max(rightmost, ends[-1].right)
        segment_y -= SEGMENT_PITCH
    for k in range(count - 1):
        side = 1 if k % 2 == 0 else 0
        upper, lower = heads[k][side], heads[k + 1][side]
        rect("Metal1", upper.left, lower.bottom, upper.right, upper.top)
    starts.append((chain, heads[0][0]))
    finishes.append(heads[-1][1] if count % 2 == 1 else heads[-1][0])

# substrate ties and the VSS spines that return the resistors
bottom_ptap_y = segment_y + SEGMENT_PITCH - 1.2
spine_left = -1.0
spine_right = snap(max(nmos_right, rightmost) + 0.7)
for x in (spine_left, spine_right):
    rect("Metal1", x, bottom_ptap_y, x + 0.3, ptap_y)
tap(spine_left, spine_right + 0.3, ptap_y, p_type=True)
tap(spine_left, spine_right + 0.3, bottom_ptap_y, p_type=True)
label("Metal1", "VSS", spine_left, ptap_y - 0.2, spine_left + 0.6, ptap_y + 0.2)
rect("ThickGateOx", spine_left - 0.3, nmos_top - nmos_tall - 0.6, spine_right + 0.6, ntap_y + 0.9)
for head in finishes:
    y = head.center().y
    if head.left < resistor_x:
        rect("Metal1", spine_left, y - 0.15, head.right, y + 0.15)
    else:
        rect("Metal1", head.left, y - 0.15, spine_right + 0.3, y + 0.15)

# chain starts climb on Metal3 to their source tracks
for k, (chain, head) in enumerate(starts):
    net = sizes[chain]["nets"][0]
    x = spine_left - 0.6 - k * TRACK_PITCH
    y = head.center().y
    via1(head.center().x, y)
    rect("Metal2", x - 0.2, y - 0.15, head.center().x + 0.2, y + 0.15)
    via2(x, y)
    via2(x, nmos_tracks[net])
    rect("Metal3", x - 0.15, y, x + 0.15, nmos_tracks[net])
    tracks_xs.setdefault(net, []).append(x)

for net, y in list(pmos_tracks.items()) + list(nmos_tracks.items()):
    if net not in tracks_xs:
        draw.refuse(f"{net} has no connection")
    track(net, y, tracks_xs[net], port=not net.startswith("R"))

Path(OUTPUT).parent.mkdir(parents=True, exist_ok=True)
canvas.write(OUTPUT)
print(f"mirror_core: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um, {OUTPUT}")
