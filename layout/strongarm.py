import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))
from cenmir.netlist import devices  # noqa: E402
import draw  # noqa: E402

NETLIST = globals().get("netlist", str(ROOT / "build/netlist/strongarm.spice"))
OUTPUT = globals().get("output", str(ROOT / "build/layout/strongarm.gds"))

TRACK, LANE = 0.30, 0.60
ACTIV_GAP = 0.50
GATE_PAD = 0.46
COLUMN_PITCH = 0.70
KIND = {"sg13_hv_pmos": "pmosHV", "sg13_hv_nmos": "nmosHV"}

NETS = {
    "MS1": "STROBEB STROBE VDD VDD", "MS2": "STROBEB STROBE VSS VSS",
    "MT": "TAIL STROBEB VDD VDD", "MB": "TAIL BOOSTB VDD VDD",
    "MD1": "DELAY STROBEB VDD VDD", "MD2": "DELAY STROBEB VSS VSS",
    "MD3": "BOOSTB DELAY VDD VDD", "MD4": "BOOSTB DELAY VSS VSS",
    "M1": "DP INP TAIL VDD", "M2": "DN INN TAIL VDD",
    "M3": "XP XN DP VDD", "M4": "XN XP DN VDD", "M5": "XP XN VSS VSS", "M6": "XN XP VSS VSS",
    "MR1": "DP STROBEB VSS VSS", "MR2": "DN STROBEB VSS VSS",
    "MR3": "XP STROBEB VSS VSS", "MR4": "XN STROBEB VSS VSS",
    "MSP": "SETB STROBE VDD VDD", "MSD": "SETB XN XP VSS",
    "MRP": "RESETB STROBE VDD VDD", "MRD": "RESETB XP XN VSS",
    "MSN": "SET STROBEB VSS VSS", "MSU": "SET XP XN VDD",
    "MRN": "RESET STROBEB VSS VSS", "MRU": "RESET XN XP VDD",
    "MQP": "Q SETB VDD VDD", "MQN": "Q RESET VSS VSS",
    "MBP": "QB RESETB VDD VDD", "MBN": "QB SET VSS VSS",
    "MK1": "QB Q VDD VDD", "MK2": "QB Q VSS VSS", "MK3": "Q QB VDD VDD", "MK4": "Q QB VSS VSS",
}
PAIRS = [("XP", "XN"), ("DP", "DN"), ("SET", "RESET"), ("SETB", "RESETB"), ("Q", "QB")]


def piece(name, pieces=1, fingers=1, mirror=False):
    """One PCell of a device that is drawn as pieces equal PCells of fingers each; mirror puts its
    drain on the left."""
    return {"name": name, "pieces": pieces, "fingers": fingers, "mirror": mirror}


def halves(left, right, pieces=1):
    """A pair split about the middle: left's pieces outside, right's inside, the right half mirrored."""
    return ([piece(left, pieces), piece(right, pieces)], [piece(right, pieces, mirror=True), piece(left, pieces, mirror=True)])


def mirrored(*names):
    """Left halves in order, their partners in mirror order on the right."""
    return [piece(left) for left, _ in names], [piece(right, mirror=True) for _, right in reversed(names)]


# rows from the top: input pair and latch, its resets, the set/reset stage, its pull-ups
m3, m3_end = halves("M3", "M4", 2)
m1, m1_end = [piece("M1", 2, 2), piece("M2", 2, 2)], [piece("M2", 2, 2), piece("M1", 2, 2)]
m5, m5_end = halves("M5", "M6", 2)
resets, resets_end = mirrored(("MR1", "MR2"), ("MR3", "MR4"))
lower, lower_end = mirrored(("MQN", "MBN"), ("MK4", "MK2"), ("MSN", "MRN"), ("MSD", "MRD"))
upper, upper_end = mirrored(("MQP", "MBP"), ("MK3", "MK1"), ("MSP", "MRP"), ("MSU", "MRU"))

ROWS = [
    ("core", "pmosHV", m3 + m1 + [piece("MT"), piece("MB", 1, 2)] + m1_end + m3_end, "down", "VDD"),
    ("reset", "nmosHV", m5 + resets + resets_end + m5_end, "up", "VSS"),
    ("setreset", "nmosHV", lower + [piece("MS2", 1, 2), piece("MD2"), piece("MD4")] + lower_end, "down", "VSS"),
    ("pullup", "pmosHV", upper + [piece("MS1", 1, 2), piece("MD1"), piece("MD3")] + upper_end, "up", "VDD"),
]
PORTS = {"INP": "core.gate", "INN": "core.gate", "STROBE": "pullup.gate", "Q": "setreset.sd"}

