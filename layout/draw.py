from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "NWell": (31, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
VIA_SIZE = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42, "TopVia2": 0.9}
# the spacing of a via array larger than 3 x 3
VIA_SPACE = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29, "TopVia1": 0.42, "TopVia2": 1.06}
# enclosure by the metal below and the metal above
VIA_ENCLOSURE = {"Via1": (0.05, 0.05), "Via2": (0.05, 0.05), "Via3": (0.05, 0.05),
                 "Via4": (0.05, 0.05), "TopVia1": (0.1, 0.42), "TopVia2": (0.5, 0.5)}


class Canvas:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def place(self, pcell, params, x, y):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"PCell {pcell} did not build with {params}")
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        return cell

    def shapes_of(self, cell, layer):
        boxes = set()
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if (info.layer, info.datatype) == LAYERS[layer]:
                iterator = cell.begin_shapes_rec(index)
                while not iterator.at_end():
                    box = iterator.shape().dbbox().transformed(iterator.dtrans())
                    boxes.add((round(box.left, 3), round(box.bottom, 3),
                               round(box.right, 3), round(box.top, 3)))
                    iterator.next()
        return sorted(boxes)

    def via_array(self, via, x1, y1, x2, y2):
        """Vias filling a rectangle of the metal below, with the enclosures of both metals."""
        size, space = VIA_SIZE[via], VIA_SPACE[via]
        enclosure = max(VIA_ENCLOSURE[via])
        left, right = min(x1, x2) + enclosure, max(x1, x2) - enclosure
        bottom, top = min(y1, y2) + enclosure, max(y1, y2) - enclosure
        columns = max(1, int((right - left + space) // (size + space)))
        rows = max(1, int((top - bottom + space) // (size + space)))
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        x0 = round((left + right - width) / 2, 3)
        y0 = round((bottom + top - height) / 2, 3)
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * (size + space)
                y = y0 + row * (size + space)
                self.box(via, x, y, x + size, y + size)

    def stack(self, low, high, x1, y1, x2, y2):
        """Metals from low to high over one rectangle, with via arrays between them."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last + 1):
            self.box(METALS[level], x1, y1, x2, y2)
        for level in range(first, last):
            self.via_array(VIAS[level], x1, y1, x2, y2)

    def label(self, layer, text, x, y, x1, y1, x2, y2):
        """Port label and pin shape on a metal of the top cell."""
        number, _ = LAYERS[layer]
        self.top.shapes(self.layout.layer(number, 2)).insert(pya.DBox(x1, y1, x2, y2))
        self.top.shapes(self.layout.layer(number, 25)).insert(pya.DText(text, x, y))

    def write(self):
        OUT.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(OUT / f"{self.top.name}.gds"))


class Mos:
    """A multi-finger PCell transistor and the positions of its stripes and gates."""

    def __init__(self, canvas, kind, width, fingers, x, y, length=0.13):
        # checked in whole nanometres, because 2.2 * 100 is not whole in floating point
        finger_nm = round(width * 1000 / fingers, 6)
        if finger_nm != round(finger_nm) or round(finger_nm) % 10 or finger_nm < 300:
            raise SystemExit(f"{kind} finger of {finger_nm} nm: not a multiple of 10 nm or under 0.3 um")
        finger = round(finger_nm) / 1000
        cell = canvas.place(kind, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": fingers}, x, y)
        self.canvas = canvas
        self.stripes = canvas.shapes_of(cell, "Metal1")
        self.gates = canvas.shapes_of(cell, "GatPoly")
        self.bottom, self.top = y, y + finger
        self.left = x
        self.right = x + fingers * (length + 0.38) + 0.3
        self.x = x
        if len(self.stripes) != fingers + 1 or len(self.gates) != fingers:
            raise SystemExit(f"{kind} {width}/{fingers}: unexpected PCell geometry")

    def centre(self, index):
        left, _, right, _ = self.stripes[index]
        return self.x + (left + right) / 2

    def gate_centre(self, index):
        left, _, right, _ = self.gates[index]
        return self.x + (left + right) / 2

    def sources(self):
        return [self.centre(index) for index in range(0, len(self.stripes), 2)]

    def drains(self):
        return [self.centre(index) for index in range(1, len(self.stripes), 2)]

    def gate_strap(self, above):
        """Poly bar joining the gates beyond one end of the diffusion, contacted to a Metal1 bar."""
        canvas = self.canvas
        first, last = self.gate_centre(0), self.gate_centre(len(self.gates) - 1)
        if above:
            low, high = self.top + 0.18, self.top + 0.60
        else:
            low, high = self.bottom - 0.60, self.bottom - 0.18
        canvas.box("GatPoly", first - 0.15, low, last + 0.15, high)
        middle = (low + high) / 2
        for index in range(len(self.gates)):
            centre = self.gate_centre(index)
            canvas.box("Cont", centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
        canvas.box("Metal1", first - 0.13, middle - 0.13, last + 0.13, middle + 0.13)
        return first - 0.13, middle - 0.13, last + 0.13, middle + 0.13

    def widen(self):
        """Stripes 0.21 um wide, so that a Via1 has its Metal1 enclosure."""
        for index in range(len(self.stripes)):
            centre = self.centre(index)
            self.canvas.box("Metal1", centre - 0.105, self.bottom, centre + 0.105, self.top)


def drop(canvas, x, y_from, track):
    """Metal1 line from a stripe end to a Metal2 track, with one via on the track."""
    canvas.box("Metal1", x - 0.105, min(y_from, track - 0.15), x + 0.105, max(y_from, track + 0.15))
    canvas.box("Via1", x - 0.095, track - 0.095, x + 0.095, track + 0.095)


def track(canvas, y, x1, x2):
    canvas.box("Metal2", x1, y - 0.2, x2, y + 0.2)


def gate_bar(canvas, mos, gates, net, above):
    """Poly bar beyond one end of the diffusion, reaching only the gates of one net."""
    chosen = [mos.gate_centre(index) for index, name in enumerate(gates) if name == net]
    if above:
        extension, bar = (mos.top + 0.17, mos.top + 0.38), (mos.top + 0.37, mos.top + 0.79)
    else:
        extension, bar = (mos.bottom - 0.38, mos.bottom - 0.17), (mos.bottom - 0.79, mos.bottom - 0.37)
    middle = (bar[0] + bar[1]) / 2
    for centre in chosen:
        canvas.box("GatPoly", centre - 0.065, extension[0], centre + 0.065, extension[1])
        canvas.box("Cont", centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
    canvas.box("GatPoly", chosen[0] - 0.15, bar[0], chosen[-1] + 0.15, bar[1])
    canvas.box("Metal1", chosen[0] - 0.13, middle - 0.13, chosen[-1] + 0.13, middle + 0.13)
    return middle, chosen[0]


def place_cmim(canvas, side, x, y):
    """A cmim and its top plate on TopMetal1, whose inset from the MIM depends on the size."""
    cell = canvas.place("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)
    left, bottom, right, top = canvas.shapes_of(cell, "TopMetal1")[0]
    return x + left, y + bottom, x + right, y + top


def cascode_pattern(gain_fingers, cascode_fingers):
    """Stripe nets and gate nets along one diffusion shared by M2 and M2c.

    Every other stripe is D, between one finger of each transistor, so no current runs
    along D. The stripes between are VSS (M2 on both sides) or T (M2c on both sides),
    spread evenly, and an end stripe of VSS or T makes an odd finger count.
    """
    ends = {(0, 0): ("VSS", "VSS"), (0, 1): (None, "T"), (1, 0): (None, "VSS"), (1, 1): ("VSS", "T")}
    left, right = ends[gain_fingers % 2, cascode_fingers % 2]
    inner_gain = (gain_fingers - [left, right].count("VSS")) // 2
    inner_cascode = (cascode_fingers - [left, right].count("T")) // 2
    total = inner_gain + inner_cascode
    stripes = ([left] if left else []) + ["D"]
    for index in range(total):
        gain = (index + 1) * inner_gain // total > index * inner_gain // total
        stripes += ["VSS" if gain else "T", "D"]
    if right:
        stripes.append(right)
    gates = ["G" if "VSS" in pair else "VC2" for pair in zip(stripes, stripes[1:])]
    if gates.count("G") != gain_fingers or gates.count("VC2") != cascode_fingers:
        raise SystemExit(f"no shared diffusion for {gain_fingers} and {cascode_fingers} fingers")
    return stripes, gates


def cascode_pair(canvas, gain, cascode, names, x=0.0):
    """A gain device and its cascode on one diffusion, strapped by net, with both gate bars.

    gain and cascode are (total width, fingers), and x is the left end of the diffusion.
    names maps cascode_pattern's nets (VSS, D, T, G, VC2) to the stage's own. Returns the
    device, the strap bands by net and the middles of the gain and cascode gate bars, with
    the first gain gate's centre.
    """
    (gain_width, gain_fingers), (cascode_width, cascode_fingers) = gain, cascode
    finger = gain_width / gain_fingers
    if cascode_width / cascode_fingers != finger:
        raise SystemExit("the two devices share one diffusion, so their fingers must be equally wide")
    pattern, gate_pattern = cascode_pattern(gain_fingers, cascode_fingers)
    stripes = [names[net] for net in pattern]
    gates = [names[net] for net in gate_pattern]
    source, middle_net, drain = names["VSS"], names["D"], names["T"]

    pair = Mos(canvas, "nmos", finger * len(gates), len(gates), x, 0.0)
    # The middle net carries no current along the pair, so its strap is one via high and
    # kept away from the drain.
    middle = finger / 2
    bands = {source: (0.2, middle - 0.7), middle_net: (middle - 0.2, middle + 0.2),
             drain: (middle + 0.7, finger - 0.2)}
    for net, (low, high) in bands.items():
        canvas.box("Metal2", pair.left, low, pair.right, high)
    for index, net in enumerate(stripes):
        low, high = bands[net]
        centre = pair.centre(index)
        canvas.box("Metal1", centre - 0.105, low - 0.05, centre + 0.105, high + 0.05)
        canvas.via_array("Via1", centre - 0.105, low, centre + 0.105, high)
    for net in (source, drain):
        low, high = bands[net]
        canvas.box("Metal3", pair.left, low, pair.right, high)
        canvas.via_array("Via2", pair.left, low, pair.right, high)
    gate_y, gate_start = gate_bar(canvas, pair, gates, names["G"], above=False)
    cascode_y, _ = gate_bar(canvas, pair, gates, names["VC2"], above=True)
    return pair, bands, (gate_y, gate_start), cascode_y
