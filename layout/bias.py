import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))

from draw import Canvas, Mos, drop, gate_bar  # noqa: E402

# DEVICE SIZES
# Transistors: width in um, fingers and, where it is not 0.13, length in um, as in ip/bias.sp.
# A mirror unit is one pair of fingers on a shared drain stripe.
BIAS = {
    "reference": (4.0, 4, 1.0),        # N0 and N1, each split in two pairs
    "unit": (8.0, 2, 1.0),             # one pMOS mirror unit
    "units": {"P0": 1, "P1": 1, "P2": 4, "P4": 1, "P5": 1, "P6": 1},
    "replica1": (3.0, 1),              # R1c and R1
    "replica2": (24.0, 6),             # R2c and R2
    "degeneration": (2.2, 1),          # R2d
    "diode1": (2.0, 1),                # K1
    "diode2": (1.0, 1),                # K2 and K3
    "enable_n": (0.5, 1),              # Ei
    "enable_p": (1.0, 1),              # Ep
    "off": (1.0, 1),                   # O1 to O8
    # rppd: width, length of each stripe and bends, as written in ip/bias.sp
    "K1a": (0.5, 2.0, 0),
    "K1r": (0.5, 7.64, 1),
    "K2r": (0.5, 13.14, 1),
    "K3r": (0.5, 13.14, 1),
    "Dr": (0.5, 5.64, 1),
}
DRAINS = {"P0": "P", "P1": "VG1", "P2": "VG2", "P4": "VC2", "P5": "VDB", "P6": "VC2R"}

PITCH = 0.8   # track pitch
GAP = 0.8     # space between devices in a row

# CHANNELS, TRACK ORDER FROM THE BOTTOM
CHANNELS = {
    "ptop": ["EN", "P"],
    "pmid": ["ENB", "VDB", "VC2", "VG2", "VG1", "P", "VDD", "VC2R"],
    "nmid": ["K3", "VSS", "IREF", "P", "VG1", "Y1", "VG2", "Y2", "Q2", "K1", "K2", "ENB", "VC1",
             "VC2", "VDB", "VC2R"],
    "nbot": ["ENB", "EN", "K3", "K2", "K1", "VC2R", "VG2", "VC1", "VG1", "IREF"],
    "res": ["VSS", "VDB", "K3", "VC2R", "K2", "VC2", "K1", "VC1", "VDD"],
}

# PINS
# Channel and centre in um of each port, where layout/top.py reaches it. The net's track is
# drawn out to the pin, so devices may move along their row without moving it.
PINS = {
    "VDD": ("pmid", 0.5, 53.74), "VSS": ("nmid", 0.5, 36.54), "IREF": ("nmid", 4.51, 37.34),
    "EN": ("ptop", 27.945, 60.54), "VG1": ("nmid", 16.65, 38.94), "VC1": ("nmid", 36.75, 45.34),
    "VG2": ("nmid", 20.38, 40.54), "VC2": ("nmid", 37.77, 46.14), "VDB": ("nmid", 38.87, 46.94),
}


class Channel:
    """Metal2 tracks, one per net, collecting the x of every via that lands on them."""

    def __init__(self, nets, bottom):
        self.rows = {net: bottom + index * PITCH for index, net in enumerate(nets)}
        self.points = {net: [] for net in nets}
        self.top = bottom + (len(nets) - 1) * PITCH

    def land(self, net, x):
        self.points[net].append(x)
        return self.rows[net]


def mirror_order():
    """Pairs of the pMOS mirror: P2 split about the centre, P1 and P0 in the middle, and the
    two cascode gate sources P6 and P4 side by side."""
    units = BIAS["units"]
    if any(units[name] != 1 for name in ("P0", "P1", "P4", "P5", "P6")):
        raise SystemExit("the mirror order holds one unit of P0, P1, P4, P5 and P6")
    left = units["P2"] // 2
    right = units["P2"] - left
    return ["P6", "P4"] + ["P2"] * left + ["P1", "P0"] + ["P2"] * right + ["P5"]


def alternate(first, second, fingers):
    """Stripe nets of a device whose fingers alternate between two nets."""
    return [first if index % 2 == 0 else second for index in range(fingers + 1)]