# netlist check
sizes = devices(NETLIST, "strongarm")
if set(sizes) != set(NETS):
    draw.refuse(f"strongarm: devices {sorted(sizes)}, the drawing knows {sorted(NETS)}")
drawn = {}
for _, kind, order, _, _ in ROWS:
    for entry in order:
        drawn.setdefault(entry["name"], []).append(entry)
for name, device in sizes.items():
    if device["nets"] != NETS[name].split() or device["ng"] != 1:
        draw.refuse(f"strongarm: {name} is not the single finger on {NETS[name]} that is drawn")
    entries = drawn.get(name, [])
    if not entries or any(entry["pieces"] != len(entries) for entry in entries):
        draw.refuse(f"strongarm: {name} is drawn as {len(entries)} pieces")
    finger = device["w"] * 1e6 / entries[0]["pieces"] / entries[0]["fingers"]
    if abs(finger * 100 - round(finger * 100)) > 1e-6:
        draw.refuse(f"strongarm: a finger of {name} would be {finger:g} um, off the 10 nm grid")
for _, kind, order, _, _ in ROWS:
    for entry in order:
        if KIND[sizes[entry["name"]]["model"]] != kind:
            draw.refuse(f"strongarm: {entry['name']} does not belong in a {kind} row")

canvas = draw.Canvas("strongarm")
rect, via1, via2 = canvas.rect, canvas.via1, canvas.via2
snap, CONT = draw.snap, draw.CONT
cells = {}


def pcell(kind, entry):
    device = sizes[entry["name"]]
    width = device["w"] / entry["pieces"] / entry["fingers"] * entry["fingers"]
    key = (kind, round(width * 1e9), round(device["l"] * 1e9), entry["fingers"])
    if key not in cells:
        cell = canvas.pcell(kind, {"w": draw.um(width), "l": draw.um(device["l"]), "ng": str(entry["fingers"])})
        cells[key] = (cell, draw.extent(canvas.boxes(cell, "Activ")))
    return cells[key]


# placement along x, each row centred on zero
rows = []
for row_name, kind, order, gates, rail in ROWS:
    placed = []
    x = 0.0
    for entry in order:
        cell, activ = pcell(kind, entry)
        placed.append((entry, cell, activ, snap(x - activ.left)))
        x += activ.width() + ACTIV_GAP
    shift = snap(-(x - ACTIV_GAP) / 2)
    rows.append({"name": row_name, "kind": kind, "gates": gates, "rail": rail,
                 "placed": [(entry, cell, activ, dx + shift) for entry, cell, activ, dx in placed],
                 "tall": max(activ.height() for _, _, activ, _ in placed)})

# terminals: gates to the row's gate channel, sources and drains to its rail or its sd channel
terminals = {}
for row in rows:
    for entry, cell, activ, dx in row["placed"]:
        drain, gate, source, _ = sizes[entry["name"]]["nets"]
        strips = canvas.boxes(cell, "Metal1", pya.DTrans(dx, 0))
        for k, strip in enumerate(strips):
            net = drain if (k % 2 == 1) != entry["mirror"] else source
            channel = "rail" if net == row["rail"] else "sd"
            terminals.setdefault((row["name"], channel), []).append((net, strip.center().x))
        for poly in canvas.boxes(cell, "GatPoly", pya.DTrans(dx, 0)):
            terminals.setdefault((row["name"], "gate"), []).append((gate, snap(poly.center().x)))

CHANNELS = [("core", "sd"), ("core", "gate"), ("reset", "gate"), ("reset", "sd"),
            ("setreset", "sd"), ("setreset", "gate"), ("pullup", "gate"), ("pullup", "sd")]
where = {}
for index, channel in enumerate(CHANNELS):
    for net, x in terminals.get(channel, []):
        where.setdefault(net, {}).setdefault(index, []).append(x)

# columns: one Metal3 column for each net that is found in two channels, near the median of its
# terminals and clear of the other columns; a pair's columns stand mirrored about zero
columns = {}


