"""Rows of MOS fingers between straight Metal2 tracks, one track per net and band, joined by Metal3 columns."""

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


refuse = draw.refuse


def check(cell, sizes, expected):
    """Stops unless the netlist holds exactly the devices drawn, each with its model, nets and fingers."""
    if set(sizes) != set(expected):
        refuse(f"{cell}: devices {sorted(sizes)}, the drawing knows {sorted(expected)}")
    for name, (model, nets, count) in expected.items():
        if (sizes[name]["model"], sizes[name]["nets"], sizes[name]["ng"]) != (model, nets, count):
            refuse(f"{cell}: {name} is not the {model} on {nets} with {count} fingers that is drawn")


def fingers(sizes, name, count=None):
    """A device as count fingers of equal width, its own finger count unless told."""
    device = dict(sizes[name])
    device["ng"] = count or device["ng"]
    width = device["w"] / device["ng"] * 1e6
    if abs(width - draw.snap(width)) > 1e-6 or abs(width * 100 - round(width * 100)) > 1e-6:
        refuse(f"{name}: a finger of {width:g} um is off the 10 nm grid")
    return [(name, device)] * device["ng"]


def shared_drains(sizes, name):
    """A device as PCells of two fingers each, the drain between them."""
    order = fingers(sizes, name)
    if len(order) % 2:
        refuse(f"{name}: {len(order)} fingers do not pair up around shared drains")
    device = dict(order[0][1], per_cell=2)
    return [(name, device)] * (len(order) // 2)


def arrange(nets, pairs, above):
    """A band's tracks from the row outward: the unpaired nets, an empty track, the first halves of the
    pairs, another empty track and the second halves in mirror order, so each half of a pair has its
    partner's neighbours. Bands below a row take the halves the other way round, so that the tracks
    which the other half's verticals cross even out over the bands. A band with no pair keeps the
    order of first connection, listed from the top."""
    present = [(left, right) for left, right in pairs if left in nets and right in nets]
    if not present:
        return nets[::-1] if above else list(nets)
    order = [net for net in nets if not any(net in pair for pair in present)]
    first = [left for left, _ in reversed(present)]
    second = [right for _, right in present]
    if not above:
        first, second = second[::-1], first[::-1]
    return order + [None] + first + [None] + second


class Stack:
    """Rails, rows and resistors, placed from the top down in the order they are added."""

    def __init__(self, canvas, sizes):
        self.canvas, self.sizes = canvas, sizes
        self.items = []

    def rail(self, net):
        self.items.append(("rail", net))

    def row(self, kind, order, gates_up):
        for name, device in order:
            if not name:
                continue
            if device["model"] != MODEL[kind]:
                refuse(f"{name}: {device['model']} does not belong in a {kind} row")
            if device["nets"][3] != BODY[kind]:
                refuse(f"{name}: body on {device['nets'][3]}, the {kind} row ties it to {BODY[kind]}")
        self.items.append(("row", kind, order, gates_up))

    def resistors(self, names):
        for name in names:
            device = self.sizes[name]
            if device["model"] != "rppd" or device["nets"][1:] != ["VSS", "VSS"] or device["b"] != 0:
                refuse(f"{name} must be a straight rppd from its net to VSS")
        self.items.append(("resistors", names))

    def cell(self, kind, device):
        """One PCell of per_cell fingers (one unless told), with its Activ extent. A device marked
        mirror has its drain on the left."""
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
            if not name:
                records.append({"gap": (x - ACTIV_GAP, x - ACTIV_GAP + device["gap"])})
                x += device["gap"] - ACTIV_GAP
                continue
            cell, activ = self.cell(kind, device)
            dy = edge - activ.top if gates_up else edge - activ.bottom
            trans = pya.DTrans(draw.snap(x - activ.left), draw.snap(dy))
            canvas.place(cell, trans)
            strips = canvas.boxes(cell, "Metal1", trans)
            drain, gate, source, _ = device["nets"]
            records.append({
                "name": name, "activ": activ.transformed(trans), "gate_net": gate,
                "gates": canvas.boxes(cell, "GatPoly", trans),
                "strips": [(strip, drain if (k % 2) != device.get("mirror", False) else source)
                           for k, strip in enumerate(strips)],
            })
            x += activ.width() + ACTIV_GAP
        return records

    def build(self, ports, left=(), pairs=(), inside=False, x0=0.0):
        """Places every item, wires every terminal to its track and joins the bands.
        Nets in left are joined on the left side; each pair of nets gets tracks of one span.
        Rows start at x0. With inside, each column of a net not in
        left stands over the rows near the middle of its net's connections instead of beyond them."""
        canvas, rect = self.canvas, self.canvas.rect
        points = {}
        self.rails = []
        self.tracks = {}
        rows = []
        widths = []
        for item in self.items:
            if item[0] == "row":
                widths.append(sum(self.cell(item[1], device)[1].width() + ACTIV_GAP if name else device["gap"] - ACTIV_GAP
                                  for name, device in item[2]) - ACTIV_GAP)
        span = max(widths)

        # vertical plan, top down
        y = 0.0
        previous = None
        for index, item in enumerate(self.items):
            if item[0] == "rail":
                if previous == "rail":
                    refuse("two rails in a row")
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
            tall = max(device["w"] / device["ng"] for name, device in order if name) * 1e6
            x = x0
            gate_nets = list(dict.fromkeys(device["nets"][1] for name, device in order if name))
            rail_above = self.rails[-1][0]
            sd_nets = list(dict.fromkeys(net for name, device in order if name
                                         for net in (device["nets"][2], device["nets"][0])))
            if gates_up:
                gate_nets = arrange(gate_nets, pairs, above=True)[::-1]
                gate_band = [y - BAND_GAP - k * TRACK_PITCH for k in range(len(gate_nets))]
                pad = gate_band[-1] - BAND_GAP
                top = draw.snap(pad - GATE_PAD)
                bottom = top - tall
                following = self.items[index + 1] if index + 1 < len(self.items) else None
                if not following or following[0] != "rail":
                    refuse("a row with its gates up needs a rail below it")
                sd_nets = arrange([net for net in sd_nets if net != following[1]], pairs, above=False)
                sd_band = [bottom - BAND_GAP - k * TRACK_PITCH for k in range(len(sd_nets))]
                records = self.place_row(kind, order, True, top, x)
                y = sd_band[-1] if sd_band else bottom
                rail_side = following[1]
            else:
                sd_nets = arrange([net for net in sd_nets if net != rail_above], pairs, above=True)[::-1]
                sd_band = [y - BAND_GAP - k * TRACK_PITCH for k in range(len(sd_nets))]
                top = draw.snap((sd_band[-1] if sd_band else y) - BAND_GAP)
                bottom = top - tall
                pad = bottom - GATE_PAD
                gate_nets = arrange(gate_nets, pairs, above=False)
                gate_band = [pad - BAND_GAP - k * TRACK_PITCH for k in range(len(gate_nets))]
                records = self.place_row(kind, order, False, bottom, x)
                y = gate_band[-1]
                rail_side = rail_above
            rows.append(("row", kind, records, gates_up, pad, top, bottom, rail_side))
            for net, ty in zip(gate_nets, gate_band):
                if net:
                    self.tracks[(len(rows), "gate", net)] = ty
            for net, ty in zip(sd_nets, sd_band):
                if net:
                    self.tracks[(len(rows), "sd", net)] = ty
            previous = "row"

        # rows: gates to their band, sources and drains to theirs or to the rail; a pair's verticals
        # all reach the farther of its two tracks, so both halves cross the same tracks
        partner = {**dict(pairs), **{right: left for left, right in pairs}}
        self.verticals = []
        left_edge, right_edge = x0, x0 + span
        for number, entry in enumerate(rows, start=1):
            if entry[0] != "row":
                continue
            _, kind, placed, gates_up, pad, top, bottom, rail_net = entry
            rail_y = self.rail_y(rail_net, bottom if gates_up else top, below=gates_up)
            records = [record for record in placed if "gap" not in record]
            for record in placed:
                if "gap" in record and kind == "pmosHV":
                    self.well_tie(sum(record["gap"]) / 2, bottom, top, rail_y)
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
                    far = self.reach(number, "gate", record["gate_net"], pad, partner)
                    rect("Metal1", middle - 0.1, min(pad, far), middle + 0.1, max(pad, far))
                    self.verticals.append((middle, min(pad, far), max(pad, far)))
                    canvas.via1(middle, ty)
                    points.setdefault((number, "gate", record["gate_net"]), []).append(middle)
                for strip, net in record["strips"]:
                    start = strip.bottom if gates_up else strip.top
                    end = rail_y if net == rail_net else self.tracks[(number, "sd", net)]
                    far = end if net == rail_net else self.reach(number, "sd", net, start, partner)
                    rect("Metal1", strip.left, min(start, far), strip.right, max(start, far))
                    self.verticals.append((strip.center().x, min(strip.bottom, far), max(strip.top, far)))
                    if net != rail_net:
                        canvas.via1(strip.center().x, end)
                        points.setdefault((number, "sd", net), []).append(strip.center().x)
            if kind == "pmosHV":
                activ_left = min(r["activ"].left for r in records)
                activ_right = max(r["activ"].right for r in records)
                runs = [[]]
                for record in placed:
                    if "gap" in record:
                        runs.append([])
                    else:
                        runs[-1].append(record["activ"])
                for run in runs:
                    if run:
                        rect("pSD", run[0].left - 0.18, bottom - 0.4, run[-1].right + 0.18, top + 0.4)
                rect("NWell", min(activ_left - WELL_MARGIN, left_edge - 1.3), bottom - WELL_MARGIN,
                     max(activ_right + WELL_MARGIN, right_edge + 1.3), rail_y + 1.3)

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
                refuse(f"{key[2]} has a track but no connection")
        spans = {key: [min(xs) - 0.3, max(xs) + 0.3] for key, xs in points.items()}

        # a track that enters a group of fingers crosses all of it, so both halves of a pair in the
        # group cross the same tracks
        for key, stretch in spans.items():
            entry = rows[key[0] - 1]
            if entry[0] != "row":
                continue
            placed = entry[2]
            bounds = [sum(record["gap"]) / 2 for record in placed if "gap" in record]
            if not bounds:
                continue
            bounds = [placed[0]["activ"].left - 0.3] + bounds + [max(r["activ"].right for r in placed if "activ" in r) + 0.3]
            stretch[0] = max([bound for bound in bounds if bound <= stretch[0]] or [stretch[0]])
            stretch[1] = min([bound for bound in bounds if bound >= stretch[1]] or [stretch[1]])
        next_left = left_edge - 1.4
        next_right = right_edge + 1.0
        rail_reach = {}
        # paired columns stand in mirror order, the first pair in the middle, so each half of a pair
        # has its partner's neighbours
        present = [pair for pair in pairs if all(len(where.get(net, [])) > 1 for net in pair)]
        paired = [left_net for left_net, _ in reversed(present)] + [right_net for _, right_net in present]
        ordered = paired + [net for net in where if net not in paired]
        columns = self.columns({net: found for net, found in where.items() if net not in left}, points, pairs) if inside else {}
        for net in ordered:
            found = where[net]
            if len(found) < 2:
                continue
            if net in columns:
                x = columns[net]
            elif net in left:
                x = next_left
                next_left -= JOIN_PITCH
            else:
                x = next_right
                next_right += JOIN_PITCH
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
        for first, second in pairs:
            for key in list(spans):
                if key[2] == first and (key[0], key[1], second) in spans:
                    other = (key[0], key[1], second)
                    low = min(spans[key][0], spans[other][0])
                    high = max(spans[key][1], spans[other][1])
                    spans[key] = [low, high]
                    spans[other] = [low, high]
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
            refuse(f"ports with nothing to label: {sorted(missing)}")
        return rows

    def reach(self, number, side, net, start, partner):
        """The farther from start of net's track and its partner's in one band."""
        own = self.tracks[(number, side, net)]
        other = self.tracks.get((number, side, partner.get(net)), own)
        return own if abs(own - start) >= abs(other - start) else other

    def well_tie(self, x, bottom, top, rail_y):
        """An n-well tie standing in a gap between fingers, strapped to the rail above the row."""
        rect = self.canvas.rect
        rect("Activ", x - 0.2, bottom, x + 0.2, top)
        y = bottom + 0.1
        while y + draw.CONT <= top - 0.1:
            rect("Cont", x - draw.CONT / 2, y, x + draw.CONT / 2, y + draw.CONT)
            y += draw.CONT + draw.CONT_SPACE
        rect("Metal1", x - 0.2, bottom, x + 0.2, rail_y)
        self.verticals.append((x, bottom, rail_y))

    def columns(self, where, points, pairs):
        """A column for each net found twice, near the median of its connections, clear of the
        columns beside it, of its own vias and of every Metal1 vertical under it; the two nets of a
        pair stand mirrored about their middle."""
        wanted = {}
        for net, found in where.items():
            if len(found) < 2:
                continue
            xs = sorted(x for what, key, _ in found if what == "track" for x in points[key])
            ys = [y for _, _, y in found]
            wanted[net] = (draw.snap(xs[len(xs) // 2]), min(ys), max(ys), xs)
        placed = []
        chosen = {}

        def free(net, x):
            _, low, high, xs = wanted[net]
            clash = any(abs(x - other) < JOIN_PITCH and low <= top and bottom <= high for other, bottom, top in placed)
            over = any(abs(x - other) < 0.3 and low <= top and bottom <= high for other, bottom, top in self.verticals)
            return not clash and not over and all(abs(x - via) >= 0.45 for via in xs)

        def take(net, x):
            chosen[net] = draw.snap(x)
            placed.append((x, wanted[net][1], wanted[net][2]))

        for left, right in pairs:
            if left in wanted and right in wanted:
                middle = draw.snap((wanted[left][0] + wanted[right][0]) / 2)
                for step in range(1, 1200):
                    offset = step * 0.05
                    if free(left, middle - offset) and free(right, middle + offset):
                        break
                else:
                    refuse(f"{left} and {right}: no room for their columns")
                take(left, middle - offset)
                take(right, middle + offset)
        for net, (x, _, _, _) in sorted(wanted.items(), key=lambda item: item[1][0]):
            if net in chosen:
                continue
            for step in range(2400):
                candidate = x + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1)
                if free(net, candidate):
                    break
            else:
                refuse(f"{net}: no room for its column")
            take(net, candidate)
        return chosen

    def rail_y(self, net, edge, below):
        found = [y for name, y in self.rails if name == net and (y < edge if below else y > edge)]
        if not found:
            refuse(f"no {net} rail {'below' if below else 'above'} the row at {edge:.2f}")
        return max(found) if below else min(found)