def switches():
    """The nMOS right of the reference mirror: size, stripe nets and gate net."""
    off_width, _ = BIAS["off"]
    return [
        (BIAS["replica1"], alternate("VG1", "Y1", BIAS["replica1"][1]), "VC1"),           # R1c
        (BIAS["replica1"], alternate("VSS", "Y1", BIAS["replica1"][1]), "VG1"),           # R1
        (BIAS["replica2"], alternate("Y2", "VG2", BIAS["replica2"][1]), "VC2R"),          # R2c
        (BIAS["replica2"], alternate("Q2", "Y2", BIAS["replica2"][1]), "VG2"),            # R2
        (BIAS["degeneration"], alternate("VSS", "Q2", BIAS["degeneration"][1]), "VC2R"),  # R2d
        (BIAS["diode1"], alternate("VSS", "K1", BIAS["diode1"][1]), "K1"),
        (BIAS["diode2"], alternate("VSS", "K2", BIAS["diode2"][1]), "K2"),
        (BIAS["diode2"], alternate("VSS", "K3", BIAS["diode2"][1]), "K3"),
        (BIAS["enable_n"], alternate("VSS", "ENB", BIAS["enable_n"][1]), "EN"),
        # O1 to O6 in pairs on a shared VSS stripe, O8 alone
        ((2 * off_width, 2), ["VG1", "VSS", "VG2"], "ENB"),
        ((2 * off_width, 2), ["VC1", "VSS", "VC2"], "ENB"),
        ((2 * off_width, 2), ["VDB", "VSS", "IREF"], "ENB"),
        ((off_width, 1), ["VSS", "VC2R"], "ENB"),
    ]


def pair_row(drains, rail):
    """Stripe and gate nets of a row of drain-sharing pairs with a dummy finger at each end."""
    stripes = [rail, rail]
    for drain in drains:
        stripes += [drain, rail]
    stripes.append(rail)
    gates = ["DUMMY"] + ["G"] * (2 * len(drains)) + ["DUMMY"]
    return stripes, gates


