import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))
from cenmir.netlist import NetlistError, devices  # noqa: E402
import draw  # noqa: E402

NETLIST = globals().get("netlist", str(ROOT / "build/netlist/trim_dac.spice"))
OUTPUT = globals().get("output", str(ROOT / "build/layout/trim_dac.gds"))

TRACK, TRACK_PITCH = 0.30, 0.70
ACTIV_GAP = 0.50
UNIT_GAP = 0.60
STEER_GAP = 0.60
GATE_PAD = 0.46
SEGMENT_PITCH = 1.40
SPINE_PITCH = 1.20

canvas = draw.Canvas("trim_dac")
layout, top = canvas.layout, canvas.top
rect, label, boxes, tap = canvas.rect, canvas.label, canvas.boxes, canvas.tap
via1, via2, finger_cell = canvas.via1, canvas.via2, canvas.finger_cell
um, snap, extent = draw.um, draw.snap, draw.extent
CONT = draw.CONT

# the netlist as this script draws it: bit 0 and the half cell steer one sink each, bits 1 to 4
# two sink groups each, one per half of the unit row, each group with its own switches
BITS = [("0", 10), ("1", 16), ("2", 22), ("3", 28), ("4", 34)]
SECOND = {"1": 47, "2": 51, "3": 55, "4": 59}
expected = {
    "M6": ("sg13_hv_pmos", ["P", "P", "VDD", "VDD"]),
    "M7": ("sg13_hv_pmos", ["VB", "P", "VDD", "VDD"]),
    "M8": ("sg13_hv_nmos", ["VB", "VB", "VSS", "VSS"]),
    "M9": ("sg13_hv_nmos", ["VDD", "VBNC", "D", "VSS"]),
    "M40": ("sg13_hv_nmos", ["XH", "VB", "XM", "VSS"]),
    "M41": ("sg13_hv_nmos", ["XM", "VB", "VSS", "VSS"]),
}
chain = ["P", "NS1", "NS2", "NS3", "NS4", "T0"]
for k in range(5):
    expected[f"M{k + 1}"] = ("sg13_hv_nmos", [chain[k], "VBN", chain[k + 1], "VSS"])
    expected[f"R{k + 1}"] = ("rppd", [f"T{k}", f"T{k + 1}" if k < 4 else "VSS", "VSS"])

# inverters (gate, pmos, nmos) and steering groups (gate, node, sink, switch to S, switch to D, dummy)
inverters = [(f"B{bit}", f"M{first + 3}", f"M{first + 4}") for bit, first in BITS] + [("HALF", "M44", "M45")]
steering = []
for bit, first in BITS:
    suffix = "" if bit == "0" else "A"
    steering.append((f"B{bit}", f"X{bit}{suffix}", f"M{first}", f"M{first + 1}", f"M{first + 2}", f"M{first + 5}"))
    if bit in SECOND:
        second = SECOND[bit]
        steering.append((f"B{bit}", f"X{bit}B", f"M{second}", f"M{second + 1}", f"M{second + 2}", f"M{second + 3}"))
steering.append(("HALF", "XH", "M40", "M42", "M43", "M46"))
for gate, pmos, nmos in inverters:
    expected[pmos] = ("sg13_hv_pmos", [f"{gate}_B", gate, "VDD", "VDD"])
    expected[nmos] = ("sg13_hv_nmos", [f"{gate}_B", gate, "VSS", "VSS"])
for gate, node, sink, to_s, to_d, dummy in steering:
    if sink != "M40":
        expected[sink] = ("sg13_hv_nmos", [node, "VB", "VSS", "VSS"])
    expected[to_s] = ("sg13_hv_nmos", ["S", gate, node, "VSS"])
    expected[to_d] = ("sg13_hv_nmos", ["D", f"{gate}_B", node, "VSS"])
    expected[dummy] = ("sg13_hv_nmos", ["D", gate, "D", "VSS"])

sizes = devices(NETLIST, "trim_dac")
if sorted(sizes) != sorted(expected):
    raise NetlistError(f"trim_dac: devices {sorted(set(sizes) ^ set(expected))} differ from the drawn netlist")
for name, (model, nets) in expected.items():
    device = sizes[name]
    if device["model"] != model or device["nets"] != nets:
        raise NetlistError(f"trim_dac: {name} is not a {model} on {nets}")
    finger = device["w"] / device["ng"] * 1e8
    if abs(finger - round(finger)) > 1e-6:
        raise NetlistError(f"trim_dac: {name} finger width is off the 10 nm grid")

