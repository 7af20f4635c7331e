import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
JUNCTION = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
         "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text, line_number):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"line {line_number}: '{text}' is not a number")
    number, suffix = match.groups()
    return float(number) * (SCALE[suffix.lower()] if suffix else 1.0)


def logical_lines(text):
    """Lines with SPICE continuations joined and end-of-line comments cut, with line numbers."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split(";", 1)[0]
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.rstrip()))
    return lines


def parse_mos(line, number):
    tokens = line.split()
    positional = [token for token in tokens if "=" not in token]
    params = dict(token.split("=", 1) for token in tokens if "=" in token)
    if len(positional) != 6 or positional[5] not in MOS_MODELS:
        raise NetlistError(f"line {number}: a transistor needs four nets and a model: {line}")
    for key in ("w", "l") + JUNCTION:
        if key not in params:
            raise NetlistError(f"line {number}: transistor without {key}: {line}")
    name, drain, gate, source, bulk, model = positional
    return {
        "name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk, "model": model,
        "w": value(params["w"], number), "l": value(params["l"], number),
        "junction": {key: value(params[key], number) for key in JUNCTION},
        "rest": {key: text for key, text in params.items()
                 if key not in ("w", "l", "ng", "m") + JUNCTION},
        "m": value(params.get("m", "1"), number),
    }


def is_mos(line):
    tokens = [token for token in line.split() if "=" not in token]
    return line[:1] in "Xx" and len(tokens) >= 2 and tokens[-1] in MOS_MODELS


def check_other(line, number):
    """Lines kept as they are must still be SPICE that a simulator reads."""
    stripped = line.strip()
    if not stripped or stripped.startswith("*"):
        return
    keyword = stripped.split()[0].lower()
    if keyword in (".subckt", ".ends", ".end"):
        return
    tokens = stripped.split()
    if keyword[0] in "cr":
        if len(tokens) < 4:
            raise NetlistError(f"line {number}: element with too few fields: {line}")
        value(tokens[3], number)
        return
    if keyword[0] == "x" and len(tokens) >= 3:
        return
    raise NetlistError(f"line {number}: not a line of an extracted netlist: {line}")


def schematic_names(text):
    """Transistor names of a schematic by model, gate, bulk and channel nets, where unique."""
    names, seen = {}, set()
    for number, line in logical_lines(text):
        if not is_mos(line):
            continue
        tokens = [token for token in line.split() if "=" not in token]
        if len(tokens) != 6:
            raise NetlistError(f"schematic line {number}: a transistor needs four nets and a model: {line}")
        name, drain, gate, source, bulk, model = (token.lower() for token in tokens)
        key = (model, gate, bulk, frozenset((drain, source)))
        if key in seen:
            names.pop(key, None)
        else:
            names[key] = tokens[0]
        seen.add(key)
    return names


def join(text, names=None):
    """Magic's netlist with the fingers of each transistor joined into one device with ng.

    A joined device takes the name of the schematic's transistor on the same nets, so that
    probes such as @n.x1.xout.xm2.nsg13_lv_nmos[gm] reach it.
    """
    groups = {}
    order = []
    output = []
    for number, line in logical_lines(text):
        if is_mos(line):
            finger = parse_mos(line, number)
            if finger["m"] != 1:
                raise NetlistError(f"line {number}: m is not 1 in an extracted transistor: {line}")
            key = (finger["model"], finger["gate"], finger["bulk"],
                   frozenset((finger["drain"], finger["source"])), round(finger["l"], 12))
            if key not in groups:
                groups[key] = []
                order.append(key)
                output.append(key)
            groups[key].append(finger)
        else:
            check_other(line, number)
            output.append(line)
    if not order:
        raise NetlistError("no transistor found")

    joined = {}
    for key in order:
        fingers = groups[key]
        first = fingers[0]
        wanted = (first["model"].lower(), first["gate"].lower(), first["bulk"].lower(),
                  frozenset((first["drain"].lower(), first["source"].lower())))
        joined[key] = device_line(fingers, (names or {}).get(wanted, first["name"]))
    lines = [joined[item] if isinstance(item, tuple) else item for item in output]
    return "* fingers joined by layout/join_fingers.py\n" + "\n".join(lines) + "\n"


def device_line(fingers, name):
    first = fingers[0]
    drain, source = first["drain"], first["source"]
    # junction areas and perimeters follow the net that each finger's side sits on
    area = {}
    for finger in fingers:
        for side, area_key, perimeter_key in (("drain", "ad", "pd"), ("source", "as", "ps")):
            totals = area.setdefault(finger[side], {"area": 0.0, "perimeter": 0.0})
            totals["area"] += finger["junction"][area_key]
            totals["perimeter"] += finger["junction"][perimeter_key]
    if drain == source:
        shared = area[drain]
        ad, pd = shared["area"] / 2, shared["perimeter"] / 2
        as_, ps = ad, pd
    else:
        ad, pd = area[drain]["area"], area[drain]["perimeter"]
        as_, ps = area[source]["area"], area[source]["perimeter"]
    width = sum(finger["w"] for finger in fingers)
    # Magic writes pre_layout=0, which drops the kit's estimate of the gate-to-contact
    # capacitance, but its extraction holds about a twentieth of it. The kit's estimate stays.
    rest = dict(first["rest"], pre_layout="1")
    rest = " ".join(f"{key}={text}" for key, text in rest.items())
    return (f"{name} {drain} {first['gate']} {source} {first['bulk']} {first['model']} "
            f"w={width:.6g} l={first['l']:.6g} ng={len(fingers)} ad={ad:.6g} as={as_:.6g} "
            f"pd={pd:.6g} ps={ps:.6g} {rest}").rstrip()


def main(arguments):
    if len(arguments) != 3:
        sys.exit("usage: join_fingers.py MAGIC_NETLIST SCHEMATIC OUTPUT")
    source, schematic, target = (Path(argument) for argument in arguments)
    for path in (source, schematic):
        if not path.is_file():
            sys.exit(f"{path} is missing")
    try:
        text = join(source.read_text(), schematic_names(schematic.read_text()))
    except NetlistError as error:
        sys.exit(f"{source}: {error}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)


if __name__ == "__main__":
    main(sys.argv[1:])