def median(net):
    xs = sorted(x for found in where[net].values() for x in found)
    return xs[len(xs) // 2]


def free(net, x):
    low, high = min(where[net]), max(where[net])
    for other, ox in columns.items():
        if abs(ox - x) < COLUMN_PITCH and min(where[other]) <= high and low <= max(where[other]):
            return False
    return all(abs(x - via) >= 0.45 for found in where[net].values() for via in found)


joined = [net for net in where if len(where[net]) > 1]
for left, right in PAIRS:
    if left in joined and right in joined:
        middle = snap((median(left) - median(right)) / 2)
        for step in range(400):
            offset = (step + 1) // 2 * 0.05 * (1 if step % 2 else -1)
            apart = abs(middle + offset) >= COLUMN_PITCH / 2
            if apart and free(left, middle + offset) and free(right, -(middle + offset)):
                break
        else:
            draw.refuse(f"strongarm: no room for the columns of {left} and {right}")
        columns[left] = snap(middle + offset)
        columns[right] = -snap(middle + offset)
for net in sorted(joined, key=median):
    if net in columns:
        continue
    for step in range(400):
        x = snap(median(net) + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1))
        if free(net, x):
            break
    else:
        draw.refuse(f"strongarm: no room for the column of {net}")
    columns[net] = x

# lanes: each net's track spans its own terminals and column only, and tracks that do not overlap
# share a lane
lanes = {}
lane_count = {}
for index, channel in enumerate(CHANNELS):
    spans = []
    for net, found in where.items():
        if index in found:
            xs = found[index] + ([columns[net]] if net in columns else [])
            spans.append((min(xs) - 0.3, max(xs) + 0.3, net))
    ends = []
    for low, high, net in sorted(spans):
        for lane, end in enumerate(ends):
            if low >= end + 0.3:
                break
        else:
            lane = len(ends)
            ends.append(0.0)
        ends[lane] = high
        lanes[(index, net)] = (lane, low, high)
    lane_count[index] = max(len(ends), 1)

# vertical plan from the top rail down
y = 0.0
rails = [("VDD", y)]
lane_y = {}


def channel_lanes(index, start, step):
    for key, (lane, _, _) in lanes.items():
        if key[0] == index:
            lane_y[key] = snap(start + step * lane * LANE)
    return start + step * (lane_count[index] - 1) * LANE


last = channel_lanes(0, y - 0.7, -1)
rows[0]["top"] = snap(last - 0.5)
rows[0]["bottom"] = rows[0]["top"] - rows[0]["tall"]
rows[0]["anchor"] = rows[0]["bottom"]
last = channel_lanes(1, rows[0]["bottom"] - GATE_PAD - 0.6, -1)
last = channel_lanes(2, last - LANE, -1)
rows[1]["top"] = snap(last - 0.6 - GATE_PAD)
rows[1]["anchor"] = rows[1]["top"]
rows[1]["bottom"] = rows[1]["top"] - rows[1]["tall"]
last = channel_lanes(3, rows[1]["bottom"] - 0.5, -1)
rails.append(("VSS", snap(last - 0.7)))
last = channel_lanes(4, rails[-1][1] - 0.7, -1)
rows[2]["top"] = snap(last - 0.5)
rows[2]["bottom"] = rows[2]["top"] - rows[2]["tall"]
rows[2]["anchor"] = rows[2]["bottom"]
last = channel_lanes(5, rows[2]["bottom"] - GATE_PAD - 0.6, -1)
last = channel_lanes(6, last - LANE, -1)
rows[3]["top"] = snap(last - 0.6 - GATE_PAD)
rows[3]["anchor"] = rows[3]["top"]
rows[3]["bottom"] = rows[3]["top"] - rows[3]["tall"]
last = channel_lanes(7, rows[3]["bottom"] - 0.5, -1)
rails.append(("VDD", snap(last - 0.7)))
rail_of = {"core": rails[0][1], "reset": rails[1][1], "setreset": rails[1][1], "pullup": rails[2][1]}
channel_of = {channel: index for index, channel in enumerate(CHANNELS)}

