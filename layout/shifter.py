"""Drawing of a level shifter as columns of one NMOS under one PMOS, shared by the scripts of
level_up and level_down."""

import pya

import draw

um, snap, extent = draw.um, draw.snap, draw.extent
CONT = draw.CONT

THICK = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
THIN = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SHORTEST = {"sg13_hv_nmos": 0.45, "sg13_hv_pmos": 0.4, "sg13_lv_nmos": 0.13, "sg13_lv_pmos": 0.13}

TRACK = 0.30
TRACK_PITCH = 0.70
TRACK_CLEAR = 0.60
TAP_CLEAR = 1.00
COLUMN_GAP = 0.60
OXIDE_GAP = 1.40
WELL_GAP = 2.80
OXIDE_RIM = 0.70


def check(name, sizes, expected):
    """Stop on any netlist that this drawing does not show as written: every device of expected,
    with its model and nets, one finger, sizes on the 10 nm grid and no shorter than the kit allows."""
    if set(sizes) != set(expected):
        draw.refuse(f"{name}: devices {sorted(sizes)}, drawn are {sorted(expected)}")
    for device_name, (model, nets) in expected.items():
        device = sizes[device_name]
        if device["model"] != model or device["nets"] != nets:
            draw.refuse(f"{name}: {device_name} must be {model} on {' '.join(nets)}")
        if device["ng"] != 1:
            draw.refuse(f"{name}: {device_name} is drawn with one finger, the netlist has {device['ng']}")
        width, length = device["w"] * 1e6, device["l"] * 1e6
        if not draw.on_grid(width, 0.01) or not draw.on_grid(length, 0.01) or width < 0.3 or length < SHORTEST[model] - 1e-9:
            draw.refuse(f"{name}: {device_name} {width:g} um by {length:g} um can't be drawn as one finger")


