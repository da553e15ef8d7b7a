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

# lanes and bridges stand wider apart than the rules ask, because their coupling was most of the load
# on XP, XN, DP and DN
TRACK, LANE = 0.30, 0.80
ACTIV_GAP = 0.34
GATE_PAD = 0.46
COLUMN_PITCH = 0.70
BRIDGE_PITCH = 1.20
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
PAIRS = [("XP", "XN"), ("DP", "DN"), ("INP", "INN"), ("SET", "RESET"), ("SETB", "RESETB"), ("Q", "QB")]


def piece(name, pieces=1, fingers=1, mirror=False):
    """One PCell of a device that is drawn as pieces equal PCells of fingers each; mirror puts its
    drain on the left."""
    return {"name": name, "pieces": pieces, "fingers": fingers, "mirror": mirror}


def centroid(first, second):
    """Four pieces each as ABBA BAAB, the right half mirrored, so both centroids sit on zero and the
    mirror image of every piece is a piece of the partner."""
    left = [piece(first, 4), piece(second, 4), piece(second, 4), piece(first, 4)]
    right = [piece(second, 4, mirror=True), piece(first, 4, mirror=True), piece(first, 4, mirror=True), piece(second, 4, mirror=True)]
    return left, right


def mirrored(*names):
    """Left halves in order, their partners in mirror order on the right."""
    return [piece(left) for left, _ in names], [piece(right, mirror=True) for _, right in reversed(names)]


# rows from the top: input pair, latch pull-ups, latch pull-downs and resets, set/reset stage, its pull-ups
pair, pair_end = centroid("M1", "M2")
cross, cross_end = centroid("M3", "M4")
down, down_end = centroid("M5", "M6")
resets, resets_end = mirrored(("MR1", "MR2"), ("MSD", "MRD"), ("MR3", "MR4"))
lower, lower_end = mirrored(("MRN", "MSN"), ("MQN", "MBN"), ("MK4", "MK2"))
upper, upper_end = mirrored(("MSP", "MRP"), ("MQP", "MBP"), ("MK3", "MK1"))

ROWS = [
    ("core", "pmosHV", pair + [piece("MB", 2), piece("MT", 1, 2), piece("MB", 2, mirror=True)] + pair_end, "down", "VDD"),
    ("latch", "pmosHV", [piece("MRU")] + cross + cross_end + [piece("MSU", mirror=True)], "up", None),
    ("reset", "nmosHV", resets + down + down_end + resets_end, "up", "VSS"),
    ("setreset", "nmosHV", lower + [piece("MD2"), piece("MS2", 1, 2), piece("MD4", mirror=True)] + lower_end, "down", "VSS"),
    ("pullup", "pmosHV", upper + [piece("MD1"), piece("MS1", 1, 2), piece("MD3", mirror=True)] + upper_end, "up", "VDD"),
]
PLAN = ["VDD", "core.sd", "core", "core.gate", "latch.gate", "latch", "latch.sd", "reset.gate", "reset", "reset.sd",
        "VSS", "setreset.sd", "setreset", "setreset.gate", "pullup.gate", "pullup", "pullup.sd", "VDD"]
PORTS = {"INP": "core.gate", "INN": "core.gate", "STROBE": "pullup.gate", "Q": "pullup.sd"}
CENTRED = ["STROBEB"]
BRIDGED = {"core": [("DP", "DN"), ("INP", "INN")], "latch": [("XP", "XN")], "pullup": [("Q", "QB")]}
TWIN = ["BOOSTB"]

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
    width = device["w"] / entry["pieces"]
    key = (kind, round(width * 1e9), round(device["l"] * 1e9), entry["fingers"])
    if key not in cells:
        cell = canvas.pcell(kind, {"w": draw.um(width), "l": draw.um(device["l"]), "ng": str(entry["fingers"])})
        cells[key] = (cell, draw.extent(canvas.boxes(cell, "Activ")))
    return cells[key]


def strip_net(entry, k):
    drain, _, source, _ = sizes[entry["name"]]["nets"]
    return drain if (k % 2 == 1) != entry["mirror"] else source


