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
GATE_PAD = 0.46
SEGMENT_PITCH = 1.40
SPINE_PITCH = 1.20

canvas = draw.Canvas("trim_dac")
layout, top = canvas.layout, canvas.top
rect, label, boxes, tap = canvas.rect, canvas.label, canvas.boxes, canvas.tap
via1, via2, finger_cell = canvas.via1, canvas.via2, canvas.finger_cell
um, snap, extent = draw.um, draw.snap, draw.extent
CONT = draw.CONT

# the netlist as this script draws it
BITS = [("0", 10), ("1", 16), ("2", 22), ("3", 28), ("4", 34)]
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
groups = [(bit, f"B{bit}", f"X{bit}", first + 1) for bit, first in BITS] + [("H", "HALF", "XH", 42)]
for bit, first in BITS:
    expected[f"M{first}"] = ("sg13_hv_nmos", [f"X{bit}", "VB", "VSS", "VSS"])
for bit, gate, node, first in groups:
    expected[f"M{first}"] = ("sg13_hv_nmos", ["S", gate, node, "VSS"])
    expected[f"M{first + 1}"] = ("sg13_hv_nmos", ["D", f"{gate}_B", node, "VSS"])
    expected[f"M{first + 2}"] = ("sg13_hv_pmos", [f"{gate}_B", gate, "VDD", "VDD"])
    expected[f"M{first + 3}"] = ("sg13_hv_nmos", [f"{gate}_B", gate, "VSS", "VSS"])
    expected[f"M{first + 4}"] = ("sg13_hv_nmos", ["D", gate, "D", "VSS"])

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

# every sink is a whole number of the unit finger, the binary weights included
unit = sizes["M41"]
for name in ["M8", "M40"] + [f"M{first}" for _, first in BITS]:
    device = sizes[name]
    if abs(device["w"] / device["ng"] - unit["w"]) > 1e-12 or abs(device["l"] - unit["l"]) > 1e-12:
        raise NetlistError(f"trim_dac: {name} fingers differ from the unit finger")
for bit, first in BITS:
    if sizes[f"M{first}"]["ng"] != 2 ** int(bit):
        raise NetlistError(f"trim_dac: M{first} must have {2 ** int(bit)} unit fingers")
if sizes["M40"]["ng"] != 1 or sizes["M41"]["ng"] != 1 or sizes["M8"]["ng"] % 2:
    raise NetlistError("trim_dac: the half cell needs one finger each, M8 an even count")
for k in range(1, 6):
    device = sizes[f"R{k}"]
    if device["b"] != 0 or device["l"] > 40e-6 or abs(device["l"] * 1e8 - round(device["l"] * 1e8)) > 1e-6:
        raise NetlistError(f"trim_dac: R{k} must be one straight rppd segment of at most 40 um")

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


def mos_row(order, x0, anchor, gate_up):
    """One PCell per finger along x: Activ tops on anchor with gates leaving upward, or bottoms
    on anchor with gates leaving downward. Each entry is (name, device, left net, right net)."""
    placed = []
    x = x0
    for name, device, left, right in order:
        kind = "pmosHV" if device["model"] == "sg13_hv_pmos" else "nmosHV"
        cell, activ = finger_cell(kind, device)
        dy = anchor - activ.top if gate_up else anchor - activ.bottom
        trans = pya.DTrans(snap(x - activ.left), snap(dy))
        canvas.place(cell, trans)
        strips = boxes(cell, "Metal1", trans)
        placed.append({"name": name, "gate_net": device["nets"][1], "activ": activ.transformed(trans),
                       "gate": extent(boxes(cell, "GatPoly", trans)),
                       "strips": [(strips[0], left), (strips[-1], right)]})
        x += activ.width() + ACTIV_GAP
    return placed


def gate_contact(record, y_pad):
    return canvas.gate_contact(record["gate"], y_pad)


# unit row: the bits interleaved on a ruler sequence mirrored about bit 0, the half cell beside it,
# M8 split over both ends and a dummy at each end
ruler = []
for k in range(1, 16):
    zeros = (k & -k).bit_length() - 1
    ruler.append({0: "M34", 1: "M28", 2: "M22", 3: "M16"}[zeros])