# devices, gate contacts and the wires to lanes and rails
left_edge = min(activ.left + dx for row in rows for _, _, activ, dx in row["placed"]) - 0.3
right_edge = max(activ.right + dx for row in rows for _, _, activ, dx in row["placed"]) + 0.3
for row in rows:
    down = row["gates"] == "down"
    pad = row["anchor"] - GATE_PAD if down else row["anchor"] + GATE_PAD
    gate_channel = channel_of[(row["name"], "gate")]
    sd_channel = channel_of[(row["name"], "sd")]
    for entry, cell, activ, dx in row["placed"]:
        dy = snap(row["anchor"] - activ.bottom) if down else snap(row["anchor"] - activ.top)
        trans = pya.DTrans(dx, dy)
        canvas.place(cell, trans)
        drain, gate, source, _ = sizes[entry["name"]]["nets"]
        for poly in canvas.boxes(cell, "GatPoly", trans):
            if down:
                rect("GatPoly", poly.left, pad - 0.15, poly.right, poly.bottom + 0.01)
            else:
                rect("GatPoly", poly.left, poly.top - 0.01, poly.right, pad + 0.15)
            middle = snap(poly.center().x)
            rect("Cont", middle - CONT / 2, pad - CONT / 2, middle + CONT / 2, pad + CONT / 2)
            rect("Metal1", middle - 0.15, pad - 0.16, middle + 0.15, pad + 0.16)
            target = lane_y[(gate_channel, gate)]
            rect("Metal1", middle - 0.1, min(pad, target), middle + 0.1, max(pad, target))
            via1(middle, target)
        for k, strip in enumerate(canvas.boxes(cell, "Metal1", trans)):
            net = drain if (k % 2 == 1) != entry["mirror"] else source
            start = strip.top if down else strip.bottom
            if net == row["rail"]:
                target = rail_of[row["name"]]
            else:
                target = lane_y[(sd_channel, net)]
                via1(strip.center().x, target)
            rect("Metal1", strip.left, min(start, target), strip.right, max(start, target))

    # wells, implants and oxide
    activ_left = min(activ.left + dx for _, _, activ, dx in row["placed"])
    activ_right = max(activ.right + dx for _, _, activ, dx in row["placed"])
    if row["kind"] == "pmosHV":
        rect("pSD", activ_left - 0.18, row["bottom"] - 0.4, activ_right + 0.18, row["top"] + 0.4)
        rail_y = rail_of[row["name"]]
        if down:
            rect("NWell", left_edge - 0.9, row["bottom"] - 1.0, right_edge + 0.9, rail_y + 0.9)
        else:
            rect("NWell", left_edge - 0.9, rail_y - 0.9, right_edge + 0.9, row["top"] + 1.0)

# tracks and their columns
for (index, net), (_, low, high) in lanes.items():
    y = lane_y[(index, net)]
    rect("Metal2", low, y - TRACK / 2, high, y + TRACK / 2)
for net, x in columns.items():
    ys = [lane_y[(index, net)] for index in where[net]]
    rect("Metal3", x - 0.2, min(ys), x + 0.2, max(ys))
    for y in ys:
        via2(x, y)
    ys.sort()
    for low, high in zip(ys, ys[1:]):
        if high - low < 1.0:
            rect("Metal2", x - 0.2, low, x + 0.2, high)

# rails, the two VDD rails joined by a Metal2 spine on the left
spine = left_edge - 0.8
for net, y in rails:
    canvas.tap(left_edge, right_edge, y, p_type=net == "VSS")
    if net == "VDD":
        rect("Metal1", spine - 0.2, y - 0.2, left_edge, y + 0.2)
        via1(spine, y)
vdd = [y for net, y in rails if net == "VDD"]
rect("Metal2", spine - 0.15, min(vdd) - 0.15, spine + 0.15, max(vdd) + 0.15)
rect("ThickGateOx", spine - 1.2, rails[-1][1] - 1.0, right_edge + 1.2, rails[0][1] + 1.0)

# port labels
canvas.label("Metal1", "VDD", left_edge, rails[0][1] - 0.2, left_edge + 0.6, rails[0][1] + 0.2)
canvas.label("Metal1", "VSS", left_edge, rails[1][1] - 0.2, left_edge + 0.6, rails[1][1] + 0.2)
for net, place in PORTS.items():
    row_name, side = place.split(".")
    index = channel_of[(row_name, side)]
    if (index, net) not in lanes:
        draw.refuse(f"strongarm: port {net} has no track in {place}")
    _, low, _ = lanes[(index, net)]
    y = lane_y[(index, net)]
    canvas.label("Metal2", net, low, y - TRACK / 2, low + 0.3, y + TRACK / 2)

Path(OUTPUT).parent.mkdir(parents=True, exist_ok=True)
canvas.write(OUTPUT)
box = canvas.top.dbbox()
print(f"strongarm: {box.width():.2f} x {box.height():.2f} um, {OUTPUT}")