# every sink is a whole number of the unit finger, and each bit's groups add up to its weight
unit = sizes["M41"]
sinks = ["M8"] + [sink for _, _, sink, _, _, _ in steering]
for name in sinks:
    device = sizes[name]
    if abs(device["w"] / device["ng"] - unit["w"]) > 1e-12 or abs(device["l"] - unit["l"]) > 1e-12:
        raise NetlistError(f"trim_dac: {name} fingers differ from the unit finger")
for bit, first in BITS:
    group = [first] + ([SECOND[bit]] if bit in SECOND else [])
    if sum(sizes[f"M{index}"]["ng"] for index in group) != 2 ** int(bit):
        raise NetlistError(f"trim_dac: bit {bit} must have {2 ** int(bit)} unit fingers")
    if len({sizes[f"M{index}"]["ng"] for index in group}) != 1:
        raise NetlistError(f"trim_dac: bit {bit}'s two groups must be equal")
if sizes["M40"]["ng"] != 1 or sizes["M41"]["ng"] != 1 or sizes["M8"]["ng"] % 2:
    raise NetlistError("trim_dac: the half cell needs one finger each, M8 an even count")
for k in range(1, 6):
    device = sizes[f"R{k}"]
    if device["b"] != 0 or device["l"] > 40e-6 or abs(device["l"] * 1e8 - round(device["l"] * 1e8)) > 1e-6:
        raise NetlistError(f"trim_dac: R{k} must be one straight rppd segment of at most 40 um")


def same_size(first, second):
    return all(sizes[first][key] == sizes[second][key] for key in ("model", "w", "l", "ng"))


for k in range(1, 6):
    if not same_size(f"M{k}", "M1"):
        raise NetlistError(f"trim_dac: M{k} differs from M1, so the stack can't share its diffusions")

tracks_xs = {}


def stub(x, y_from, bundle, net, high):
    """A vertical from y_from to the net's track: Metal1 from a row below the bundle, Metal3
    from a row above it, since both kinds cross the same tracks."""
    y = bundle[net]
    if high:
        via1(x, y_from)
        via2(x, y_from)
        rect("Metal3", x - 0.15, min(y, y_from), x + 0.15, max(y, y_from))
        via2(x, y)
    else:
        rect("Metal1", x - 0.15, min(y, y_from), x + 0.15, max(y, y_from))
        via1(x, y)
    tracks_xs.setdefault((id(bundle), net), (bundle, net, []))[2].append(x)


def drop(x, y):
    """Metal3 down to Metal1."""
    via1(x, y)
    via2(x, y)


def place(cell, activ, x, y, rotated=False):
    """A PCell with its Activ's lower left corner at (x, y), turned a quarter for a column."""
    if rotated:
        trans = pya.DCplxTrans(1, 90, False, snap(x + activ.top), snap(y - activ.left))
    else:
        trans = pya.DCplxTrans(1, 0, False, snap(x - activ.left), snap(y - activ.bottom))
    canvas.place(cell, trans)
    return trans


def mos_row(order, x0, anchor, gate_up):
    """One PCell per finger along x: Activ tops on anchor with gates leaving upward, or bottoms
    on anchor with gates leaving downward. Each entry is (name, device, left net, right net)."""
    placed = []
    x = x0
    for name, device, left, right in order:
        kind = "pmosHV" if device["model"] == "sg13_hv_pmos" else "nmosHV"
        cell, activ = finger_cell(kind, device)
        trans = place(cell, activ, x, anchor - activ.height() if gate_up else anchor)
        strips = boxes(cell, "Metal1", trans)
        placed.append({"name": name, "gate_net": device["nets"][1], "activ": activ.transformed(trans),
                       "gate": extent(boxes(cell, "GatPoly", trans)),
                       "strips": [(strips[0], left), (strips[-1], right)]})
        x += activ.width() + ACTIV_GAP
    return placed


def gate_contact(record, y_pad):
    return canvas.gate_contact(record["gate"], y_pad)


