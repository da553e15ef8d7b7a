"""Drawing of an integration branch (cascode M8, sink cascode M5, reset switch M11 and the MIM on N),
shared by the scripts of branch_10f, branch_50f and branch_100f."""

import sys

import pya

import draw

um, snap, extent = draw.um, draw.snap, draw.extent
CONT = draw.CONT

GATE_PAD = 0.46
TRACK = 0.30
TRACK_GAP = 0.70
ACTIV_GAP = 0.60
STACK_GAP = 0.50
PLATE_RIM = 0.60
ISLAND = 0.62
TOP_PAD = 1.64

DEVICES = {
    "M8": ("sg13_hv_pmos", ["N", "VBPC", "D", "VDD"]),
    "M5": ("sg13_hv_nmos", ["N", "VBNC", "S", "VSS"]),
    "M11": ("sg13_hv_nmos", ["N", "RST", "VRST", "VSS"]),
    "C1": ("cap_cmim", ["N", "VSS"]),
}


def refuse(message):
    draw.refuse(f"branch: {message}")


def check(sizes, fingers):
    """Stop on any netlist that this drawing does not show as written."""
    if set(sizes) != set(DEVICES):
        refuse(f"devices {sorted(sizes)}, drawn are {sorted(DEVICES)}")
    for name, (model, nets) in DEVICES.items():
        device = sizes[name]
        if device["model"] != model or device["nets"] != nets:
            refuse(f"{name} must be {model} on {' '.join(nets)}")
    for name, count in fingers.items():
        device = sizes[name]
        if device["ng"] != count or count not in (1, 2):
            refuse(f"{name} is drawn with {count} fingers, the netlist has {device['ng']}")
        finger = device["w"] / count * 1e6
        if not draw.on_grid(finger, 0.01) or not draw.on_grid(device["l"] * 1e6, 0.01):
            refuse(f"{name} finger {finger:g} um by {device['l'] * 1e6:g} um is off the 10 nm grid")
    cap = sizes["C1"]
    if cap["w"] != cap["l"] or not draw.on_grid(cap["w"] * 1e6, 0.005):
        refuse("C1 must be a square MIM on the 5 nm grid")


