import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from draw import Canvas, Mos, drop, track  # noqa: E402

# DEVICE SIZES
# kind, total width and length in um, fingers, as in ip/comparator.sp
SIZES = {
    "XCKP": ("pmos", 8.0, 0.13, 4), "XCKN": ("nmos", 4.0, 0.13, 2),
    "XMT": ("pmos", 4.0, 0.7, 4),
    "XM1": ("pmos", 60.0, 1.5, 12), "XM2": ("pmos", 60.0, 1.5, 12),
    "XM3": ("pmos", 16.0, 0.2, 4), "XM4": ("pmos", 16.0, 0.2, 4),
    "XM5": ("nmos", 8.0, 1.0, 2), "XM6": ("nmos", 8.0, 1.0, 2),
    "XP1": ("nmos", 1.0, 1.0, 1), "XP2": ("nmos", 1.0, 1.0, 1),
    "XP3": ("nmos", 0.5, 0.13, 1), "XP4": ("nmos", 0.5, 0.13, 1),
    "XP5": ("nmos", 0.5, 0.13, 1),
    "XIAP": ("pmos", 4.0, 0.26, 2), "XIAN": ("nmos", 0.6, 0.13, 1),
    "XIBP": ("pmos", 4.0, 0.26, 2), "XIBN": ("nmos", 0.6, 0.13, 1),
    "XSP1": ("pmos", 1.0, 0.13, 1), "XSP2": ("pmos", 1.0, 0.13, 1),
    "XSN1": ("nmos", 1.0, 0.13, 1), "XSN2": ("nmos", 1.0, 0.13, 1),
    "XRP1": ("pmos", 1.0, 0.13, 1), "XRP2": ("pmos", 1.0, 0.13, 1),
    "XRN1": ("nmos", 1.0, 0.13, 1), "XRN2": ("nmos", 1.0, 0.13, 1),
    "XOP": ("pmos", 2.0, 0.13, 1), "XON": ("nmos", 1.0, 0.13, 1),
}
# The pair and the tail are drawn in two halves each, so the pair forms ABBA and
# the tail sits at both ends of the row. LVS merges the halves again.
HALVES = {"XM1": 6, "XM2": 6, "XMT": 2}
GAP = 0.8          # between the instances of the pair row
PITCH = 0.8        # Metal2 tracks
EDGE = 0.25        # track beyond its last via


def extent(name, fingers=None):
    _, _, length, count = SIZES[name]
    return (fingers or count) * (length + 0.38) + 0.3


def finger(name):
    """Finger width of a device, or of one half of a device drawn in halves."""
    _, width, _, count = SIZES[name]
    if name in HALVES:
        return round(width / 2 / HALVES[name], 3)
    return round(width / count, 3)