# placement along x, each row centred on zero
rows = {}
for row_name, kind, order, gates, rail in ROWS:
    placed = []
    x = 0.0
    for entry in order:
        cell, activ = pcell(kind, entry)
        placed.append((entry, cell, activ, x - activ.left))
        x += activ.width() + ACTIV_GAP
    shift = -(x - ACTIV_GAP) / 2
    rows[row_name] = {"kind": kind, "gates": gates, "rail": rail,
                      "placed": [(entry, cell, activ, snap(dx + shift)) for entry, cell, activ, dx in placed],
                      "tall": max(activ.height() for _, _, activ, _ in placed)}

# terminals: gates to the row's gate channel, sources and drains to its rail or its sd channel
CHANNELS = [item for item in PLAN if "." in item]
channel_of = {item: index for index, item in enumerate(CHANNELS)}
where = {}
for row_name, row in rows.items():
    for entry, cell, activ, dx in row["placed"]:
        gate = sizes[entry["name"]]["nets"][1]
        for k, strip in enumerate(canvas.boxes(cell, "Metal1", pya.DTrans(dx, 0))):
            net = strip_net(entry, k)
            if net != row["rail"]:
                where.setdefault(net, {}).setdefault(channel_of[f"{row_name}.sd"], []).append(strip.center().x)
            elif net in ("VDD", "VSS") and row["rail"] is None:
                draw.refuse(f"strongarm: {entry['name']} needs a rail that the {row_name} row does not have")
        for poly in canvas.boxes(cell, "GatPoly", pya.DTrans(dx, 0)):
            where.setdefault(gate, {}).setdefault(channel_of[f"{row_name}.gate"], []).append(snap(poly.center().x))
for net in ("VDD", "VSS"):
    if net in where:
        draw.refuse(f"strongarm: {net} reaches a channel instead of its rail")

# segments: a net of a pair has one track on each side of the middle in every channel, so that the
# left track of one net and the right track of its partner are mirror images and share a lane
partner = {**dict(PAIRS), **{right: left for left, right in PAIRS}}


def side(net, x):
    if net not in partner:
        return "whole"
    if abs(x) < 0.3:
        draw.refuse(f"strongarm: {net} has a terminal on the middle")
    return "left" if x < 0 else "right"


segments = {}
for net, found in where.items():
    for index, xs in found.items():
        for x in xs:
            segments.setdefault((index, net, side(net, x)), []).append(x)

# columns: Metal3, one for each side of a net found in two channels or on both sides; a pair's columns
# stand mirrored, a centred net's on the middle and a twin's at both mirror positions
columns = []
bridge_row = {net: row for row, pairs in BRIDGED.items() for pair in pairs for net in pair}


def reach(net, own):
    found = [index for index, name, where_side in segments if name == net and where_side == own]
    if len(sides(net)) > 1:
        if net not in bridge_row:
            draw.refuse(f"strongarm: {net} has tracks on both sides and no bridge over a row")
        found += [channel_of[f"{bridge_row[net]}.sd"], channel_of[f"{bridge_row[net]}.gate"]]
    return min(found), max(found)


def free(net, own, x, stacked=False):
    low, high = reach(net, own)
    for _, _, ox, olow, ohigh in columns:
        if abs(ox - x) < COLUMN_PITCH and olow <= high and low <= ohigh:
            return False
    vias = [via for (index, name, _), xs in segments.items() if name == net for via in xs]
    return stacked or all(abs(x - via) >= 0.45 for via in vias)


def take(net, own, x):
    columns.append((net, own, snap(x)) + reach(net, own))


def nearest(start, test):
    for step in range(800):
        x = snap(start + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1))
        if test(x):
            return x
    draw.refuse(f"strongarm: no room for a column near {start:.2f}")


def sides(net):
    return sorted({own for _, name, own in segments if name == net})


def joined(net):
    return len({index for index, name, _ in segments if name == net}) > 1 or len(sides(net)) > 1


for net in CENTRED:
    if not joined(net) or not free(net, "whole", 0.0, stacked=True):
        draw.refuse(f"strongarm: {net} can't have its column on the middle")
    take(net, "whole", 0.0)
