"""Device area of the pixel, summed from its SPICE netlists through the pixel's own hierarchy."""

import sys
from collections import Counter
from pathlib import Path

from cenmir import spice

MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
CAPACITORS = {"cap_cmim", "cap_rfcmim"}
RESISTORS = {"rppd", "rhigh", "rsil"}
WIRE_LOADS = {"cparasitic"}
WELLS = {"isolbox"}
KINDS = ("gate", "mos_cap", "mim_cap", "resistor", "isolbox")



class AreaError(ValueError):
    pass


def number(text):
    """A SPICE number such as 2.53u, 4meg or 1e-6, in SI units, with any unit letters after it."""
    match = spice.VALUE.fullmatch(text.strip().lower())
    if not match:
        raise AreaError(f"not a number: {text}")
    return spice.number(match.group(1) + (match.group(2) or ""))


def logical_lines(text):
    """Lines with continuations joined and comments dropped, lower case, each with its first line number."""
    lines = []
    for index, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise AreaError(f"line {index}: continuation with nothing to continue")
            lines[-1][1] += " " + line.lstrip()[1:]
            continue
        lines.append([index, line.strip().lower()])
    return lines


def parse(text, extracted=()):
    """Subcircuits of a netlist as {name: [(instance, nodes, model, parameters), ...]}; cells named in
    extracted come from a layout and may hold bare capacitors and resistors."""
    cells = {}
    current = None
    for index, line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if len(words) < 2 or current is not None:
                raise AreaError(f"line {index}: unexpected .subckt")
            current = words[1]
            cells[current] = []
        elif words[0] == ".ends":
            if current is None:
                raise AreaError(f"line {index}: .ends outside a subcircuit")
            current = None
        elif words[0].startswith("."):
            continue
        elif current is None:
            continue
        elif words[0].startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            assigned = [word for word in words[1:] if "=" in word]
            if not positional or any(word.count("=") != 1 for word in assigned):
                raise AreaError(f"line {index}: can't read instance {words[0]}")
            parameters = {}
            for word in assigned:
                key, value = word.split("=")
                parameters[key] = value
            cells[current].append((words[0], positional[:-1], positional[-1], parameters))
        elif current in extracted and words[0][0] in "cr" and len(words) == 4:
            # wiring capacitance and floating-net ties of an extracted layout take no device area
            continue
        else:
            raise AreaError(f"line {index}: {words[0]} is no kit device, so its area is unknown")
    if current is not None:
        raise AreaError(f"subcircuit {current} has no .ends")
    return cells


def device_area(nodes, model, parameters):
    """(kind, square micrometres) of one kit device, or None for a wire-load estimate."""
    def value(key):
        if key not in parameters:
            raise AreaError(f"{model} has no {key}")
        return number(parameters[key])

    count = number(parameters.get("m", "1"))
    if model in WIRE_LOADS:
        return None
    if model in MOS:
        if len(nodes) != 4:
            raise AreaError(f"{model} with {len(nodes)} nodes")
        drain, gate, source, _ = nodes
        kind = "mos_cap" if drain == source and gate != drain else "gate"
        return kind, value("w") * value("l") * count * 1e12
    if model in CAPACITORS:
        return "mim_cap", value("w") * value("l") * count * 1e12
    if model in WELLS:
        if len(nodes) != 3:
            raise AreaError(f"{model} with {len(nodes)} nodes")
        return "isolbox", value("w") * value("l") * count * 1e12
    if model in RESISTORS:
        # each bend adds one more segment of length l
        bends = number(parameters.get("b", "0"))
        return "resistor", value("w") * value("l") * (bends + 1) * count * 1e12
    raise AreaError(f"unknown device or cell {model}")


def cell_area(name, cells, stack=()):
    """Area of one cell by kind, with its subcells expanded."""
    if name not in cells:
        raise AreaError(f"cell {name} is not in the netlists")
    if name in stack:
        raise AreaError(f"cell {name} instantiates itself")
    total = Counter({kind: 0.0 for kind in KINDS})
    for instance, nodes, model, parameters in cells[name]:
        if model in cells:
            if "m" in parameters and number(parameters["m"]) != 1:
                raise AreaError(f"{instance} in {name} has m= on a subcircuit")
            total.update(cell_area(model, cells, stack + (name,)))
            continue
        found = device_area(nodes, model, parameters)
        if found:
            kind, area = found
            total[kind] += area
    return total


