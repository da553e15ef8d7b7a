"""Rows of MOS fingers between straight Metal2 tracks, for the input stage, reset clamp and comparator.

Each row has its gates on one side and its sources and drains on the other, and each side has a
band of tracks, one track per net. A net found in more than one band, or on a rail as well, is
joined by a Metal3 column beyond the rows."""

import pya

import draw

TRACK, TRACK_PITCH, JOIN_PITCH = 0.30, 0.60, 0.70
ACTIV_GAP = 0.50
GATE_PAD = 0.46
BAND_GAP = 0.70
RAIL_GAP = 1.00
WELL_MARGIN = 1.00
RESISTOR_PITCH = 1.40
BODY = {"nmosHV": "VSS", "pmosHV": "VDD"}
MODEL = {"nmosHV": "sg13_hv_nmos", "pmosHV": "sg13_hv_pmos"}


def fingers(sizes, name, count=None):
    """A device as count fingers of equal width, its own finger count unless told."""
    device = dict(sizes[name])
    device["ng"] = count or device["ng"]
    width = device["w"] / device["ng"] * 1e6
    if abs(width - draw.snap(width)) > 1e-6 or abs(width * 100 - round(width * 100)) > 1e-6:
        raise SystemExit(f"{name}: a finger of {width:g} um is off the 10 nm grid")
    return [(name, device)] * device["ng"]