master = ["M8"] * (sizes["M8"]["ng"] // 2)
unit_order = ["DUMMY"] + master + ruler + ["M41", "M10", "M40"] + ruler[::-1] + master + ["DUMMY"]
counts = {name: unit_order.count(name) for name in set(unit_order)}
for name in ["M8", "M10", "M16", "M22", "M28", "M34"]:
    if counts[name] != sizes[name]["ng"]:
        raise NetlistError(f"trim_dac: the unit row holds {counts[name]} fingers of {name}")

unit_cell = layout.create_cell("nmosHV", "SG13_dev", {"w": um(unit["w"]), "l": um(unit["l"]), "ng": "1"})
unit_activ = extent(boxes(unit_cell, "Activ"))
unit_long, unit_wide = unit_activ.width(), unit_activ.height()
unit_pitch = unit_wide + UNIT_GAP

# resistors at the bottom, then the unit row, bundle 1, row S (switches and the VBN stack), bundle 2,
# row C (inverters and the PMOS mirror), bundle 3 and the top rails
resistor_ptap_y = 0.0
segment_ys = [resistor_ptap_y + 1.2 + SEGMENT_PITCH * k for k in range(5)][::-1]
unit_rail_y = segment_ys[0] + 2.0
unit_bottom = unit_rail_y + 1.0
unit_top = unit_bottom + unit_long
unit_middle = snap((unit_bottom + unit_top) / 2)

# after a code step the dump node drifts for tens of ns and the steering nodes switched to it
# follow; any capacitance from them to a steering node switched to S shows up as output current.
# VSS shields run between the steering tracks, and bit 4 takes the lowest track: every other sink
# is bit 4, so neighbouring drain stubs run side by side no further than bit 4's short stubs.
# VB stays out of the bundle, since the master's two halves join through the gate poly and take M7
# from a spine at the left
bundle1_nets = ["X4", "VSS", "XH", "VSS:1", "X3", "VSS:2", "X2", "VSS:3", "X1", "VSS:4", "X0", "VSS:5",
                "D", "T0", "P", "VDD"]
bundle1 = {net: unit_top + 0.9 + k * TRACK_PITCH for k, net in enumerate(bundle1_nets)}

switch_order = [(f"M{k + 1}", sizes[f"M{k + 1}"], chain[k], chain[k + 1]) for k in range(5)]
switch_order.append(("M9", sizes["M9"], "D", "VDD"))
for index, (bit, gate, node, first) in enumerate(groups):
    group = [(f"M{first}", sizes[f"M{first}"], "S", node),
             (f"M{first + 1}", sizes[f"M{first + 1}"], node, "D"),
             (f"M{first + 4}", sizes[f"M{first + 4}"], "D", "D")]
    switch_order += group if index % 2 == 0 else [(name, device, right, left) for name, device, left, right in group[::-1]]
switch_tall = max(device["w"] / device["ng"] for _, device, _, _ in switch_order) * 1e6
middle_ptap_y = max(bundle1.values()) + 1.0
switch_top = snap(middle_ptap_y + 1.0 + switch_tall)

bundle2_nets = ["S", "VBNC", "P", "VBN", "VSS"] + [gate for _, gate, _, _ in groups] + [f"{gate}_B" for _, gate, _, _ in groups]
bundle2 = {net: switch_top + GATE_PAD + 0.9 + k * TRACK_PITCH for k, net in enumerate(bundle2_nets)}

pmos_order = [("M6", sizes["M6"], "VDD", "P")] * sizes["M6"]["ng"] + [("M7", sizes["M7"], "VDD", "VB")]
nmos_order = []
for bit, gate, node, first in groups:
    pmos_order.append((f"M{first + 2}", sizes[f"M{first + 2}"], "VDD", f"{gate}_B"))
    nmos_order.append((f"M{first + 3}", sizes[f"M{first + 3}"], "VSS", f"{gate}_B"))
inverter_bottom = snap(max(bundle2.values()) + 1.1 + GATE_PAD)
inverter_tall = max(device["w"] / device["ng"] for _, device, _, _ in pmos_order + nmos_order) * 1e6

bundle3_nets = ["VB", "P", "VDD"] + [f"{gate}_B" for _, gate, _, _ in groups]
bundle3 = {net: inverter_bottom + inverter_tall + 0.9 + k * TRACK_PITCH for k, net in enumerate(bundle3_nets)}
top_vss_y = max(bundle3.values()) + 0.9
top_vdd_y = top_vss_y + 1.0

# unit row
unit_x = 1.0
units = []
for k, name in enumerate(unit_order):
    x = unit_x + k * unit_pitch
    trans = pya.DCplxTrans(1, 90, False, x + unit_activ.top, unit_bottom - unit_activ.left)
    top.insert(pya.DCellInstArray(unit_cell.cell_index(), trans))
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

# drains up to bundle 1, sources down to the rail; the half cell's series node under bit 0
top_nets = {"M41": "VSS", "M40": "XH"}
top_nets.update({f"M{first}": f"X{bit}" for bit, first in BITS})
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
    if record["name"] != "M8":
        stub(x, record["top"].bottom, bundle1, top_nets[record["name"]], high=False)
    if record["name"] in ("M40", "M41"):
        via1(x, record["bottom"].center().y)
    else:
        rect("Metal1", x - 0.15, unit_rail_y, x + 0.15, record["bottom"].top)
series = [snap(record["activ"].center().x) for record in units if record["name"] in ("M40", "M41")]
y = units[0]["bottom"].center().y
rect("Metal2", min(series) - 0.15, y - 0.15, max(series) + 0.15, y + 0.15)

# row S: gates up to bundle 2, sources and drains down to bundle 1 on Metal3; S alone leaves
# upward past the gate pad, away from the dump and steering nodes that drift after a code step
switches = mos_row(switch_order, unit_x, switch_top, gate_up=True)
jog_y = switch_top + 0.75
for record in switches:
    middle = gate_contact(record, switch_top + GATE_PAD)
    stub(middle, switch_top + GATE_PAD, bundle2, record["gate_net"], high=False)
    for side, (strip, net) in zip((-1, 1), record["strips"]):
        if net.startswith("NS"):
            continue
        if net == "S":
            x = snap(strip.center().x + side * 0.4)
            rect("Metal1", strip.left, strip.bottom, strip.right, jog_y + 0.3)
            rect("Metal1", min(x - 0.155, strip.left), jog_y, max(x + 0.155, strip.right), bundle2["S"] + 0.155)
            via1(x, bundle2["S"])
            tracks_xs.setdefault((id(bundle2), "S"), (bundle2, "S", []))[2].append(x)
            continue
        stub(strip.center().x, strip.bottom + 0.2, bundle1, net, high=True)
for left, right in zip(switches, switches[1:]):
    joint, joined = left["strips"][-1], right["strips"][0]
    if joint[1] == joined[1] and joint[1].startswith("NS"):
        strip, other = joint[0], joined[0]
        rect("Metal1", strip.left, strip.bottom, other.right, strip.top)
switch_right = max(record["activ"].right for record in switches)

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

# spines on Metal3 beyond the devices, one net each
right_edge = max(unit_right, switch_right, nmos_right, resistor_right) + 0.6
spine_nets = [f"{gate}_B" for _, gate, _, _ in groups] + ["VSS", "VDD"]
spine_x = {net: snap(right_edge + 0.6 + k * SPINE_PITCH) for k, net in enumerate(spine_nets)}

# P and VB, whose devices sit at the left, on spines of their own there
spine_x["VB"] = snap(unit_left - 2.0 - SPINE_PITCH)
spine_x["P"] = snap(unit_left - 2.0 - 2 * SPINE_PITCH)
spine_nets += ["VB", "P"]

# shields from the left end to the VSS spine
tracks_xs[(id(bundle2), "VSS")] = (bundle2, "VSS", [unit_x])
for key in bundle1:
    if key.startswith("VSS"):
        tracks_xs.setdefault((id(bundle1), key), (bundle1, key, []))[2].append(unit_left - 0.3)
spine_ys = {net: [] for net in spine_nets}
for bundle in (bundle1, bundle2, bundle3):
    for key in bundle:
        net = key.split(":")[0]
        if net in spine_x and (id(bundle), key) in tracks_xs:
            via2(spine_x[net], bundle[key])
            tracks_xs[(id(bundle), key)][2].append(spine_x[net])
            spine_ys[net].append(bundle[key])

# M7 reaches the master at the level of its drain strips, clear of the steering tracks
leftmost = next(record for record in units if record["name"] == "M8")
x, y = snap(leftmost["activ"].center().x), leftmost["top"].center().y
via1(x, y)
rect("Metal2", spine_x["VB"] - 0.2, y - 0.15, x + 0.2, y + 0.15)
via2(spine_x["VB"], y)
spine_ys["VB"].append(y)

# substrate ties and well ties, each rail to its spine
vss_x = spine_x["VSS"]
for y, left in ((resistor_ptap_y, resistor_x - 0.5), (unit_rail_y, unit_left - 1.0), (middle_ptap_y, unit_left - 1.0)):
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

# the resistor chain's top climbs to bundle 1 left of everything
head = heads[0][0]
t0_x = snap(unit_left - 2.0)
via1(head.center().x, head.center().y)
rect("Metal2", t0_x - 0.2, head.center().y - 0.15, head.center().x + 0.2, head.center().y + 0.15)
via2(t0_x, head.center().y)
rect("Metal3", t0_x - 0.15, head.center().y, t0_x + 0.15, bundle1["T0"])
via2(t0_x, bundle1["T0"])
tracks_xs[(id(bundle1), "T0")][2].append(t0_x)

# tracks, ports labelled at their left ends
ports = {"S", "VBN", "VBNC", "B0", "B1", "B2", "B3", "B4", "HALF"}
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

Path(OUTPUT).parent.mkdir(parents=True, exist_ok=True)
canvas.write(OUTPUT)
print(f"trim_dac: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um, {OUTPUT}")