for net in TWIN:
    start = -abs(sorted(x for (_, name, _), xs in segments.items() if name == net for x in xs)[0])
    x = nearest(start / 2, lambda x: x <= -COLUMN_PITCH / 2 and free(net, "whole", x) and free(net, "whole", -x))
    take(net, "whole", x)
    take(net, "whole", -x)
for first, second in PAIRS:
    if not (joined(first) or joined(second)):
        continue
    mirror = {"left": "right", "right": "left"}
    if sides(first) != sorted(mirror[own] for own in sides(second)):
        draw.refuse(f"strongarm: {first} and {second} are not drawn as mirror images")
    for own in sides(first):
        xs = sorted(abs(x) for (_, name, where_side), found in segments.items()
                    if name == first and where_side == own for x in found)
        sign = -1 if own == "left" else 1
        x = nearest(sign * xs[len(xs) // 2], lambda x: x * sign >= COLUMN_PITCH / 2
                    and free(first, own, x) and free(second, mirror[own], -x))
        take(first, own, x)
        take(second, mirror[own], -x)
for net in sorted({name for _, name, _ in segments}):
    if joined(net) and not any(column[0] == net for column in columns):
        xs = sorted(x for (_, name, _), found in segments.items() if name == net for x in found)
        take(net, "whole", nearest(xs[len(xs) // 2], lambda x: free(net, "whole", x)))

# lanes: each track spans its own terminals and columns; a pair's mirrored tracks share a lane
lanes = {}
lane_count = {}
for index in range(len(CHANNELS)):
    spans = {}
    for (channel, net, own), xs in segments.items():
        if channel == index:
            xs = xs + [column[2] for column in columns if column[0] == net and column[1] == own]
            spans[(net, own)] = (min(xs) - 0.2, max(xs) + 0.2)
    units = []
    for net, own in sorted(spans):
        if own == "whole":
            units.append([(net, own)])
        elif net < partner[net]:
            mate = (partner[net], "right" if own == "left" else "left")
            if mate not in spans:
                draw.refuse(f"strongarm: {net} has no mirror image in {CHANNELS[index]}")
            if min(spans[(net, own)][1], spans[mate][1]) + 0.21 > max(spans[(net, own)][0], spans[mate][0]):
                draw.refuse(f"strongarm: the tracks of {net} and {partner[net]} in {CHANNELS[index]} meet on the middle")
            units.append([(net, own), mate])
    units.sort(key=lambda unit: (min(spans[key][0] for key in unit), unit))
    taken = []
    for unit in units:
        for lane, used in enumerate(taken + [[]]):
            if all(high + 0.3 <= spans[key][0] or spans[key][1] + 0.3 <= low for key in unit for low, high in used):
                break
        if lane == len(taken):
            taken.append([])
        for key in unit:
            taken[lane].append(spans[key])
            lanes[(index,) + key] = (lane,) + spans[key]
    lane_count[index] = max(len(taken), 1)

# vertical plan, top down
lane_y = {}
rails = []
y = None
for number, item in enumerate(PLAN):
    before = PLAN[number - 1] if number else None
    if item in ("VDD", "VSS"):
        y = 0.0 if y is None else snap(y - 0.7)
        rails.append((item, y))
        continue
    if item in rows:
        row = rows[item]
        if row["gates"] == "down":
            row["top"] = snap(y - 0.5)
            row["bottom"] = row["top"] - row["tall"]
            row["anchor"] = row["bottom"]
            row["pad"] = row["bottom"] - GATE_PAD
            y = row["pad"]
        else:
            row["pad"] = snap(y - 0.6)
            row["top"] = row["pad"] - GATE_PAD
            row["anchor"] = row["top"]
            row["bottom"] = row["top"] - row["tall"]
            y = row["bottom"]
        continue
    index = channel_of[item]
    if before in ("VDD", "VSS"):
        first = y - 0.7
    elif before in rows:
        first = y - (0.6 if item.endswith(".gate") else 0.5)
    else:
        first = y - LANE
    for (channel, net, own), (lane, _, _) in lanes.items():
        if channel == index:
            lane_y[(channel, net, own)] = snap(first - lane * LANE)
    y = first - (lane_count[index] - 1) * LANE
rail_y = {}
for row_name, row in rows.items():
    if row["rail"]:
        spot = PLAN.index(row_name)
        step = -1 if row["gates"] == "down" else 1
        while PLAN[spot] != row["rail"]:
            spot += step
            if spot < 0 or spot >= len(PLAN) or PLAN[spot] in rows:
                draw.refuse(f"strongarm: the {row_name} row has no {row['rail']} rail on its source side")
        rail_y[row_name] = rails[sum(1 for item in PLAN[:spot] if item in ("VDD", "VSS"))][1]

# devices, gate contacts and the wires to lanes and rails
left_edge = min(activ.left + dx for row in rows.values() for _, _, activ, dx in row["placed"]) - 0.3
right_edge = max(activ.right + dx for row in rows.values() for _, _, activ, dx in row["placed"]) + 0.3
for row_name, row in rows.items():
    down = row["gates"] == "down"
    pad = row["pad"]
    gate_channel = channel_of[f"{row_name}.gate"]
    sd_channel = channel_of[f"{row_name}.sd"]
    for entry, cell, activ, dx in row["placed"]:
        dy = snap(row["anchor"] - activ.bottom) if down else snap(row["anchor"] - activ.top)
        trans = pya.DTrans(dx, dy)
        canvas.place(cell, trans)
        gate = sizes[entry["name"]]["nets"][1]
        for poly in canvas.boxes(cell, "GatPoly", trans):
            if down:
                rect("GatPoly", poly.left, pad - 0.15, poly.right, poly.bottom + 0.01)
            else:
                rect("GatPoly", poly.left, poly.top - 0.01, poly.right, pad + 0.15)
            middle = snap(poly.center().x)
            rect("Cont", middle - CONT / 2, pad - CONT / 2, middle + CONT / 2, pad + CONT / 2)
            rect("Metal1", middle - 0.15, pad - 0.16, middle + 0.15, pad + 0.16)
            target = lane_y[(gate_channel, gate, side(gate, middle))]
            rect("Metal1", middle - 0.1, min(pad, target), middle + 0.1, max(pad, target))
            via1(middle, target)
        for k, strip in enumerate(canvas.boxes(cell, "Metal1", trans)):
            net = strip_net(entry, k)
            start = strip.top if down else strip.bottom
            if net == row["rail"]:
                target = rail_y[row_name]
            else:
                target = lane_y[(sd_channel, net, side(net, strip.center().x))]
                via1(strip.center().x, target)
            rect("Metal1", strip.left, min(start, target), strip.right, max(start, target))

    # pmos implant
    if row["kind"] == "pmosHV":
        activ_left = min(activ.left + dx for _, _, activ, dx in row["placed"])
        activ_right = max(activ.right + dx for _, _, activ, dx in row["placed"])
        rect("pSD", activ_left - 0.18, row["bottom"] - 0.4, activ_right + 0.18, row["top"] + 0.4)

# one n-well over each run of pmos rows, reaching its VDD rail
runs = []
for number, item in enumerate(PLAN):
    if item in rows and rows[item]["kind"] == "pmosHV":
        if runs and all(PLAN[k] not in rows or rows[PLAN[k]]["kind"] == "pmosHV" for k in range(runs[-1][-1], number)):
            runs[-1].append(number)
        else:
            runs.append([number])
for run in runs:
    names = [PLAN[k] for k in run]
    high = max(rows[name]["top"] for name in names) + 1.0
    low = min(rows[name]["bottom"] for name in names) - 1.0
    for name in names:
        if rows[name]["rail"]:
            high = max(high, rail_y[name] + 0.9)
            low = min(low, rail_y[name] - 0.9)
    rect("NWell", left_edge - 0.9, low, right_edge + 0.9, high)

# tracks
for (index, net, own), (_, low, high) in lanes.items():
    y = lane_y[(index, net, own)]
    rect("Metal2", low, y - TRACK / 2, high, y + TRACK / 2)

# bridges lie over a row, where the Metal1 below is alike for both halves of a pair; the pairs nest
# between two VDD strips, so that each net has its partner's neighbours
bridges = {}
shields = []
for row_name, pairs in BRIDGED.items():
    order = ["VDD"] + [first for first, _ in reversed(pairs)] + [second for _, second in pairs] + ["VDD"]
    middle = (rows[row_name]["top"] + rows[row_name]["bottom"]) / 2
    for k, net in enumerate(order):
        y = snap(middle + ((len(order) - 1) / 2 - k) * BRIDGE_PITCH)
        if net == "VDD":
            shields.append(y)
            continue
        xs = [column[2] for column in columns if column[0] == net]
        if len(xs) != 2:
            draw.refuse(f"strongarm: {net} has {len(xs)} columns, a bridge joins two")
        bridges[net] = (y, min(xs), max(xs))
    # every column runs across all the bridges of its row, so that each net's column crosses its
    # partner's neighbours as often as theirs cross its own
    reaches = [snap(middle + ((len(order) - 1) / 2 - k) * BRIDGE_PITCH) for k in (1, len(order) - 2)]
    for net in order[1:-1]:
        bridges[net] += tuple(reaches)

# columns and bridges
for net, own, x, _, _ in columns:
    ys = sorted(y for (index, name, where_side), y in lane_y.items() if name == net and where_side == own)
    for y in ys:
        via2(x, y)
    for low, high in zip(ys, ys[1:]):
        if high - low < 1.0:
            rect("Metal2", x - 0.2, low, x + 0.2, high)
    if net in bridges:
        ys = sorted(ys + [bridges[net][0]] + list(bridges[net][3:]))
    rect("Metal3", x - 0.2, ys[0], x + 0.2, ys[-1])
for net, (y, low, high, *_) in bridges.items():
    rect("Metal4", low, y - 0.15, high, y + 0.15)
    for x in (low, high):
        rect("Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        rect("Via3", x - draw.VIA / 2, y - draw.VIA / 2, x + draw.VIA / 2, y + draw.VIA / 2)
        rect("Metal4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

# rails, the VDD rails joined by a Metal2 spine on the left
spine = left_edge - 0.8
for net, y in rails:
    canvas.tap(left_edge, right_edge, y, p_type=net == "VSS")
    if net == "VDD":
        rect("Metal1", spine - 0.2, y - 0.2, left_edge, y + 0.2)
        via1(spine, y)
for y in shields:
    rect("Metal4", spine - 0.2, y - 0.15, -spine, y + 0.15)
    via2(spine, y)
    rect("Via3", spine - draw.VIA / 2, y - draw.VIA / 2, spine + draw.VIA / 2, y + draw.VIA / 2)
    rect("Metal4", spine - 0.2, y - 0.2, spine + 0.2, y + 0.2)
vdd = [y for net, y in rails if net == "VDD"]
rect("Metal2", spine - 0.15, min(vdd) - 0.15, spine + 0.15, max(vdd) + 0.15)
rect("ThickGateOx", spine - 1.2, rails[-1][1] - 1.0, right_edge + 1.2, rails[0][1] + 1.0)

# port labels
for net in ("VDD", "VSS"):
    y = dict((name, y) for name, y in reversed(rails))[net]
    canvas.label("Metal1", net, left_edge, y - 0.2, left_edge + 0.6, y + 0.2)
for net, channel in PORTS.items():
    index = channel_of[channel]
    found = sorted((own, key) for key in lanes for own in ("left", "whole") if key[:2] == (index, net) and key[2] == own)
    if not found:
        draw.refuse(f"strongarm: port {net} has no track in {channel}")
    key = found[0][1]
    low, y = lanes[key][1], lane_y[key]
    canvas.label("Metal2", net, low, y - TRACK / 2, low + 0.3, y + TRACK / 2)

Path(OUTPUT).parent.mkdir(parents=True, exist_ok=True)
canvas.write(OUTPUT)
box = canvas.top.dbbox()
print(f"strongarm: {box.width():.2f} x {box.height():.2f} um, {OUTPUT}")
