"""Drawing primitives shared by the cell scripts: shapes, contacts, vias, taps, labels and kit PCells."""

import sys

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "Via3": (49, 0), "Metal4": (50, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
    "Via4": (66, 0), "Metal5": (67, 0), "Metal5.pin": (67, 2), "Metal5.text": (67, 25),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}

CONT, CONT_SPACE = 0.16, 0.20
VIA, PAD = 0.19, 0.31
GRID = 0.005


def refuse(message):
    """Stops a drawing script with an error. klayout -r exits 0 and prints nothing on a SystemExit that
    carries a message, so the message is written here and the exit code given as a number."""
    print(f"layout: {message}", file=sys.stderr)
    raise SystemExit(1)


def um(value):
    """Metres as a PCell parameter string, such as '2.8u'."""
    return f"{round(value * 1e9) / 1000:g}u"


def snap(value):
    return round(value / GRID) * GRID


def on_grid(value_um, step_um):
    return abs(value_um / step_um - round(value_um / step_um)) < 1e-6


def extent(found):
    whole = pya.DBox()
    for box in found:
        whole += box
    return whole


class Canvas:
    """One top cell on the sg13g2 technology, with the layers of LAYERS."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def rect(self, name, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer[name]).insert(box)

    def label(self, metal, text, x1, y1, x2, y2):
        self.rect(f"{metal}.pin", x1, y1, x2, y2)
        self.top.shapes(self.layer[f"{metal}.text"]).insert(pya.DText(text, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def boxes(self, cell, name, trans=pya.DTrans()):
        index = self.layout.layer(*LAYERS[name])
        found = [shape.dbox.transformed(trans) for shape in cell.shapes(index).each()]
        return sorted(found, key=lambda box: (box.left, box.bottom))

    def contacts_along(self, x1, x2, y):
        count = max(1, int((x2 - x1 + CONT_SPACE) // (CONT + CONT_SPACE)))
        start = snap((x1 + x2) / 2 - (count * CONT + (count - 1) * CONT_SPACE) / 2)
        for k in range(count):
            x = start + k * (CONT + CONT_SPACE)
            self.rect("Cont", x, y - CONT / 2, x + CONT, y + CONT / 2)

    def via1(self, x, y):
        self.rect("Metal1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        self.rect("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def via2(self, x, y):
        self.rect("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.rect("Via2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        self.rect("Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via_stack(self, x, y, top):
        """Vias from Metal1 up to Metal{top} at one point, each metal padded to its minimum area."""
        self.via1(x, y)
        for level in range(2, top + 1):
            self.rect(f"Metal{level}", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            if level > 2:
                self.rect(f"Via{level - 1}", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def tap(self, x1, x2, y, p_type):
        """A substrate (p_type) or well tie along x, contacted and covered in Metal1."""
        self.rect("Activ", x1, y - 0.2, x2, y + 0.2)
        if p_type:
            self.rect("pSD", x1 - 0.2, y - 0.4, x2 + 0.2, y + 0.4)
        self.contacts_along(x1 + 0.1, x2 - 0.1, y)
        self.rect("Metal1", x1, y - 0.2, x2, y + 0.2)

    def gate_contact(self, gate, y_pad):
        """Extends a finger's poly gate to a contact pad at y_pad, above or below it, and returns the
        pad's x."""
        if y_pad > gate.top:
            self.rect("GatPoly", gate.left, gate.top - 0.01, gate.right, y_pad + 0.15)
        else:
            self.rect("GatPoly", gate.left, y_pad - 0.15, gate.right, gate.bottom + 0.01)
        middle = snap(gate.center().x)
        self.rect("Cont", middle - CONT / 2, y_pad - CONT / 2, middle + CONT / 2, y_pad + CONT / 2)
        self.rect("Metal1", middle - 0.15, y_pad - 0.16, middle + 0.15, y_pad + 0.16)
        return middle

    def pcell(self, kind, params):
        """A cell of the kit's SG13_dev library; parameters are strings such as '2u'."""
        return self.layout.create_cell(kind, "SG13_dev", params)

    def place(self, cell, trans):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def finger_cell(self, kind, device):
        """One finger of a netlist device as a PCell, with its Activ extent."""
        params = {"w": um(device["w"] / device["ng"]), "l": um(device["l"]), "ng": "1"}
        cell = self.pcell(kind, params)
        return cell, extent(self.boxes(cell, "Activ"))

    def write(self, path):
        self.layout.write(str(path))