class Device:
    """One MOS PCell with its source on the left strip and its drain on the right."""

    def __init__(self, canvas, device):
        kind = THICK.get(device["model"]) or THIN[device["model"]]
        self.canvas = canvas
        self.nets = device["nets"]
        self.thick = device["model"] in THICK
        self.cell = canvas.pcell(kind, {"w": um(device["w"]), "l": um(device["l"]), "ng": "1"})
        self.activ = extent(canvas.boxes(self.cell, "Activ"))
        self.trans = pya.DTrans()
        strips = canvas.boxes(self.cell, "Metal1")
        self.drain_offset = strips[-1].center().x - self.activ.left

    def place(self, drain_x, y, edge):
        """Places the drain strip's centre at drain_x and the Activ's top (edge 'top') or bottom at y."""
        local = self.activ
        dy = y - (local.top if edge == "top" else local.bottom)
        self.trans = pya.DTrans(snap(drain_x - self.drain_offset - local.left), snap(dy))
        self.canvas.place(self.cell, self.trans)
        self.activ = local.transformed(self.trans)
        self.gate = extent(self.canvas.boxes(self.cell, "GatPoly", self.trans))
        strips = self.canvas.boxes(self.cell, "Metal1", self.trans)
        self.source, self.drain = strips[0], strips[-1]

    def gate_contact(self, y, x=None):
        """The gate in poly to a contact at y, jogged over the source strip (or to x), since the drain
        column passes the gate's other side."""
        rect = self.canvas.rect
        gate = self.gate
        x = snap(self.source.center().x) if x is None else x
        if y > gate.top:
            rect("GatPoly", gate.left, gate.top - 0.01, gate.right, y + 0.15)
        else:
            rect("GatPoly", gate.left, y - 0.15, gate.right, gate.bottom + 0.01)
        rect("GatPoly", x - 0.15, y - 0.15, gate.right, y + 0.15)
        rect("Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
        self.canvas.via1(x, y)
        return x


def column_gap(left, right):
    if left["well"] != right["well"]:
        return WELL_GAP
    if left["thick"] != right["thick"]:
        return OXIDE_GAP
    return COLUMN_GAP


def runs(columns, key):
    """Consecutive columns that share key, as lists."""
    groups = []
    for column in columns:
        if groups and groups[-1][0][key] == column[key]:
            groups[-1].append(column)
        else:
            groups.append([column])
    return groups


def draw_shifter(name, sizes, pairs, tracks, ports, output, through=()):
    """pairs: (NMOS, PMOS) names, one column each, left to right. tracks: the Metal2 nets of the
    channel between the rows, bottom to top, a tuple for nets that share one height side by side.
    through: port rails that no device uses."""
    canvas = draw.Canvas(name)
    rect, label, tap = canvas.rect, canvas.label, canvas.tap
    track_y = {}
    for k, entry in enumerate(tracks):
        for net in (entry if isinstance(entry, tuple) else (entry,)):
            track_y[net] = TRACK_CLEAR + k * TRACK_PITCH
    pmos_bottom = max(track_y.values()) + TRACK_CLEAR
    xs = {net: [] for net in track_y}

    # columns, each with its drains on one Metal1 column through the channel
    columns = []
    for nmos_name, pmos_name in pairs:
        nmos, pmos = Device(canvas, sizes[nmos_name]), Device(canvas, sizes[pmos_name])
        if nmos.thick != pmos.thick:
            draw.refuse(f"{name}: {nmos_name} and {pmos_name} differ in gate oxide")
        for device, device_name in ((nmos, nmos_name), (pmos, pmos_name)):
            drain, gate, _, _ = device.nets
            if drain not in track_y or gate not in track_y:
                draw.refuse(f"{name}: {device_name} reaches a net with no track")
        if nmos.nets[0] != pmos.nets[0]:
            draw.refuse(f"{name}: {nmos_name} and {pmos_name} must share their drain")
        if nmos.nets[1] != pmos.nets[1] and track_y[nmos.nets[1]] > track_y[pmos.nets[1]]:
            draw.refuse(f"{name}: the gate track of {nmos_name} must lie under that of {pmos_name}")
        columns.append({"nmos": nmos, "pmos": pmos, "thick": nmos.thick, "well": pmos.nets[3]})

    x = 0.0
    for k, column in enumerate(columns):
        nmos, pmos = column["nmos"], column["pmos"]
        if k:
            x += column_gap(columns[k - 1], column)
        drain_x = snap(x + max(nmos.drain_offset, pmos.drain_offset))
        nmos.place(drain_x, 0.0, "top")
        pmos.place(drain_x, pmos_bottom, "bottom")
        column["left"] = min(nmos.activ.left, pmos.activ.left)
        column["right"] = max(nmos.activ.right, pmos.activ.right)
        x = column["right"]

        drain = nmos.nets[0]
        rect("Metal1", nmos.drain.left, nmos.drain.top - 0.1, nmos.drain.right, pmos.drain.bottom + 0.1)
        canvas.via1(drain_x, track_y[drain])
        xs[drain].append(drain_x)
        # one contact where both gates share a net
        nmos_gate, pmos_gate = nmos.nets[1], pmos.nets[1]
        if pmos_gate == nmos_gate:
            shared_x = snap(min(nmos.source.center().x, pmos.source.center().x))
            xs[nmos_gate].append(nmos.gate_contact(track_y[nmos_gate], shared_x))
            pmos.gate_contact(track_y[pmos_gate], shared_x)
        else:
            xs[nmos_gate].append(nmos.gate_contact(track_y[nmos_gate]))
            xs[pmos_gate].append(pmos.gate_contact(track_y[pmos_gate]))

    # rails: substrate ties under the NMOS row, well ties over each well's PMOS
    ptap_y = min(column["nmos"].activ.bottom for column in columns) - TAP_CLEAR
    ntap_y = max(column["pmos"].activ.top for column in columns) + TAP_CLEAR
    left = columns[0]["left"] - 0.3
    right = columns[-1]["right"] + 0.3
    rect("Metal1", left, ptap_y - 0.2, right, ptap_y + 0.2)
    for column in columns:
        nmos, pmos = column["nmos"], column["pmos"]
        rect("Metal1", nmos.source.left, ptap_y, nmos.source.right, nmos.source.bottom + 0.1)
        rect("Metal1", pmos.source.left, pmos.source.top - 0.1, pmos.source.right, ntap_y)
        if nmos.nets[2] != "VSS" or pmos.nets[2] != column["well"]:
            draw.refuse(f"{name}: NMOS sources go to VSS and PMOS sources to their well")
    for group in runs(columns, "thick"):
        tap(group[0]["left"] - 0.3, group[-1]["right"] + 0.3, ptap_y, p_type=True)
    well_top = ntap_y + 0.2 + 0.62
    for well in runs(columns, "well"):
        well_left, well_right = well[0]["left"], well[-1]["right"]
        rect("Metal1", well_left, ntap_y - 0.2, well_right, ntap_y + 0.2)
        for group in runs(well, "thick"):
            tap(group[0]["left"], group[-1]["right"], ntap_y, p_type=False)
        rim = 0.62 if any(column["thick"] for column in well) else 0.31
        rect("NWell", well_left - rim, pmos_bottom - 0.62, well_right + rim, well_top)
        label("Metal1", well[0]["well"], well_left, ntap_y - 0.2, well_left + 0.6, ntap_y + 0.2)
    # one pSD over each run of PMOS, since the PCells' own leave notches between columns
    for group in runs(columns, "thick"):
        rect("pSD", min(column["pmos"].activ.left for column in group) - 0.18, pmos_bottom - 0.4,
             max(column["pmos"].activ.right for column in group) + 0.18,
             max(column["pmos"].activ.top for column in group) + 0.4)
        if group[0]["thick"]:
            rect("ThickGateOx", group[0]["left"] - OXIDE_RIM, ptap_y - 0.6, group[-1]["right"] + OXIDE_RIM, well_top)
    label("Metal1", "VSS", left, ptap_y - 0.2, left + 0.6, ptap_y + 0.2)

    # a port that no device uses passes over the cell as a rail of its own
    for k, net in enumerate(through):
        y = well_top + 0.5 + k * 0.8
        rect("Metal1", left, y - 0.2, right, y + 0.2)
        label("Metal1", net, left, y - 0.2, left + 0.6, y + 0.2)

    # channel tracks, each port labelled at its left end
    for net, y in track_y.items():
        if not xs[net]:
            draw.refuse(f"{name}: track {net} has no connection")
        for other, other_y in track_y.items():
            if other != net and other_y == y and xs[other] and \
                    min(xs[net]) - 0.9 < max(xs[other]) and min(xs[other]) - 0.9 < max(xs[net]):
                draw.refuse(f"{name}: tracks {net} and {other} overlap at one height")
        start = min(xs[net]) - 0.3
        rect("Metal2", start, y - TRACK / 2, max(xs[net]) + 0.3, y + TRACK / 2)
        if net in ports:
            label("Metal2", net, start, y - TRACK / 2, start + 0.3, y + TRACK / 2)

    canvas.write(output)
    box = canvas.top.dbbox()
    print(f"{name}: {box.width():.2f} x {box.height():.2f} um, {output}")