def breakdown(top, cells):
    """Area of each subcell of top, times its instance count, and of top's own devices."""
    if top not in cells:
        raise AreaError(f"cell {top} is not in the netlists")
    counts = Counter(model for _, _, model, _ in cells[top] if model in cells)
    parts = {}
    for model, count in counts.items():
        area = cell_area(model, cells)
        parts[model] = (count, Counter({kind: count * value for kind, value in area.items()}))
    own = {top: [entry for entry in cells[top] if entry[2] not in cells]}
    own_area = cell_area(top, own)
    if sum(own_area.values()) > 0:
        parts[f"{top}_own"] = (1, own_area)
    return parts


def read_cells(paths, extracted=()):
    cells = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise AreaError(f"{path}: {error.strerror}") from None
        found = parse(text, extracted)
        if not found:
            raise AreaError(f"{path}: no subcircuit")
        for name in found:
            if name in cells:
                raise AreaError(f"{path}: cell {name} defined twice")
        cells.update(found)
    return cells


def report(cells, top, apart):
    """Lines of 'name = number' for the top cell, its parts and the cells printed apart."""
    parts = breakdown(top, cells)
    total = Counter({kind: 0.0 for kind in KINDS})
    lines = []
    for name, (count, area) in sorted(parts.items()):
        total.update(area)
        lines.append(f"{name}_count = {count}")
        lines.append(f"{name}_um2 = {sum(area.values()):.6g}")
    for kind in KINDS:
        lines.append(f"{top}_{kind}_um2 = {total[kind]:.6g}")
    lines.append(f"{top}_um2 = {sum(total.values()):.6g}")
    for name in apart:
        lines.append(f"{name}_apart_um2 = {sum(cell_area(name, cells).values()):.6g}")
    return lines


def drawn_area(paths):
    """Bounding-box area in um2 of the top cell of each GDS, by cell name, with klayout's reader."""
    try:
        import klayout.db as kdb
    except ImportError:
        raise AreaError("the klayout Python module is needed to read drawn cells") from None
    found = {}
    for path in paths:
        if not Path(path).is_file():
            raise AreaError(f"{path}: no such layout")
        layout = kdb.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise AreaError(f"{path}: {error}") from None
        tops = layout.top_cells()
        if len(tops) != 1:
            raise AreaError(f"{path}: {len(tops)} top cells, one expected")
        box = tops[0].dbbox()
        if box.empty() or box.area() <= 0:
            raise AreaError(f"{path}: empty layout")
        found[tops[0].name.lower()] = box.width() * box.height()
    return found


def drawn_report(cells, top, paths, apart=()):
    """Lines of 'name = number' for the drawn cells' summed cell area, each cell counted as often as the
    top cell holds it, and how many of the top cell's leaf cells are not drawn yet. A drawn cell that is
    printed apart gets its own cell area and stays out of the sum."""
    parts = breakdown(top, cells)
    areas = drawn_area(paths)
    lines = []
    total = 0.0
    for name, area in sorted(areas.items()):
        lines.append(f"{name}_cell_um2 = {area:.6g}")
        if name in apart:
            continue
        if name not in parts:
            raise AreaError(f"drawn cell {name} is not in {top}")
        total += parts[name][0] * area
    leaves = [name for name in parts if not name.endswith("_own")]
    lines.append(f"drawn_cells_um2 = {total:.6g}")
    lines.append(f"drawn_cells = {len([name for name in areas if name not in apart])}")
    lines.append(f"undrawn_cells = {len([name for name in leaves if name not in areas])}")
    return lines


def main(arguments):
    usage = "usage: area NETLIST... --top CELL [--apart CELL...] [--extracted CELL...] [--drawn GDS...]"
    if "--top" not in arguments:
        raise AreaError(usage)
    position = arguments.index("--top")
    paths = arguments[:position]
    options = {"--top": [], "--apart": [], "--extracted": [], "--drawn": []}
    key = None
    for word in arguments[position:]:
        if word in options:
            key = word
        else:
            options[key].append(word if key == "--drawn" else word.lower())
    if not paths or len(options["--top"]) != 1:
        raise AreaError(usage)
    cells = read_cells(paths, set(options["--extracted"]))
    for line in report(cells, options["--top"][0], options["--apart"]):
        print(line)
    if options["--drawn"]:
        for line in drawn_report(cells, options["--top"][0], options["--drawn"], options["--apart"]):
            print(line)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except AreaError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