class Wiring:
    """Metal2 tracks collected from their vias, and Metal3 risers between tracks of one net."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.points = {}

    def tap(self, net, y, x):
        self.points.setdefault((net, round(y, 3)), []).append(x)

    def stripe(self, mos, index, net, y):
        x = mos.centre(index)
        drop(self.canvas, x, mos.bottom if y < mos.bottom else mos.top, y)
        self.tap(net, y, x)

    def stripes(self, mos, nets, levels):
        for index, net in enumerate(nets):
            self.stripe(mos, index, net, levels[net])

    def gate(self, strap, net, y, reach=None):
        """Drop from a gate strap to its track, and on to reach without a via if given."""
        x = round((strap[0] + strap[2]) / 2, 3)
        drop(self.canvas, x, (strap[1] + strap[3]) / 2, y)
        if reach is not None:
            self.canvas.box("Metal1", x - 0.105, min(y, reach) - 0.15, x + 0.105, max(y, reach) + 0.15)
        self.tap(net, y, x)
        return x

    def riser(self, net, x, levels, span=None, pads=()):
        """Metal3 riser; a level in pads gets a Metal2 pad of its own instead of a track."""
        low, high = span or (min(levels), max(levels))
        self.canvas.box("Metal3", x - 0.2, low - 0.2, x + 0.2, high + 0.2)
        for y in levels:
            self.canvas.box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            if y in pads:
                self.canvas.box("Metal2", x - 0.25, y - 0.2, x + 0.25, y + 0.2)
            else:
                self.tap(net, y, x)

    def finish(self):
        for (net, y), xs in self.points.items():
            track(self.canvas, y, min(xs) - EDGE, max(xs) + EDGE)


def device(canvas, name, x, top=None, bottom=None, fingers=None):
    kind, width, length, count = SIZES[name]
    fingers = fingers or HALVES.get(name, count)
    height = finger(name)
    y = bottom if bottom is not None else top - height
    mos = Mos(canvas, kind, round(height * fingers, 3), fingers, x, y, length)
    mos.widen()
    return mos


def mirrored(canvas, left, right, inner, top):
    """Two devices placed mirror-wise about x = 0, inner um from the axis."""
    width = extent(left)
    return (device(canvas, left, -inner - width, top=top), device(canvas, right, inner, top=top))


def tie_dummy(canvas, mos):
    """Stripes and gate of a dummy joined above the diffusion; returns the join."""
    strap = mos.gate_strap(above=True)
    left, right = mos.centre(0), mos.centre(len(mos.stripes) - 1)
    for x in (left, right):
        canvas.box("Metal1", x - 0.105, mos.top, x + 0.105, strap[3])
    canvas.box("Metal1", left - 0.105, strap[1], right + 0.105, strap[3])
    return left, strap


# INPUT PAIR AND TAIL
def draw_pair(canvas, wiring):
    fingers = HALVES["XM1"]
    width = extent("XM1", fingers)
    height = finger("XM1")
    bands = {"X": (0.3, 1.1), "S": (height / 2 - 0.4, height / 2 + 0.4), "Y": (height - 1.1, height - 0.3)}
    # Every line above the row has its mirror below it, so VA and VB see the same wiring
    levels = {"VA": -1.3, "VB": height + 1.3, "VDD": height + 2.2, "shield": -2.2}

    # ABBA: XM1 outside, XM2 inside, one dummy at each end
    places = [("XM1", -1.5 * GAP - 2 * width), ("XM2", -0.5 * GAP - width),
              ("XM2", 0.5 * GAP), ("XM1", 1.5 * GAP + width)]
    halves = []
    for name, x in places:
        mos = device(canvas, name, x, bottom=0.0, fingers=fingers)
        drain, gate = ("X", "VA") if name == "XM1" else ("Y", "VB")
        nets = ["S" if index % 2 == 0 else drain for index in range(len(mos.stripes))]
        for index, net in enumerate(nets):
            low, high = bands[net]
            centre = mos.centre(index)
            canvas.via_array("Via1", centre - 0.105, low, centre + 0.105, high)
        strap = mos.gate_strap(above=(gate == "VB"))
        wiring.gate(strap, gate, levels[gate])
        halves.append(mos)
    left_edge, right_edge = halves[0].centre(0), halves[-1].centre(len(halves[-1].stripes) - 1)
    # VA and VB run the same length, so the two inputs see the same wiring
    for gate in ("VA", "VB"):
        for x in (halves[0].gate_centre(0), halves[-1].gate_centre(fingers - 1)):
            wiring.tap(gate, levels[gate], x)

    dummy_width = extent("XM1", 1)
    outer = 2.5 * GAP + 2 * width
    dummies = [device(canvas, "XM1", x, bottom=0.0, fingers=1) for x in (-outer - dummy_width, outer)]
    for mos in dummies:
        x, strap = tie_dummy(canvas, mos)
        drop(canvas, x, strap[3], levels["VDD"])
        wiring.tap("VDD", levels["VDD"], x)

    # tail halves beyond the dummies, gates on CKB
    tail_fingers = HALVES["XMT"]
    tail_width = extent("XMT", tail_fingers)
    tail_height = finger("XMT")
    tail_outer = outer + dummy_width + GAP
    tails, ckb = [], []
    for x in (-tail_outer - tail_width, tail_outer):
        mos = device(canvas, "XMT", x, bottom=(height - tail_height) / 2, fingers=tail_fingers)
        for index in range(len(mos.stripes)):
            centre = mos.centre(index)
            if index % 2:
                canvas.via_array("Via1", centre - 0.105, bands["S"][0], centre + 0.105, bands["S"][1])
            else:
                drop(canvas, centre, mos.top, levels["VDD"])
                wiring.tap("VDD", levels["VDD"], centre)
        strap = mos.gate_strap(above=False)
        ckb.append(((strap[0] + strap[2]) / 2, (strap[1] + strap[3]) / 2))
        tails.append(mos)
    s_left, s_right = tails[0].centre(1), tails[1].centre(len(tails[1].stripes) - 2)

    for net, (low, high) in bands.items():
        if net == "S":
            canvas.box("Metal2", s_left - 0.2, low, s_right + 0.2, high)
        else:
            canvas.box("Metal2", left_edge - 0.2, low, right_edge + 0.2, high)

    # WELL AND TIES
    ties = []
    for x in (tails[0].left - 1.0 - 1.0, tails[1].right + 1.0):
        canvas.place("ntap1", {"w": "1u", "l": "3u"}, x, (height - 3.0) / 2)
        drop(canvas, x + 0.5, (height + 3.0) / 2 - 0.2, levels["VDD"])
        wiring.tap("VDD", levels["VDD"], x + 0.5)
        ties.append(x)
    well = (ties[0] - 0.5, levels["shield"] - 0.5, ties[1] + 1.5, levels["VDD"] + 0.5)
    canvas.box("NWell", *well)
    return {"bands": bands, "levels": levels, "ckb": ckb, "edge": ties[1] + 1.5, "well": well}


def main():
    canvas = Canvas("comparator")
    wiring = Wiring(canvas)
    pair = draw_pair(canvas, wiring)
    bands, levels = pair["bands"], pair["levels"]

    # LATCH PMOS ROW
    # Gate tracks run above the row, between two VDD tracks as below the nmos row.
    shield = levels["shield"]
    upper = {"OB": shield - PITCH, "OA": shield - 2 * PITCH, "floor": shield - 3 * PITCH}
    latch_top = upper["floor"] - 1.0
    m3, m4 = mirrored(canvas, "XM3", "XM4", 1.6, latch_top)
    ia, ib = mirrored(canvas, "XIAP", "XIBP", 1.6 + extent("XM3") + 0.94, latch_top)
    latch_bottom = min(m3.bottom, ia.bottom)
    middle = {}
    for index, net in enumerate(["VDD", "ANBN", "XYp", "OAOBp", "OAOBn", "XYn", "ANBNn", "VSS"]):
        middle[net] = round(latch_bottom - 0.8 - index * PITCH, 3)
    p = {"VDD": middle["VDD"], "AN": middle["ANBN"], "BN": middle["ANBN"], "X": middle["XYp"],
         "Y": middle["XYp"], "OA": middle["OAOBp"], "OB": middle["OAOBp"]}
    wiring.stripes(m3, ["X", "OA", "X", "OA", "X"], p)
    wiring.stripes(m4, ["Y", "OB", "Y", "OB", "Y"], p)
    wiring.stripes(ia, ["VDD", "AN", "VDD"], p)
    wiring.stripes(ib, ["VDD", "BN", "VDD"], p)
    # The drops to OA run on to the OB track, so both nets have drops of one length
    for mos, net in ((m3, "OB"), (m4, "OA"), (ia, "OA"), (ib, "OB")):
        wiring.gate(mos.gate_strap(above=True), net, upper[net], upper["OB"])
    latch_well = ib.right + 1.2
    for x in (-latch_well - 1.0, latch_well):
        canvas.place("ntap1", {"w": "1u", "l": "3u"}, x, latch_top - 3.0)
        drop(canvas, x + 0.5, latch_top - 2.8, middle["VDD"])
        wiring.tap("VDD", middle["VDD"], x + 0.5)
    canvas.box("NWell", -latch_well - 1.24, latch_bottom - 0.5, latch_well + 1.24, pair["well"][1] + 0.1)

    # LATCH NMOS ROW
    n = {"VSS": middle["VSS"], "AN": middle["ANBNn"], "BN": middle["ANBNn"], "X": middle["XYn"],
         "Y": middle["XYn"], "OA": middle["OAOBn"], "OB": middle["OAOBn"]}
    row_top = middle["VSS"] - 0.8
    inner = 1.3
    m5, m6 = mirrored(canvas, "XM5", "XM6", inner, row_top)
    inner += extent("XM5") + 0.6
    p1, p2 = mirrored(canvas, "XP1", "XP2", inner, row_top)
    inner += extent("XP1") + 0.52
    p3, p4 = mirrored(canvas, "XP3", "XP4", inner, row_top)
    inner += extent("XP3") + 0.59
    na, nb = mirrored(canvas, "XIAN", "XIBN", inner, row_top)
    p5 = device(canvas, "XP5", -extent("XP5") / 2, top=row_top)
    wiring.stripes(m5, ["VSS", "OA", "VSS"], n)
    wiring.stripes(m6, ["VSS", "OB", "VSS"], n)
    wiring.stripes(p1, ["VSS", "X"], n)
    wiring.stripes(p2, ["Y", "VSS"], n)
    wiring.stripes(p3, ["VSS", "OA"], n)
    wiring.stripes(p4, ["OB", "VSS"], n)
    wiring.stripes(na, ["VSS", "AN"], n)
    wiring.stripes(nb, ["BN", "VSS"], n)
    wiring.stripe(p5, 1, "VSS", n["VSS"])
    # S reaches XP5 from the pair on a riser along the axis
    drop(canvas, p5.centre(0), p5.top, n["X"])
    canvas.box("Metal2", p5.centre(0) - 0.25, n["X"] - 0.2, -p5.centre(0) + 0.25, n["X"] + 0.2)
    ptap = nb.right + 0.8
    for x in (-ptap - 1.0, ptap):
        canvas.place("ptap1", {"w": "1u", "l": "2u"}, x, row_top - 2.0)
        drop(canvas, x + 0.5, row_top - 0.2, n["VSS"])
        wiring.tap("VSS", n["VSS"], x + 0.5)

    lower_bottom = min(mos.bottom for mos in (m5, p1, p3, na, p5))
    # OA and OB lie between two grounded tracks, so CKB couples to both alike
    bottom = {}
    for index, net in enumerate(["CKB", "shield", "OA", "OB", "floor"]):
        bottom[net] = round(lower_bottom - 1.2 - index * PITCH, 3)
    for mos, net in ((m5, "OB"), (m6, "OA"), (p1, "CKB"), (p2, "CKB"), (p3, "CKB"), (p4, "CKB"),
                     (p5, "CKB"), (na, "OA"), (nb, "OB")):
        reach = bottom["OB"] if net in ("OA", "OB") else None
        wiring.gate(mos.gate_strap(above=False), net, bottom[net], reach)

    # RISERS OF THE SYMMETRIC NETS
    # X and Y, and OA and OB, run over the same span, so each sees the same crossings
    xy_span = (n["X"], bands["Y"][1] - 0.2)
    wiring.riser("X", -1.0, [sum(bands["X"]) / 2, p["X"], n["X"]], xy_span)
    wiring.riser("Y", 1.0, [sum(bands["Y"]) / 2, p["Y"], n["Y"]], xy_span)
    wiring.riser("S", 0.0, [sum(bands["S"]) / 2, n["X"]], xy_span)
    o_span = (bottom["OB"], upper["OB"])
    wiring.riser("OA", -1.8, [upper["OA"], p["OA"], n["OA"], bottom["OA"]], o_span)
    wiring.riser("OB", 1.8, [upper["OB"], p["OB"], n["OB"], bottom["OB"]], o_span)
    for x, y in pair["ckb"]:
        canvas.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        wiring.riser("CKB", x, [y, bottom["CKB"]], pads=[y])

    # LOGIC ROWS: clock inverter, SR latch, output inverter
    d3 = {}
    for index, net in enumerate(["VDD", "CKB", "Q", "QB", "CMP"]):
        d3[net] = round(bottom["floor"] - 1.0 - index * PITCH, 3)
    logic_top = d3["CMP"] - 0.8
    columns = [("XCKP", "XCKN", -10.0, ["VDD", "CKB", "VDD", "CKB", "VDD"], ["VSS", "CKB", "VSS"], "CCLK"),
               ("XSP1", "XSN1", -7.5, ["VDD", "Q"], ["Q", "NQ"], "AN"),
               ("XSP2", "XSN2", -5.0, ["Q", "VDD"], ["NQ", "VSS"], "QB"),
               ("XRP2", "XRN2", 5.0, ["VDD", "QB"], ["VSS", "NQB"], "Q"),
               ("XRP1", "XRN1", 7.5, ["QB", "VDD"], ["NQB", "QB"], "BN"),
               ("XOP", "XON", 10.0, ["VDD", "CMP"], ["VSS", "CMP"], "QB")]
    tallest = max(finger(pmos) for pmos, *_ in columns)
    g2 = {}
    for index, net in enumerate(["AN", "BN", "Q", "QB", "CCLK"]):
        g2[net] = round(logic_top - tallest - 1.4 - index * PITCH, 3)
    nmos_top = g2["CCLK"] - 0.8
    tallest_n = max(finger(nmos) for _, nmos, *_ in columns)
    d4 = {}
    for index, net in enumerate(["VSS", "CKB", "Q", "QB", "NQ", "CMP"]):
        d4[net] = round(nmos_top - tallest_n - 0.8 - index * PITCH, 3)
    d4["NQB"] = d4["NQ"]
    logic_left, logic_right = 0.0, 0.0
    for pmos_name, nmos_name, centre, pmos_nets, nmos_nets, gate in columns:
        offset = (extent(pmos_name) - 0.3) / 2
        pmos = device(canvas, pmos_name, round(centre - offset - 0.15, 3), top=logic_top)
        offset = (extent(nmos_name) - 0.3) / 2
        nmos = device(canvas, nmos_name, round(centre - offset - 0.15, 3), top=nmos_top)
        wiring.stripes(pmos, pmos_nets, d3)
        wiring.stripes(nmos, nmos_nets, d4)
        upper_strap = pmos.gate_strap(above=False)
        lower_strap = nmos.gate_strap(above=True)
        canvas.box("Metal1", centre - 0.105, lower_strap[1], centre + 0.105, upper_strap[3])
        canvas.box("Via1", centre - 0.095, g2[gate] - 0.095, centre + 0.095, g2[gate] + 0.095)
        wiring.tap(gate, g2[gate], centre)
        logic_left, logic_right = min(logic_left, pmos.left, nmos.left), max(logic_right, pmos.right, nmos.right)
    wiring.tap("CCLK", g2["CCLK"], logic_left - 1.0)

    # AN and BN down from the latch, and the logic's own nets between its channels
    an_span = (g2["BN"], p["AN"])
    wiring.riser("AN", -6.2, [p["AN"], n["AN"], g2["AN"]], an_span)
    wiring.riser("BN", 6.2, [p["BN"], n["BN"], g2["BN"]], an_span)
    wiring.riser("Q", -2.0, [d3["Q"], g2["Q"], d4["Q"]])
    wiring.riser("QB", 2.0, [d3["QB"], g2["QB"], d4["QB"]])
    wiring.riser("CKB", -12.0, [bottom["CKB"], d3["CKB"], d4["CKB"]])
    wiring.riser("CMP", 12.0, [d3["CMP"], d4["CMP"]])

    # logic well and ties
    for x in (logic_left - 2.2, logic_right + 1.2):
        canvas.place("ntap1", {"w": "1u", "l": "3u"}, x, logic_top - 3.0)
        drop(canvas, x + 0.5, logic_top - 0.2, d3["VDD"])
        wiring.tap("VDD", d3["VDD"], x + 0.5)
        canvas.place("ptap1", {"w": "1u", "l": "2u"}, x, nmos_top - 2.0)
        drop(canvas, x + 0.5, nmos_top - 1.8, d4["VSS"])
        wiring.tap("VSS", d4["VSS"], x + 0.5)
    canvas.box("NWell", logic_left - 2.44, logic_top - tallest - 0.6, logic_right + 2.44, logic_top + 0.5)

    # SUPPLIES: Metal3 risers at both edges join the rails of every row
    edge = pair["edge"] + 0.6
    for side in (-1, 1):
        wiring.riser("VDD", side * edge, [levels["VDD"], shield, upper["floor"], middle["VDD"], d3["VDD"]])
        wiring.riser("VSS", side * (edge + 0.8), [middle["VSS"], bottom["shield"], bottom["floor"], d4["VSS"]])
    wiring.finish()

    # PORTS
    def port(net, x, y):
        canvas.label("Metal2", net, x, y, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    port("VDD", edge, levels["VDD"])
    port("VSS", edge + 0.8, middle["VSS"])
    port("VA", 0.0, levels["VA"])
    port("VB", 0.0, levels["VB"])
    port("CCLK", logic_left - 1.0, g2["CCLK"])
    port("CMP", 12.0, d4["CMP"])
    canvas.write()


main()