def shared_drains(sizes, name):
    """A device as PCells of two fingers each, the drain between them."""
    order = fingers(sizes, name)
    if len(order) % 2:
        raise SystemExit(f"{name}: {len(order)} fingers do not pair up around shared drains")
    device = dict(order[0][1], per_cell=2)
    return [(name, device)] * (len(order) // 2)


def common_centroid(sizes, first, second, count=2):
    """Fingers in ABBA order, so both devices share one centre."""
    if count % 2:
        raise SystemExit(f"{first} and {second} need an even finger count for a common centroid")
    a, b = fingers(sizes, first, count), fingers(sizes, second, count)
    order = []
    for k in range(count // 2):
        order += [a[k], b[k], b[k], a[k]]
    return order


class Stack:
    """Rails, rows and resistors, placed from the top down in the order they are added."""

    def __init__(self, canvas, sizes):
        self.canvas, self.sizes = canvas, sizes
        self.items = []

    def rail(self, net):
        self.items.append(("rail", net))

    def row(self, kind, order, gates_up):
        for name, device in order:
            if device["model"] != MODEL[kind]:
                raise SystemExit(f"{name}: {device['model']} does not belong in a {kind} row")
            if device["nets"][3] != BODY[kind]:
                raise SystemExit(f"{name}: body on {device['nets'][3]}, the {kind} row ties it to {BODY[kind]}")
        self.items.append(("row", kind, order, gates_up))

    def resistors(self, names):
        for name in names:
            device = self.sizes[name]
            if device["model"] != "rppd" or device["nets"][1:] != ["VSS", "VSS"] or device["b"] != 0:
                raise SystemExit(f"{name} must be a straight rppd from its net to VSS")
        self.items.append(("resistors", names))

    def cell(self, kind, device):
        """One PCell of per_cell fingers (one unless told), with its Activ extent."""
        count = device.get("per_cell", 1)
        if count == 1:
            return self.canvas.finger_cell(kind, device)
        params = {"w": draw.um(device["w"] / device["ng"] * count), "l": draw.um(device["l"]), "ng": str(count)}
        cell = self.canvas.pcell(kind, params)
        return cell, draw.extent(self.canvas.boxes(cell, "Activ"))

    # placement
    def place_row(self, kind, order, gates_up, edge, x0):
        canvas = self.canvas
        records = []
        x = x0
        for name, device in order:
            cell, activ = self.cell(kind, device)
            dy = edge - activ.top if gates_up else edge - activ.bottom
            trans = pya.DTrans(draw.snap(x - activ.left), draw.snap(dy))
            canvas.place(cell, trans)
            strips = canvas.boxes(cell, "Metal1", trans)
            drain, gate, source, _ = device["nets"]
            records.append({
                "name": name, "activ": activ.transformed(trans), "gate_net": gate,
                "gates": canvas.boxes(cell, "GatPoly", trans),
                "strips": [(strip, drain if k % 2 else source) for k, strip in enumerate(strips)],
            })
            x += activ.width() + ACTIV_GAP
        return records

    def build(self, ports, left=(), pairs=(), centred=False, x0=0.0):
        """Places every item, wires every terminal to its track and joins the bands.
        Nets in left are joined on the left side; each pair of nets gets tracks of one span.
        Rows start at x0, or are centred on the widest one."""
        canvas, rect = self.canvas, self.canvas.rect
        points = {}
        self.rails = []
        self.tracks = {}
        rows = []
        widths = []
        for item in self.items:
            if item[0] == "row":
                widths.append(sum(self.cell(item[1], device)[1].width() + ACTIV_GAP
                                  for _, device in item[2]) - ACTIV_GAP)
        span = max(widths)

        # vertical plan, top down
        y = 0.0
        previous = None
        for index, item in enumerate(self.items):
            if item[0] == "rail":
                if previous == "rail":
                    raise SystemExit("two rails in a row")
                y -= 0.0 if previous is None else RAIL_GAP
                self.rails.append((item[1], y))
                y -= RAIL_GAP - BAND_GAP
                previous = "rail"
                continue
            if item[0] == "resistors":
                for name in item[1]:
                    y -= RESISTOR_PITCH
                    rows.append(("resistor", name, y))
                y -= 0.2
                previous = "resistors"
                continue
            kind, order, gates_up = item[1:]
            tall = max(device["w"] / device["ng"] for _, device in order) * 1e6
            x = x0
            if centred:
                x += draw.snap((span - widths[len([r for r in rows if r[0] == "row"])]) / 2)
            gate_nets = list(dict.fromkeys(device["nets"][1] for _, device in order))
            rail_above = self.rails[-1][0]
            sd_nets = list(dict.fromkeys(net for _, device in order for net in (device["nets"][2], device["nets"][0])))
            if gates_up:
                gate_band = [y - BAND_GAP - k * TRACK_PITCH for k in range(len(gate_nets))]
                pad = gate_band[-1] - BAND_GAP
                top = draw.snap(pad - GATE_PAD)
                bottom = top - tall
                following = self.items[index + 1] if index + 1 < len(self.items) else None
                if not following or following[0] != "rail":
                    raise SystemExit("a row with its gates up needs a rail below it")
                sd_nets = [net for net in sd_nets if net != following[1]]
                sd_band = [bottom - BAND_GAP - k * TRACK_PITCH for k in range(len(sd_nets))]
                records = self.place_row(kind, order, True, top, x)
                y = sd_band[-1] if sd_band else bottom
                rail_side = following[1]
            else:
                sd_nets = [net for net in sd_nets if net != rail_above]
                sd_band = [y - BAND_GAP - k * TRACK_PITCH for k in range(len(sd_nets))][::-1]
                sd_nets = sd_nets[::-1]
                top = draw.snap((sd_band[0] if sd_band else y) - BAND_GAP)
                bottom = top - tall
                pad = bottom - GATE_PAD
                gate_band = [pad - BAND_GAP - k * TRACK_PITCH for k in range(len(gate_nets))]
                records = self.place_row(kind, order, False, bottom, x)
                y = gate_band[-1]
                rail_side = rail_above
            rows.append(("row", kind, records, gates_up, pad, top, bottom, rail_side))
            for net, ty in zip(gate_nets, gate_band):
                self.tracks[(len(rows), "gate", net)] = ty
            for net, ty in zip(sd_nets, sd_band):
                self.tracks[(len(rows), "sd", net)] = ty
            previous = "row"
        self.bottom = y

        # rows: gates to their band, sources and drains to theirs or to the rail
        left_edge, right_edge = x0, x0 + span
        for number, entry in enumerate(rows, start=1):
            if entry[0] != "row":
                continue
            _, kind, records, gates_up, pad, top, bottom, rail_net = entry
            rail_y = self.rail_y(rail_net, bottom if gates_up else top, below=gates_up)
            for record in records:
                ty = self.tracks[(number, "gate", record["gate_net"])]
                for gate in record["gates"]:
                    if gates_up:
                        rect("GatPoly", gate.left, gate.top - 0.01, gate.right, pad + 0.15)
                    else:
                        rect("GatPoly", gate.left, pad - 0.15, gate.right, gate.bottom + 0.01)
                    middle = draw.snap(gate.center().x)
                    rect("Cont", middle - draw.CONT / 2, pad - draw.CONT / 2, middle + draw.CONT / 2, pad + draw.CONT / 2)
                    rect("Metal1", middle - 0.15, pad - 0.16, middle + 0.15, pad + 0.16)
                    rect("Metal1", middle - 0.1, min(pad, ty), middle + 0.1, max(pad, ty))
                    canvas.via1(middle, ty)
                    points.setdefault((number, "gate", record["gate_net"]), []).append(middle)
                for strip, net in record["strips"]:
                    start = strip.bottom if gates_up else strip.top
                    end = rail_y if net == rail_net else self.tracks[(number, "sd", net)]
                    rect("Metal1", strip.left, min(start, end), strip.right, max(start, end))
                    if net != rail_net:
                        canvas.via1(strip.center().x, end)
                        points.setdefault((number, "sd", net), []).append(strip.center().x)
            if kind == "pmosHV":
                activ_left = min(r["activ"].left for r in records)
                activ_right = max(r["activ"].right for r in records)
                rect("pSD", activ_left - 0.18, bottom - 0.4, activ_right + 0.18, top + 0.4)
                rect("NWell", min(activ_left - WELL_MARGIN, left_edge - 1.3), bottom - WELL_MARGIN,
                     max(activ_right + WELL_MARGIN, right_edge + 1.3), rail_y + 1.3)
                self.well = (activ_left, activ_right, bottom - WELL_MARGIN)

        # resistors lie along x, the live end on the right
        resistor_right = right_edge
        ties = []
        for number, entry in enumerate(rows, start=1):
            if entry[0] != "resistor":
                continue
            _, name, ry = entry
            device = self.sizes[name]
            cell = canvas.pcell("rppd", {"w": draw.um(device["w"]), "l": draw.um(device["l"]), "b": "0"})
            trans = pya.DCplxTrans(1, 270, False, left_edge, draw.snap(ry + device["w"] * 1e6 / 2))
            self.canvas.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
            ends = sorted((box.transformed(trans) for box in canvas.boxes(cell, "Metal1")), key=lambda box: box.left)
            head, tail = ends[0], ends[-1]
            ties.append(head)
            canvas.via1(tail.center().x, tail.center().y)
            net = device["nets"][0]
            self.tracks[(number, "sd", net)] = tail.center().y
            points.setdefault((number, "sd", net), []).append(tail.center().x)
            resistor_right = max(resistor_right, tail.right)
        if any(entry[0] == "resistor" for entry in rows):
            self.resistor_box = (left_edge - 0.5, resistor_right + 0.5)
        right_edge = max(right_edge, resistor_right)

        # joins: one Metal3 column per net found in two places
        where = {}
        for (number, side, net), y in self.tracks.items():
            where.setdefault(net, []).append(("track", (number, side, net), y))
        for net, y in self.rails:
            if net in where:
                where[net].append(("rail", net, y))
        for key in self.tracks:
            if key not in points:
                raise SystemExit(f"{key[2]} has a track but no connection")
        spans = {key: [min(xs) - 0.3, max(xs) + 0.3] for key, xs in points.items()}
        for first, second in pairs:
            for key in list(spans):
                if key[2] == first and (key[0], key[1], second) in spans:
                    other = (key[0], key[1], second)
                    low = min(spans[key][0], spans[other][0])
                    high = max(spans[key][1], spans[other][1])
                    spans[key] = [low, high]
                    spans[other] = [low, high]
        next_left = left_edge - 1.4
        next_right = right_edge + 1.0
        rail_reach = {}
        self.joins = {}
        # paired nets take the columns nearest the rows, in step on both sides
        paired = [net for pair in pairs for net in pair]
        ordered = [net for net in paired if net in where] + [net for net in where if net not in paired]
        for net in ordered:
            found = where[net]
            if len(found) < 2:
                continue
            if net in left:
                x = next_left
                next_left -= JOIN_PITCH
            else:
                x = next_right
                next_right += JOIN_PITCH
            self.joins[net] = x
            ys = [y for _, _, y in found]
            rect("Metal3", x - 0.15, min(ys), x + 0.15, max(ys))
            for what, key, y in found:
                if what == "track":
                    spans[key][0] = min(spans[key][0], x - 0.3)
                    spans[key][1] = max(spans[key][1], x + 0.3)
                else:
                    canvas.via1(x, y)
                    reach = rail_reach.setdefault((net, y), [x, x])
                    rail_reach[(net, y)] = [min(reach[0], x), max(reach[1], x)]
                canvas.via2(x, y)
        for key, (x1, x2) in spans.items():
            y = self.tracks[key]
            rect("Metal2", x1, y - TRACK / 2, x2, y + TRACK / 2)

        # rails, the substrate ones tied by a spine on the left
        spine = min(next_left + JOIN_PITCH, left_edge - 1.4) - 0.6
        vss = [y for net, y in self.rails if net == "VSS"]
        for net, y in self.rails:
            p_type = net == "VSS"
            canvas.tap(left_edge - 0.3, x0 + span + 0.3, y, p_type)
            low, high = rail_reach.get((net, y), [left_edge, right_edge])
            rect("Metal1", min(low - 0.3, spine if p_type else left_edge - 0.3), y - 0.2, max(high + 0.3, right_edge + 0.3), y + 0.2)
        if len(vss) > 1:
            rect("Metal1", spine, min(vss), spine + 0.3, max(vss))
        for head in ties:
            rect("Metal1", spine, head.center().y - 0.15, head.right, head.center().y + 0.15)

        # thick oxide over every MOS row
        mos = [entry for entry in rows if entry[0] == "row"]
        lowest = min(entry[6] for entry in mos)
        last_rail = max(y for _, y in self.rails if y < lowest)
        canvas.rect("ThickGateOx", left_edge - 1.3, last_rail - 0.9, x0 + span + 1.3, self.rails[0][1] + 0.9)
        self.left, self.right = min(spine, next_left), max(next_right, right_edge + 0.3)
        self.top_y = self.rails[0][1] + 1.0

        # labels: rails at their left end, the rest at the left end of their first track
        labelled = set()
        for net, y in self.rails:
            if net in ports and net not in labelled:
                x = spine if net == "VSS" else left_edge - 0.3
                canvas.label("Metal1", net, x, y - 0.2, x + 0.6, y + 0.2)
                labelled.add(net)
        for key in sorted(self.tracks, key=lambda key: -self.tracks[key]):
            net = key[2]
            if net in ports and net not in labelled:
                x1 = spans[key][0]
                y = self.tracks[key]
                canvas.label("Metal2", net, x1, y - TRACK / 2, x1 + 0.3, y + TRACK / 2)
                labelled.add(net)
        missing = set(ports) - labelled
        if missing:
            raise SystemExit(f"ports with nothing to label: {sorted(missing)}")
        return rows

    def rail_y(self, net, edge, below):
        found = [y for name, y in self.rails if name == net and (y < edge if below else y > edge)]
        if not found:
            raise SystemExit(f"no {net} rail {'below' if below else 'above'} the row at {edge:.2f}")
        return max(found) if below else min(found)