def tie_dummies(canvas, mos, gates, length, below):
    """Contact each dummy gate on the stripe side and join it to its two rail stripes."""
    for index, name in enumerate(gates):
        if name != "DUMMY":
            continue
        centre = mos.gate_centre(index)
        if below:
            low, high = mos.bottom - 0.60, mos.bottom - 0.18
        else:
            low, high = mos.top + 0.18, mos.top + 0.60
        middle = (low + high) / 2
        half = max(length, 0.3) / 2
        canvas.box("GatPoly", centre - half, low, centre + half, high)
        canvas.box("Cont", centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
        canvas.box("Metal1", mos.centre(index) - 0.105, middle - 0.13, mos.centre(index + 1) + 0.105,
                   middle + 0.13)


def device(canvas, kind, width, fingers, length, x, edge, stripes, gate, stripe_channel, gate_channel):
    """A transistor with its stripes dropped to one channel and its gates strapped to another.

    nMOS hang below edge with stripes up and gates down; pMOS stand on edge the other way.
    """
    if len(stripes) != fingers + 1:
        raise SystemExit(f"{kind} {width}/{fingers}: {len(stripes)} stripe nets")
    finger = round(width / fingers, 3)
    bottom = edge - finger if kind == "nmos" else edge
    mos = Mos(canvas, kind, round(finger * fingers, 3), fingers, x, bottom, length)
    mos.widen()
    stripe_end = mos.top if kind == "nmos" else mos.bottom
    for index, net in enumerate(stripes):
        centre = mos.centre(index)
        drop(canvas, centre, stripe_end, stripe_channel.land(net, centre))
    gates_above = kind == "pmos"
    if isinstance(gate, tuple):
        net, names = gate
        middle, first = gate_bar(canvas, mos, names, "G", above=gates_above)
        tie_dummies(canvas, mos, names, length, below=gates_above)
    else:
        net = gate
        _, low, _, high = mos.gate_strap(above=gates_above)
        middle, first = (low + high) / 2, mos.gate_centre(0)
    drop(canvas, first, middle, gate_channel.land(net, first))
    return mos


def place_resistor(canvas, name, x, y, turned):
    """An rppd with its two terminals facing down; a short one lies on its side."""
    width, length, bends = BIAS[name]
    if not turned and bends % 2 == 0:
        raise SystemExit(f"{name}: an even bend count puts a terminal at the far end")
    params = {"w": f"{width}u", "l": f"{length}u", "b": bends}
    cell = canvas.layout.create_cell("rppd", "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"rppd did not build with {params}")
    rotation = pya.DTrans.R90 if turned else pya.DTrans.R0
    transform = pya.DTrans(rotation, pya.DVector(x, y))
    canvas.top.insert(pya.DCellInstArray(cell.cell_index(), transform))
    terminals = []
    for left, bottom, right, top in canvas.shapes_of(cell, "Metal1"):
        box = transform * pya.DBox(left, bottom, right, top)
        terminals.append(box)
    if len(terminals) != 2:
        raise SystemExit(f"{name}: expected two terminals, found {len(terminals)}")
    return sorted(terminals, key=lambda box: box.left), transform * cell.dbbox()


def draw_bias():
    canvas = Canvas("bias")
    width, fingers, length = BIAS["unit"]
    unit_finger = width / fingers
    ref_width, ref_fingers, ref_length = BIAS["reference"]
    ref_finger = ref_width / ref_fingers
    if fingers != 2 or ref_fingers % 2:
        raise SystemExit("a mirror unit is one pair of fingers, and N0 and N1 whole pairs")

    # VERTICAL PLAN
    # The first track of nmid and the last of pmid run 0.2 um clear of the device edges, so that
    # both channels fit between the rows with the pins at the heights the top cell reaches.
    res_channel = Channel(CHANNELS["res"], 0.0)
    resistor_base = res_channel.top + 1.0
    longest = max(BIAS[name][1] for name in ("K1r", "K2r", "K3r", "Dr"))
    nbot = Channel(CHANNELS["nbot"], resistor_base + longest + 2.0)
    tallest_n = max([ref_finger] + [size[0] / size[1] for size, _, _ in switches()])
    tallest_p = max(unit_finger, BIAS["off"][0], BIAS["enable_p"][0] / BIAS["enable_p"][1], 3.0)
    n_edge = nbot.top + 0.8 + tallest_n + 0.8
    nmid = Channel(CHANNELS["nmid"], n_edge + 0.4)
    pmid = Channel(CHANNELS["pmid"], nmid.top + 1.2)
    p_edge = pmid.top + 0.4
    ptop = Channel(CHANNELS["ptop"], p_edge + tallest_p + 1.6)

    # PMOS ROW: MIRROR BETWEEN DUMMIES, THEN THE OFF SWITCH AND THE ENABLE INVERTER
    x = 0.0
    canvas.place("ntap1", {"w": "1u", "l": "3u"}, x, p_edge)
    drop(canvas, x + 0.5, p_edge + 0.2, pmid.land("VDD", x + 0.5))
    well_left = x - 0.24
    x += 1.6
    order = mirror_order()
    stripes, gates = pair_row([DRAINS[name] for name in order], "VDD")
    mirror = device(canvas, "pmos", unit_finger * len(gates), len(gates), length, x, p_edge,
                    stripes, ("P", gates), pmid, ptop)
    x = mirror.right + GAP
    off_width, _ = BIAS["off"]
    switch = device(canvas, "pmos", off_width, 1, 0.13, x, p_edge, ["P", "VDD"], "EN", pmid, ptop)
    x = switch.right + GAP
    enable_width, enable_fingers = BIAS["enable_p"]
    inverter = device(canvas, "pmos", enable_width, enable_fingers, 0.13, x, p_edge,
                      alternate("VDD", "ENB", enable_fingers), "EN", pmid, ptop)
    x = inverter.right + GAP
    canvas.place("ntap1", {"w": "1u", "l": "3u"}, x, p_edge)
    drop(canvas, x + 0.5, p_edge + 0.2, pmid.land("VDD", x + 0.5))
    well_right = x + 1.24
    canvas.box("NWell", well_left, p_edge - 0.31, well_right, p_edge + tallest_p + 0.31)

    # NMOS ROW: REFERENCE MIRROR, REPLICAS, CASCODE DIODES, ENABLE AND OFF SWITCHES
    x = 0.0
    canvas.place("ptap1", {"w": "1u", "l": "3u"}, x, n_edge - 3.0)
    drop(canvas, x + 0.5, n_edge - 0.2, nmid.land("VSS", x + 0.5))
    x += 1.6
    pairs = ref_fingers // 2
    drains = []
    for index in range(pairs):
        drains += ["IREF", "P"] if index % 2 == 0 else ["P", "IREF"]
    stripes, gates = pair_row(drains, "VSS")
    reference = device(canvas, "nmos", ref_finger * len(gates), len(gates), ref_length, x, n_edge,
                       stripes, ("IREF", gates), nmid, nbot)
    x = reference.right + GAP

    for (device_width, device_fingers), nets, gate in switches():
        mos = device(canvas, "nmos", device_width, device_fingers, 0.13, x, n_edge, nets, gate,
                     nmid, nbot)
        x = mos.right + GAP
    canvas.place("ptap1", {"w": "1u", "l": "3u"}, x, n_edge - 3.0)
    drop(canvas, x + 0.5, n_edge - 0.2, nmid.land("VSS", x + 0.5))
    row_right = max(x + 1.0, well_right) + GAP

    # RESISTORS, FOLDED WITH THEIR TERMINALS DOWN
    x = 2.0
    for name, nets in (("K1r", ("VC1", "K1")), ("K2r", ("VC2", "K2")), ("K3r", ("VC2R", "K3")),
                       ("Dr", ("VDB", "VSS"))):
        terminals, outline = place_resistor(canvas, name, x, resistor_base + 0.43, False)
        for box, net in zip(terminals, nets):
            centre = box.center().x
            drop(canvas, centre, box.bottom + 0.1, res_channel.land(net, centre))
        x = outline.right + 1.5
    # turned, the body of K1a runs left of its origin by its length and the 0.43 um head
    length_k1a = BIAS["K1a"][1]
    terminals, outline = place_resistor(canvas, "K1a", x + length_k1a + 0.63, resistor_base + 0.2, True)
    for box, net in zip(terminals, ("VC1", "VDD")):
        centre = box.center().x
        drop(canvas, centre, box.bottom + 0.1, res_channel.land(net, centre))
    # a substrate tie as tall as the longest resistor, which brings the middle of the nMOS row,
    # over 20 um from the row's own ties, within 16 um of a tie (LU.b)
    canvas.place("ptap1", {"w": "1u", "l": f"{longest:g}u"}, outline.right + 1.5, resistor_base)
    tie = outline.right + 2.0
    drop(canvas, tie, resistor_base + 0.2, res_channel.land("VSS", tie))

    # PINS ON THEIR TRACKS
    named = {"nmid": nmid, "pmid": pmid, "ptop": ptop}
    for net, (name, x, y) in PINS.items():
        if abs(named[name].rows[net] - y) > 0.001:
            raise SystemExit(f"{net} track at y {named[name].rows[net]:.3f}, its pin at {y}")
        named[name].land(net, x)

    # TRACKS AND RISERS
    # Every net that sits in two channels meets at its own Metal3 riser beside the rows, on
    # the side that leaves its tracks shorter.
    channels = [res_channel, nbot, nmid, pmid, ptop]
    nets = []
    for channel in channels:
        for net, points in channel.points.items():
            if points and net not in nets:
                nets.append(net)
    riser_x = {}
    left_column, right_column = well_left - GAP, row_right
    for net in nets:
        held = [channel for channel in channels if channel.points.get(net)]
        if len(held) < 2:
            continue
        to_left = sum(max(channel.points[net]) - left_column for channel in held)
        to_right = sum(right_column - min(channel.points[net]) for channel in held)
        if to_left < to_right:
            riser_x[net] = left_column
            left_column -= PITCH
        else:
            riser_x[net] = right_column
            right_column += PITCH
    for channel in channels:
        for net, points in channel.points.items():
            if not points:
                continue
            y = channel.rows[net]
            left, right = min(points) - 0.3, max(points) + 0.3
            if net in riser_x:
                left, right = min(left, riser_x[net] - 0.2), max(right, riser_x[net] + 0.2)
                canvas.via_array("Via2", riser_x[net] - 0.2, y - 0.2, riser_x[net] + 0.2, y + 0.2)
            canvas.box("Metal2", left, y - 0.2, right, y + 0.2)
    for net, x in riser_x.items():
        levels = [channel.rows[net] for channel in channels if channel.points.get(net)]
        canvas.box("Metal3", x - 0.2, min(levels) - 0.2, x + 0.2, max(levels) + 0.2)

    # PORTS
    for net, (_, x, y) in PINS.items():
        canvas.label("Metal2", net, x, y, x - 0.3, y - 0.2, x + 0.3, y + 0.2)
    return canvas


draw_bias().write()