class Device:
    """One MOS PCell, all its fingers, with the strip that N reaches and those of the other diffusion."""

    def __init__(self, canvas, kind, size, n_side):
        params = {"w": um(size["w"]), "l": um(size["l"]), "ng": str(size["ng"])}
        self.canvas = canvas
        self.cell = canvas.pcell(kind, params)
        self.activ = extent(canvas.boxes(self.cell, "Activ"))
        self.n_side = n_side
        self.trans = pya.DTrans()

    def strips(self):
        found = self.canvas.boxes(self.cell, "Metal1", self.trans)
        if len(found) == 3:
            return found[1], [found[0], found[2]]
        if self.n_side == "right":
            return found[1], [found[0]]
        return found[0], [found[1]]

    def place(self, x, y, edge):
        """Places the Activ's left side at x and its top (edge 'top') or bottom at y."""
        local = self.activ
        self.trans = pya.DTrans(snap(x - local.left), snap(y - (local.top if edge == "top" else local.bottom)))
        self.canvas.place(self.cell, self.trans)
        self.activ = local.transformed(self.trans)
        self.gates = self.canvas.boxes(self.cell, "GatPoly", self.trans)

    def n_offset(self):
        """The N strip's centre from the Activ's left side, before placing."""
        self.trans = pya.DTrans()
        return self.strips()[0].center().x - self.activ.left

    def gate_contact(self, y):
        """Gates joined in poly to one contact beyond the Activ at y, above or below the N strip."""
        rect = self.canvas.rect
        x = snap(self.strips()[0].center().x)
        for gate in self.gates:
            if y > gate.top:
                rect("GatPoly", gate.left, gate.top - 0.01, gate.right, y)
            else:
                rect("GatPoly", gate.left, y, gate.right, gate.bottom + 0.01)
        left = min(min(gate.left for gate in self.gates), x - 0.15)
        right = max(max(gate.right for gate in self.gates), x + 0.15)
        rect("GatPoly", left, y - 0.15, right, y + 0.15)
        rect("Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
        rect("Metal1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)
        return x

    def to_track(self, y):
        """The other diffusion's strips in Metal1 to a Metal2 track at y, with a via on each."""
        xs = []
        for strip in self.strips()[1]:
            start = strip.top if y > strip.top else strip.bottom
            self.canvas.rect("Metal1", strip.left, start, strip.right, y)
            self.canvas.via1(snap(strip.center().x), y)
            xs.append(snap(strip.center().x))
        self.canvas.rect("Metal2", min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)
        return min(xs) - 0.3


def draw_branch(name, sizes, output):
    canvas = draw.Canvas(name)
    rect, label, tap = canvas.rect, canvas.label, canvas.tap

    # cascode M8 on top with its gates up, and N on the side of each device away from its gate contact
    m8 = Device(canvas, "pmosHV", sizes["M8"], "right")
    m5 = Device(canvas, "nmosHV", sizes["M5"], "right")
    m11 = Device(canvas, "nmosHV", sizes["M11"], "left")

    m8.place(0.0, 0.0, "bottom")
    n_x = snap(m8.strips()[0].center().x)
    pmos_top = m8.activ.top
    vbpc_x = m8.gate_contact(pmos_top + GATE_PAD)
    d_y = pmos_top + GATE_PAD + TRACK_GAP
    d_left = m8.to_track(d_y)
    ntap_y = d_y + 0.9

    # sink cascode M5 under M8 with its N strip in line, the reset switch M11 beside it
    bar_y = -1.7
    nmos_top = -2.4
    m5.place(n_x - m5.n_offset(), nmos_top, "top")
    m11.place(m5.activ.right + ACTIV_GAP, nmos_top, "top")
    pad5_y = m5.activ.bottom - GATE_PAD
    pad11_y = m11.activ.bottom - GATE_PAD
    vbnc_x = m5.gate_contact(pad5_y)
    rst_x = m11.gate_contact(pad11_y)
    s_y = min(pad5_y, pad11_y) - TRACK_GAP
    s_left = m5.to_track(s_y)
    vrst = m11.strips()[1][0]
    rect("Metal1", vrst.left, s_y - 0.15, vrst.right, vrst.bottom)
    ptap_y = s_y - 0.9

    # N: one Metal1 column from M8 to M5, and a bar from it past M11 to the MIM's via stack
    n_top = m8.strips()[0]
    rect("Metal1", n_top.left, nmos_top, n_top.right, n_top.bottom)
    stack_x = snap(max(m11.activ.right, m8.activ.right) + STACK_GAP)
    rect("Metal1", n_x - 0.15, bar_y - 0.15, stack_x, bar_y + 0.15)
    n_switch = m11.strips()[0]
    rect("Metal1", n_switch.left, n_switch.top, n_switch.right, bar_y)
    canvas.via_stack(stack_x, bar_y, 4)

    # MIM right of the stack; its top plate comes back over TopVia1 onto a Metal5 island
    side = sizes["C1"]["w"] * 1e6
    mim_x = snap(stack_x + ISLAND / 2 + 0.3 + PLATE_RIM)
    mim_y = snap(bar_y - side / 2)
    mim = canvas.pcell("cmim", {"w": um(sizes["C1"]["w"]), "l": um(sizes["C1"]["l"])})
    canvas.place(mim, pya.DTrans(mim_x, mim_y))
    rect("Metal5", stack_x - ISLAND / 2, bar_y - ISLAND / 2, stack_x + ISLAND / 2, bar_y + ISLAND / 2)
    rect("Via4", stack_x - 0.095, bar_y - 0.095, stack_x + 0.095, bar_y + 0.095)
    rect("TopVia1", stack_x - 0.21, bar_y - 0.21, stack_x + 0.21, bar_y + 0.21)
    rect("TopMetal1", stack_x - TOP_PAD / 2, bar_y - TOP_PAD / 2, mim_x + 0.5, bar_y + TOP_PAD / 2)

    # bottom plate down to the substrate ties
    plate_x = snap(mim_x + side / 2)
    rect("Metal5", plate_x - 0.3, ptap_y - 0.2, plate_x + 0.3, mim_y - PLATE_RIM + 0.1)
    canvas.via_stack(plate_x, ptap_y, 5)

    # ties, wells and thick oxide
    left = min(m8.activ.left, m5.activ.left) - 0.3
    tap(left, plate_x + 0.5, ptap_y, p_type=True)
    tap(m8.activ.left - 0.3, m8.activ.right + 0.3, ntap_y, p_type=False)
    rect("NWell", m8.activ.left - 1.0, -1.0, m8.activ.right + 1.0, ntap_y + 0.9)
    rect("ThickGateOx", left - 0.7, ptap_y - 0.6, max(m8.activ.right, m11.activ.right) + 1.0, ntap_y + 0.9)

    # ports
    label("Metal1", "VDD", m8.activ.left - 0.3, ntap_y - 0.2, m8.activ.left + 0.3, ntap_y + 0.2)
    label("Metal1", "VSS", left, ptap_y - 0.2, left + 0.6, ptap_y + 0.2)
    label("Metal2", "D", d_left, d_y - TRACK / 2, d_left + 0.3, d_y + TRACK / 2)
    label("Metal2", "S", s_left, s_y - TRACK / 2, s_left + 0.3, s_y + TRACK / 2)
    label("Metal1", "N", n_x - 0.15, bar_y - 0.15, n_x + 0.15, bar_y + 0.15)
    label("Metal1", "VBPC", vbpc_x - 0.15, pmos_top + GATE_PAD - 0.16, vbpc_x + 0.15, pmos_top + GATE_PAD + 0.16)
    label("Metal1", "VBNC", vbnc_x - 0.15, pad5_y - 0.16, vbnc_x + 0.15, pad5_y + 0.16)
    label("Metal1", "RST", rst_x - 0.15, pad11_y - 0.16, rst_x + 0.15, pad11_y + 0.16)
    label("Metal1", "VRST", vrst.left, s_y - 0.15, vrst.right, s_y + 0.15)

    canvas.write(output)
    box = canvas.top.dbbox()
    print(f"{name}: {box.width():.2f} x {box.height():.2f} um, {output}")