# unit row, mirrored about bit 0 with the half cell's two fingers beside it. Each half holds one
# group of each of bits 1 to 4, outward bit 3, bit 4, bit 2, bit 1: the squared distances from the
# centre then sum to within 5 % for bit 4 and for bits 0 to 3, so a gradient that bows the row
# leaves the major carry nearly flat. M8 splits over both ends, a dummy at each
outward = ["3", "4", "2", "1"]
first_of = dict(BITS)
left_half = [f"M{first_of[bit]}" for bit in outward[::-1] for _ in range(sizes[f"M{first_of[bit]}"]["ng"])]
right_half = [f"M{SECOND[bit]}" for bit in outward for _ in range(sizes[f"M{SECOND[bit]}"]["ng"])]
master = ["M8"] * (sizes["M8"]["ng"] // 2)
unit_order = ["DUMMY"] + master + left_half + ["M41", "M10", "M40"] + right_half + master + ["DUMMY"]
for name in sinks + ["M41"]:
    if unit_order.count(name) != sizes[name]["ng"]:
        raise NetlistError(f"trim_dac: the unit row holds {unit_order.count(name)} fingers of {name}")

unit_cell = layout.create_cell("nmosHV", "SG13_dev", {"w": um(unit["w"]), "l": um(unit["l"]), "ng": "1"})
unit_activ = extent(boxes(unit_cell, "Activ"))
unit_long, unit_wide = unit_activ.width(), unit_activ.height()
unit_pitch = unit_wide + UNIT_GAP

# resistors at the bottom, then the unit row with the bias stack in a column at its left, a
# substrate tie, the dump track, the steering row, bundle 2, row C (inverters and the PMOS mirror),
# bundle 3 and the top rails
resistor_ptap_y = 0.0
segment_ys = [resistor_ptap_y + 1.2 + SEGMENT_PITCH * k for k in range(5)][::-1]
unit_rail_y = segment_ys[0] + 2.0
unit_bottom = unit_rail_y + 1.0
unit_top = unit_bottom + unit_long
unit_middle = snap((unit_bottom + unit_top) / 2)
node_jog_y = unit_top + 0.4
steer_ptap_y = unit_top + 1.0
dump_y = steer_ptap_y + 0.9
steer_bottom = dump_y + 0.7

steer_cell, steer_activ = finger_cell("nmosHV", sizes["M11"])
for _, _, _, to_s, to_d, dummy in steering:
    if not all(same_size(name, "M11") for name in (to_s, to_d, dummy)):
        raise NetlistError(f"trim_dac: {to_s}, {to_d} and {dummy} must match M11 to share their diffusions")
steer_top = steer_bottom + steer_activ.height()

# P takes the top track, behind a shield, so the steering gates' stubs never cross it: a kick on P
# reaches VB through M7 and through their coupling, and VB's diode takes hundreds of ns to recover
bundle2_nets = (["S", "VBNC", "VSS"] + [gate for gate, _, _ in inverters] + [f"{gate}_B" for gate, _, _ in inverters]
                + ["VSS:1", "P"])
bundle2 = {net: steer_top + GATE_PAD + 0.9 + k * TRACK_PITCH for k, net in enumerate(bundle2_nets)}

pmos_order = [("M6", sizes["M6"], "VDD", "P")] * sizes["M6"]["ng"] + [("M7", sizes["M7"], "VDD", "VB")]
nmos_order = []
for gate, pmos, nmos in inverters:
    pmos_order.append((pmos, sizes[pmos], "VDD", f"{gate}_B"))
    nmos_order.append((nmos, sizes[nmos], "VSS", f"{gate}_B"))
inverter_bottom = snap(max(bundle2.values()) + 1.1 + GATE_PAD)
inverter_tall = max(device["w"] / device["ng"] for _, device, _, _ in pmos_order + nmos_order) * 1e6

bundle3_nets = ["VDD", "P", "VSS", "VB"] + [f"{gate}_B" for gate, _, _ in inverters]
bundle3 = {net: inverter_bottom + inverter_tall + 0.9 + k * TRACK_PITCH for k, net in enumerate(bundle3_nets)}
top_vss_y = max(bundle3.values()) + 0.9
top_vdd_y = top_vss_y + 1.0

# unit row
unit_x = 1.0
units = []
for k, name in enumerate(unit_order):
    trans = place(unit_cell, unit_activ, unit_x + k * unit_pitch, unit_bottom, rotated=True)
    activ = extent(boxes(unit_cell, "Activ", trans))
    gate = extent(boxes(unit_cell, "GatPoly", trans))
    bottom_strip, top_strip = sorted(boxes(unit_cell, "Metal1", trans), key=lambda box: box.bottom)
    units.append({"name": name, "activ": activ, "gate": gate, "bottom": bottom_strip, "top": top_strip})
unit_left, unit_right = units[0]["activ"].left, units[-1]["activ"].right

# gates: poly bridges at mid height between neighbours on VB, contacted between M8 fingers
for left, right in zip(units, units[1:]):
    if "DUMMY" in (left["name"], right["name"]):
        continue
    rect("GatPoly", left["gate"].right - 0.01, unit_middle - 0.15, right["gate"].left + 0.01, unit_middle + 0.15)
    if left["name"] == right["name"] == "M8":
        x = snap((left["activ"].right + right["activ"].left) / 2)
        rect("Cont", x - CONT / 2, unit_middle - CONT / 2, x + CONT / 2, unit_middle + CONT / 2)
        rect("Metal1", x - 0.15, unit_middle - 0.15, x + 0.15, unit_middle + 0.15)
        strip, other = left["top"], right["top"]
        rect("Metal1", x - 0.1, unit_middle, x + 0.1, strip.top)
        rect("Metal1", strip.left, strip.bottom, other.right, strip.top)

# sources down to the rail, the dummies tied off, M41's source up to the tie above the row; the
# half cell's series node under bit 0
for record in units:
    x = snap(record["activ"].center().x)
    if record["name"] == "DUMMY":
        outer = record["activ"].left - 0.45 if record is units[0] else record["activ"].right + 0.45
        outer = snap(outer)
        poly = record["gate"]
        tab = (outer - 0.15, poly.left + 0.01) if record is units[0] else (poly.right - 0.01, outer + 0.15)
        rect("GatPoly", tab[0], unit_middle - 0.15, tab[1], unit_middle + 0.15)
        rect("Cont", outer - CONT / 2, unit_middle - CONT / 2, outer + CONT / 2, unit_middle + CONT / 2)
        rect("Metal1", outer - 0.15, unit_rail_y, outer + 0.15, record["top"].top)
        strip = record["top"]
        rect("Metal1", min(outer, strip.left), strip.bottom, max(outer, strip.right), strip.top)
        rect("Metal1", x - 0.15, unit_rail_y, x + 0.15, record["bottom"].top)
        continue
    if record["name"] == "M41":
        rect("Metal1", x - 0.15, record["top"].bottom, x + 0.15, steer_ptap_y)
    if record["name"] in ("M40", "M41"):
        via1(x, record["bottom"].center().y)
    else:
        rect("Metal1", x - 0.15, unit_rail_y, x + 0.15, record["bottom"].top)
series = [snap(record["activ"].center().x) for record in units if record["name"] in ("M40", "M41")]
y = units[0]["bottom"].center().y
rect("Metal2", min(series) - 0.15, y - 0.15, max(series) + 0.15, y + 0.15)

# each sink group's drains joined on Metal1 along their tops, the group's own steering node
groups = []
for gate, node, sink, to_s, to_d, dummy in steering:
    strap = extent([record["top"] for record in units if record["name"] == sink])
    rect("Metal1", strap.left, strap.bottom, strap.right, strap.top)
    groups.append({"gate": gate, "node": node, "switches": (to_s, to_d, dummy), "strap": strap})
groups.sort(key=lambda group: group["strap"].center().x)

# steering row: for each group, its switch to S, its switch to D and the dummy share diffusions in
# that order (S, node, D, D), so the node is one contact between two gates. Each trio sits over its
# group; where small groups crowd the centre, the trios are pushed apart evenly and the node jogs
# on Metal2 just above the unit row
trio_pitch = steer_activ.width() - 0.3
trio_wide = 2 * trio_pitch + steer_activ.width()
node_offset = trio_pitch + 0.15
step = trio_wide + STEER_GAP
node_xs = [group["strap"].center().x for group in groups]
for _ in range(100):
    crowded = False
    for k in range(len(node_xs) - 1):
        short = step - (node_xs[k + 1] - node_xs[k])
        if short > 1e-6:
            node_xs[k] -= short / 2
            node_xs[k + 1] += short / 2
            crowded = True
    if not crowded:
        break
else:
    raise NetlistError("trim_dac: the steering trios don't fit in a row")

dump_xs = []
for group, node_x in zip(groups, node_xs):
    node_x = snap(node_x)
    x = node_x - node_offset
    placed = []
    for name in group["switches"]:
        trans = place(steer_cell, steer_activ, x, steer_bottom)
        strips = boxes(steer_cell, "Metal1", trans)
        placed.append({"gate": extent(boxes(steer_cell, "GatPoly", trans)), "strips": (strips[0], strips[-1])})
        x += trio_pitch
    to_s, to_d, dummy = placed
    strip_s, strip_node = to_s["strips"]
    strip_d, strip_end = to_d["strips"][1], dummy["strips"][1]

    # gates up to bundle 2
    for record, net in zip(placed, (group["gate"], f"{group['gate']}_B", group["gate"])):
        middle = gate_contact(record, steer_top + GATE_PAD)
        stub(middle, steer_top + GATE_PAD, bundle2, net, high=False)

    # S leaves upward past the gate pad, away from the dump and the node below
    jog_y = steer_top + 0.75
    x = snap(strip_s.center().x - 0.4)
    rect("Metal1", strip_s.left, strip_s.bottom, strip_s.right, jog_y + 0.3)
    rect("Metal1", x - 0.155, jog_y, strip_s.right, bundle2["S"] + 0.155)
    via1(x, bundle2["S"])
    tracks_xs.setdefault((id(bundle2), "S"), (bundle2, "S", []))[2].append(x)

    # D down to the dump track on Metal3
    for strip in (strip_d, strip_end):
        x, y = strip.center().x, strip.bottom + 0.2
        drop(x, y)
        rect("Metal3", x - 0.15, dump_y, x + 0.15, y)
        dump_xs.append(x)

    # the node down on Metal2 across the dump track and the tie, onto the group's strap
    strap = group["strap"]
    x, y = strip_node.center().x, strip_node.bottom + 0.2
    landing = snap(min(max(x, strap.left + 0.155), strap.right - 0.155))
    via1(x, y)
    via1(landing, strap.center().y)
    rect("Metal2", x - 0.15, node_jog_y - 0.15, x + 0.15, y + 0.15)
    rect("Metal2", landing - 0.15, strap.center().y - 0.15, landing + 0.15, node_jog_y + 0.15)
    rect("Metal2", min(x, landing) - 0.15, node_jog_y - 0.15, max(x, landing) + 0.15, node_jog_y + 0.15)
steer_right = node_xs[-1] - node_offset + trio_wide

# the dump cascode at the right end of the steering row: D down to the dump track, VDD out to its spine
cascode_cell, cascode_activ = finger_cell("nmosHV", sizes["M9"])
trans = place(cascode_cell, cascode_activ, snap(steer_right + STEER_GAP + 0.2), steer_bottom)
cascode = {"gate": extent(boxes(cascode_cell, "GatPoly", trans)), "activ": cascode_activ.transformed(trans)}
strips = boxes(cascode_cell, "Metal1", trans)
cascode_dump, cascode_vdd = strips[0], strips[-1]
middle = gate_contact(cascode, steer_top + GATE_PAD)
stub(middle, steer_top + GATE_PAD, bundle2, "VBNC", high=False)
x, y = cascode_dump.center().x, cascode_dump.bottom + 0.2
drop(x, y)
rect("Metal3", x - 0.15, dump_y, x + 0.15, y)
dump_xs.append(x)
rect("Metal3", min(dump_xs) - 0.15, dump_y - 0.15, max(dump_xs) + 0.15, dump_y + 0.15)
switch_right = cascode["activ"].right

# row C: gates down to bundle 2 on Metal3, drains up to bundle 3, sources up to the rails
pmos = mos_row(pmos_order, unit_x, inverter_bottom, gate_up=False)
pmos_right = max(record["activ"].right for record in pmos)
nmos = mos_row(nmos_order, pmos_right + 2.5, inverter_bottom, gate_up=False)
for record in pmos + nmos:
    middle = gate_contact(record, inverter_bottom - GATE_PAD)
    stub(middle, inverter_bottom - GATE_PAD, bundle2, record["gate_net"], high=True)
    for strip, net in record["strips"]:
        x = strip.center().x
        if net == "VSS":
            rect("Metal1", strip.left, strip.top - 0.1, strip.right, top_vss_y)
        else:
            stub(x, strip.top, bundle3, net, high=False)
nmos_left = min(record["activ"].left for record in nmos)
nmos_right = max(record["activ"].right for record in nmos)

# resistors, equal straight segments joined end to end
resistor_x = unit_x
heads = []
for k, y in enumerate(segment_ys):
    device = sizes[f"R{k + 1}"]
    cell = layout.create_cell("rppd", "SG13_dev", {"w": um(device["w"]), "l": um(device["l"]), "b": "0"})
    trans = pya.DCplxTrans(1, 270, False, resistor_x, snap(y + device["w"] * 1e6 / 2))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    heads.append(sorted((box.transformed(trans) for box in boxes(cell, "Metal1")), key=lambda box: box.left))
for k in range(4):
    side = 1 if k % 2 == 0 else 0
    upper, lower = heads[k][side], heads[k + 1][side]
    rect("Metal1", upper.left, lower.bottom, upper.right, upper.top)
resistor_right = max(box.right for pair in heads for box in pair)
last = heads[-1][1] if len(heads) % 2 == 1 else heads[-1][0]

# the VBN stack in a column left of the unit row, M1 at the top and M5 at the bottom sharing
# their diffusions; T0 leaves the bottom straight to the first resistor's head, P the top to its spine
stack_cell, stack_activ = finger_cell("nmosHV", sizes["M1"])
stack_pitch = stack_activ.width() - 0.3
head = heads[0][0]
stack_right = snap(unit_left - 3.2)
stack_left = stack_right - stack_activ.height()
stack_bottom = snap(head.center().y - 0.15)
stack = []
for k in range(5):
    trans = place(stack_cell, stack_activ, stack_left, stack_bottom + (4 - k) * stack_pitch, rotated=True)
    stack.append({"gate": extent(boxes(stack_cell, "GatPoly", trans)),
                  "strips": sorted(boxes(stack_cell, "Metal1", trans), key=lambda box: box.bottom)})
stack_top = stack_bottom + 5 * stack_pitch + 0.3
vbn_x = snap(stack_left - 0.6)
for record in stack:
    gate = record["gate"]
    y = snap(gate.center().y)
    rect("GatPoly", vbn_x - 0.2, y - 0.2, gate.left + 0.01, y + 0.2)
    rect("Cont", vbn_x - CONT / 2, y - CONT / 2, vbn_x + CONT / 2, y + CONT / 2)
    rect("Metal1", vbn_x - 0.15, y - 0.16, vbn_x + 0.15, y + 0.16)
vbn_ys = [snap(record["gate"].center().y) for record in stack]
rect("Metal1", vbn_x - 0.15, min(vbn_ys), vbn_x + 0.15, max(vbn_ys))
label("Metal1", "VBN", vbn_x - 0.15, min(vbn_ys), vbn_x + 0.15, min(vbn_ys) + 0.3)
t0_strip = stack[-1]["strips"][0]
rect("Metal1", t0_strip.right - 0.3, head.center().y - 0.15, head.right, head.center().y + 0.15)
p_strip = stack[0]["strips"][-1]

# spines on Metal3 beyond the devices, one net each
right_edge = max(unit_right, switch_right, nmos_right, resistor_right) + 0.6
spine_nets = [f"{gate}_B" for gate, _, _ in inverters] + ["VSS", "VDD"]
spine_x = {net: snap(right_edge + 0.6 + k * SPINE_PITCH) for k, net in enumerate(spine_nets)}

# VB on a spine between the stack and the row, P on one beyond the stack
spine_x["VB"] = snap(unit_left - 1.6)
spine_x["P"] = snap(stack_left - 1.6)
spine_nets += ["VB", "P"]

# shields to the VSS spine: under the steering gates' tracks, under P, and between P and VB
tracks_xs[(id(bundle2), "VSS")] = (bundle2, "VSS", [unit_x])
tracks_xs[(id(bundle2), "VSS:1")] = (bundle2, "VSS:1", [spine_x["P"]])
tracks_xs[(id(bundle3), "VSS")] = (bundle3, "VSS", [spine_x["VB"]])
spine_ys = {net: [] for net in spine_nets}
for bundle in (bundle2, bundle3):
    for key in bundle:
        net = key.split(":")[0]
        if net in spine_x and (id(bundle), key) in tracks_xs:
            via2(spine_x[net], bundle[key])
            tracks_xs[(id(bundle), key)][2].append(spine_x[net])
            spine_ys[net].append(bundle[key])

# M7 reaches the master at the level of its drain strips
leftmost = next(record for record in units if record["name"] == "M8")
x, y = snap(leftmost["activ"].center().x), leftmost["top"].center().y
via1(x, y)
rect("Metal2", spine_x["VB"] - 0.2, y - 0.15, x + 0.2, y + 0.15)
via2(spine_x["VB"], y)
spine_ys["VB"].append(y)

# P from the top of the stack
x, y = snap(p_strip.left + 0.3), p_strip.center().y
via1(x, y)
rect("Metal2", spine_x["P"] - 0.2, y - 0.15, x + 0.2, y + 0.15)
via2(spine_x["P"], y)
spine_ys["P"].append(y)

# the dump cascode's drain out to the VDD spine under the other spines
x, y = cascode_vdd.center().x, cascode_vdd.bottom + 0.2
via1(x, y)
rect("Metal2", x - 0.15, y - 0.15, spine_x["VDD"] + 0.2, y + 0.15)
via2(spine_x["VDD"], y)
spine_ys["VDD"].append(y)

# substrate ties and well ties, each rail to its spine
vss_x = spine_x["VSS"]
for y, left in ((resistor_ptap_y, resistor_x - 0.5), (unit_rail_y, unit_left - 1.0), (steer_ptap_y, unit_left - 1.0)):
    tap(left, right_edge, y, p_type=True)
    rect("Metal1", right_edge - 0.3, y - 0.2, vss_x + 0.2, y + 0.2)
    drop(vss_x, y)
    spine_ys["VSS"].append(y)
rect("Metal1", last.left, resistor_ptap_y, last.right, last.top)
tap(nmos_left - 0.3, nmos_right + 0.3, top_vss_y, p_type=True)
rect("Metal1", nmos_right, top_vss_y - 0.2, vss_x + 0.2, top_vss_y + 0.2)
drop(vss_x, top_vss_y)
spine_ys["VSS"].append(top_vss_y)
pmos_left = min(record["activ"].left for record in pmos)
tap(pmos_left - 0.3, pmos_right + 0.3, top_vdd_y, p_type=False)
rect("Metal1", pmos_right, top_vdd_y - 0.2, spine_x["VDD"] + 0.2, top_vdd_y + 0.2)
drop(spine_x["VDD"], top_vdd_y)
spine_ys["VDD"].append(top_vdd_y)
rect("NWell", pmos_left - 1.0, inverter_bottom - 0.9, pmos_right + 1.0, top_vdd_y + 0.9)
rect("pSD", pmos_left - 0.18, inverter_bottom - 0.4, pmos_right + 0.18, inverter_bottom + inverter_tall + 0.4)
for net, ys in spine_ys.items():
    if len(ys) < 2:
        raise NetlistError(f"trim_dac: {net} spine joins nothing")
    rect("Metal3", spine_x[net] - 0.15, min(ys), spine_x[net] + 0.15, max(ys))

# tracks, ports labelled at their left ends
ports = {"S", "VBNC", "B0", "B1", "B2", "B3", "B4", "HALF"}
for bundle, net, xs in tracks_xs.values():
    y = bundle[net]
    if len(xs) < 2 and net not in ports:
        raise NetlistError(f"trim_dac: {net} has one connection only")
    rect("Metal2", min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)
    if net in ports:
        label("Metal2", net, min(xs) - 0.3, y - TRACK / 2, min(xs), y + TRACK / 2)
label("Metal1", "VSS", unit_left - 1.0, unit_rail_y - 0.2, unit_left - 0.4, unit_rail_y + 0.2)
label("Metal1", "VDD", pmos_left - 0.3, top_vdd_y - 0.2, pmos_left + 0.3, top_vdd_y + 0.2)
rect("ThickGateOx", unit_left - 2.6, unit_rail_y - 0.6, right_edge + 0.3, top_vdd_y + 0.9)
rect("ThickGateOx", stack_left - 1.0, stack_bottom - 0.6, unit_left - 2.5, stack_top + 0.6)

Path(OUTPUT).parent.mkdir(parents=True, exist_ok=True)
canvas.write(OUTPUT)
print(f"trim_dac: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um, {OUTPUT}")
