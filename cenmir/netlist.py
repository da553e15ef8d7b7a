"""Device sizes of one subcircuit, read from an xschem netlist, for the layout scripts."""

from pathlib import Path

from cenmir import spice



MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(ValueError):
    pass


def number(text):
    """A SPICE value such as 5.6u, 38.5U or 2e-6, in SI units."""
    value = spice.number(text)
    if value is None:
        raise NetlistError(f"not a SPICE value: {text!r}")
    return value


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def devices(path, subckt):
    """Instances of subckt as {name: {"model", "nets", "w", "l", "ng", "b"}}, sizes in metres.

    Only X instances of the kit's MOS, rppd, cap_cmim and isolbox are read; any other instance raises
    NetlistError, except cparasitic wire loads, which a drawn cell no longer has."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    found = {}
    inside = seen = False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
            seen = seen or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        name = words[0]
        if not name.upper().startswith("X"):
            raise NetlistError(f"{path}: {name}: only X instances are drawn")
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        positional = [word for word in words[1:] if "=" not in word]
        model = positional[-1] if positional else ""
        if model == "cparasitic":
            continue
        if model in MOS:
            if len(positional) != 5:
                raise NetlistError(f"{path}: {name}: a MOS needs four nets")
        elif model == "rppd":
            if len(positional) != 4:
                raise NetlistError(f"{path}: {name}: an rppd needs three nets")
        elif model == "cap_cmim":
            if len(positional) != 3:
                raise NetlistError(f"{path}: {name}: a cap_cmim needs two nets")
        elif model == "isolbox":
            if len(positional) != 4:
                raise NetlistError(f"{path}: {name}: an isolbox needs three nets")
        else:
            raise NetlistError(f"{path}: {name}: model {model!r} is not drawn by this script")
        if number(params.get("m", "1")) != 1:
            raise NetlistError(f"{path}: {name}: m must be 1, repeat the instance instead")
        try:
            device = {
                "model": model,
                "nets": positional[:-1],
                "w": number(params["w"]),
                "l": number(params["l"]),
                "ng": int(number(params.get("ng", "1"))),
                "b": int(number(params.get("b", "0"))),
            }
        except KeyError as error:
            raise NetlistError(f"{path}: {name}: no {error.args[0]}") from None
        if device["w"] <= 0 or device["l"] <= 0 or device["ng"] < 1:
            raise NetlistError(f"{path}: {name}: size out of range")
        found[name[1:].upper()] = device
    if not seen:
        raise NetlistError(f"{path}: no subcircuit {subckt}")
    if not found:
        raise NetlistError(f"{path}: {subckt} has no devices")
    return found


def klayout_source(text):
    """The netlist as the kit's KLayout LVS deck reads it: kit devices as M, R and C elements
    instead of X calls, and shorted dummies left out, because the deck's MOS extractor drops
    a device whose source and drain are one net and the layout can't show them."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        positional = [word for word in words if "=" not in word]
        if words and words[0][:1].upper() == "X" and len(positional) > 1:
            model = positional[-1]
            if model in MOS:
                if len(set(positional[1:5])) == 1:
                    continue
                line = line.lstrip()[1:]
            elif model == "rppd":
                line = line.lstrip()[1:]
            elif model == "cap_cmim":
                line = line.lstrip()[1:]
                if line[:1].upper() != "C":
                    line = "C" + line
            elif model == "isolbox":
                # the deck extracts the tub as a net of its own, since the PCell's diode marker over the
                # ring keeps the ring's contacts from forming a tap, so the source gives it one too
                name, well, _, substrate = words[:4]
                name = name[1:] if name[1:2].upper() == "D" else "D" + name[1:]
                line = f"{name} {well} {name}_tub {substrate} " + " ".join(words[4:])
        lines.append(line)
    return "\n".join(lines) + "\n"


def isolbox_size(area, perimeter):
    """Length and width of a rectangle from its area and perimeter, the longer first."""
    half = perimeter / 2
    square = half * half / 4 - area
    if area <= 0 or square < -1e-9 * half * half:
        raise NetlistError(f"no rectangle has an area of {area:g} and a perimeter of {perimeter:g}")
    root = max(square, 0.0) ** 0.5
    return half / 2 + root, half / 2 - root


def with_isolboxes(magic_text, deck_text, tub):
    """Magic's netlist of a cell with the isolboxes that only the kit's KLayout deck extracts, each sized
    from its area and perimeter and joined to the deck's p-well and substrate nets, its tub on tub."""
    boxes = []
    for line in logical_lines(deck_text):
        words = line.split()
        if len(words) > 4 and words[4].lower() == "isolbox":
            params = {key.lower(): number(value) for key, value in (word.split("=", 1) for word in words[5:] if "=" in word)}
            if "a" not in params or "p" not in params:
                raise NetlistError(f"isolbox {words[0]} has no area or perimeter")
            length, width = isolbox_size(params["a"] * 1e12, params["p"] * 1e6)
            well, substrate = words[1], words[3]
            if any(net.lstrip("\\").startswith("$") for net in (well, substrate)):
                raise NetlistError(f"isolbox {words[0]} has an unnamed p-well or substrate ({well}, {substrate})")
            boxes.append(f"XD{len(boxes) + 1} {well} {tub} {substrate} isolbox l={length:.4g}u w={width:.4g}u")
    if not boxes:
        raise NetlistError("the deck's netlist holds no isolbox")
    lines = magic_text.splitlines()
    ends = [k for k, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise NetlistError("Magic's netlist must hold one subcircuit")
    return "\n".join(lines[:ends[0]] + boxes + lines[ends[0]:]) + "\n"


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser(description="the netlist as the kit's KLayout deck reads it, or Magic's "
                                     "extraction with the deck's isolboxes")
    parser.add_argument("netlist")
    parser.add_argument("--deck", help="the deck's extracted netlist, whose isolboxes are added to NETLIST")
    parser.add_argument("--tub", default="VDD", help="net of the isolboxes' tubs")
    arguments = parser.parse_args()
    try:
        text = Path(arguments.netlist).read_text()
        if arguments.deck:
            output = with_isolboxes(text, Path(arguments.deck).read_text(), arguments.tub)
        else:
            output = klayout_source(text)
    except OSError as error:
        raise SystemExit(f"{error.filename}: {error.strerror}")
    except NetlistError as error:
        raise SystemExit(f"netlist: {error}")
    print(output, end="")

