import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))

from draw import Canvas, Mos, drop, place_cmim  # noqa: E402

# DEVICE SIZES
# Capacitor sides and transistor widths in um, as in ip/peakdet.sp. Every transistor has one finger.
PEAKDET = {
    "sample": 18.385,            # XCAa, XCAb, XCBa, XCBb and the two dummies
    "hold": 18.0,                # XCD
    "coupling": 8.2,             # XCC
    "detector": 4.0,             # XMD
    "reset": 1.0,                # XMR
    "switch": 0.5,               # XSA, XSB
    # rppd: width, length of each strip and bends, as written in ip/peakdet.sp
    "bias": (0.5, 9.46, 3),      # XRB
    "bleed": (0.5, 19.46, 3),    # XRL
}

# the sampling row from the left; A and B are the halves of CA and CB
ROW = ["dummy", "A", "B", "B", "A", "dummy"]
GAP = 4.3                        # between cmims of the row, wide enough for a shield
PITCH = 0.8                      # Metal3 tracks under the row
# VA and VB each lie between two VSS tracks, top first
TRACKS = ["VSS", "VB", "VSS", "VA", "VSS"]
TRACK_TOP = -4.4
PLATE_TAB = (-3.2, -1.4)         # Metal5 landing of a top plate below the row
SWITCH_TOP = -9.0
D_BUS = -11.5
VSS_BUS = -12.4
UPPER_TOP = -14.0                # XMR and its tie
HOLD_TOP = -16.0
VSS_STRAP = (14.5, 16.5)         # Metal5 from the row's bottom plates down to XCD's


def resistor(canvas, size, x, y, turned):
    """A folded rppd with its terminals at the bottom, or at the top when turned."""
    width, length, bends = size
    if bends % 2 == 0:
        raise SystemExit("an even bend count puts a terminal at the far end")
    params = {"w": f"{width}u", "l": f"{length}u", "b": bends}
    cell = canvas.layout.create_cell("rppd", "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"rppd did not build with {params}")
    transform = pya.DTrans(pya.DTrans.R180 if turned else pya.DTrans.R0, pya.DVector(x, y))
    canvas.top.insert(pya.DCellInstArray(cell.cell_index(), transform))
    terminals = [transform * pya.DBox(*box) for box in canvas.shapes_of(cell, "Metal1")]
    if len(terminals) != 2:
        raise SystemExit(f"rppd: expected two terminals, found {len(terminals)}")
    return sorted(terminals, key=lambda box: box.left)


def snap(value):
    """A coordinate on the 5 nm drawing grid."""
    return round(round(value / 0.005) * 0.005, 3)


def pad(canvas, low, high, x, y, half=0.3):
    canvas.stack(low, high, x - half, y - half, x + half, y + half)


# SAMPLING ROW, TRACKS AND SWITCHES
def draw_row(canvas):
    side = PEAKDET["sample"]
    pitch = side + GAP
    lefts = [(index - len(ROW) / 2) * pitch + GAP / 2 for index in range(len(ROW))]
    plates = [place_cmim(canvas, side, x, 0.0) for x in lefts]

    # one VSS sheet of bottom plates
    for left, right in zip(lefts, lefts[1:]):
        canvas.box("Metal5", left + side + 0.6, -0.6, right - 0.6, side + 0.6)

    # A grounded TopMetal1 line in every gap puts VSS beside each plate. Without it the
    # plates of A and B face each other with about 2 fF, which moves a held VA by 0.2%
    # of the step that sampling puts on VB.
    for plate, neighbour in zip(plates, plates[1:]):
        low = round(plate[2] + 1.64, 3)
        high = round(low + int(round((neighbour[0] - 1.64 - low) * 1000)) // 10 * 0.01, 3)
        if high - low < 1.64:
            raise SystemExit(f"a gap of {GAP} um leaves no room for a shield between plates")
        canvas.box("TopMetal1", low, plate[1], high, plate[3])
        canvas.via_array("TopVia1", low, plate[1], high, plate[3])

    # dummy top plates tied to the sheet beyond the row ends
    for index, outward in ((0, -1), (len(ROW) - 1, 1)):
        plate = plates[index]
        edge = lefts[index] if outward < 0 else lefts[index] + side
        beyond = edge + outward * 3.0
        canvas.box("Metal5", edge + outward * 0.6, -0.6, beyond, side + 0.6)
        inner = plate[2] - 1.0 if outward < 0 else plate[0] + 1.0
        canvas.box("TopMetal1", beyond, plate[1], inner, plate[3])
        canvas.via_array("TopVia1", beyond, plate[1], edge + outward * 1.0, plate[3])

    # top plates down to the tracks
    rows = {index: round(TRACK_TOP - index * PITCH, 3) for index in range(len(TRACKS))}
    levels = {net: rows[TRACKS.index(net)] for net in ("VA", "VB")}
    taps = {"VA": [], "VB": []}
    for index, group in enumerate(ROW):
        if group == "dummy":
            continue
        net = "V" + group
        x = snap(lefts[index] + side / 2)
        plate = plates[index]
        low, high = PLATE_TAB
        canvas.box("TopMetal1", x - 1.5, low, x + 1.5, plate[1] + 1.0)
        canvas.box("Metal5", x - 1.5, low, x + 1.5, high)
        canvas.via_array("TopVia1", x - 1.5, low, x + 1.5, high)
        canvas.box("Metal4", x - 0.3, levels[net] - 0.2, x + 0.3, high)
        canvas.via_array("Via4", x - 0.3, low, x + 0.3, high)
        canvas.via_array("Via3", x - 0.3, levels[net] - 0.2, x + 0.3, levels[net] + 0.2)
        taps[net].append(x)

    # VA and VB tracks over one span, so both see the same length and neighbours
    reach = max(abs(x) for xs in taps.values() for x in xs) + 0.5
    for net, y in levels.items():
        canvas.box("Metal3", -reach, y - 0.2, reach, y + 0.2)
    shield = snap(lefts[-1] + side / 2)
    for index, net in enumerate(TRACKS):
        if net == "VSS":
            canvas.box("Metal3", -shield - 0.5, rows[index] - 0.2, shield + 0.5, rows[index] + 0.2)
    for x in (-shield, shield):
        bottom = rows[len(TRACKS) - 1]
        canvas.box("Metal4", x - 0.3, bottom - 0.2, x + 0.3, -0.1)
        canvas.via_array("Via4", x - 0.3, -0.6, x + 0.3, -0.1)
        for index, net in enumerate(TRACKS):
            if net == "VSS":
                canvas.via_array("Via3", x - 0.3, rows[index] - 0.2, x + 0.3, rows[index] + 0.2)
    canvas.label("Metal3", "VSS", -shield, rows[0], -shield - 0.2, rows[0] - 0.2, -shield + 0.2, rows[0] + 0.2)

    # XSA AND XSB MIRRORED ABOUT THE AXIS
    # Each has its D stripe towards the axis and its held net outward; gates below.
    width = PEAKDET["switch"]
    offset = 0.6                 # from the axis to each switch
    device_width = 0.81          # one finger of 0.13 um
    d_level, hold_level = SWITCH_TOP + 0.25, SWITCH_TOP + 1.0
    for side_sign, net, gate in ((-1, "VA", "SA"), (1, "VB", "SB")):
        x = -offset - device_width if side_sign < 0 else offset
        mos = Mos(canvas, "nmos", width, 1, x, SWITCH_TOP - width)
        mos.widen()
        inner, outer = (1, 0) if side_sign < 0 else (0, 1)
        drop(canvas, mos.centre(inner), mos.top, d_level)
        outer_x = mos.centre(outer)
        drop(canvas, outer_x, mos.top, hold_level)
        canvas.box("Metal2", outer_x - 0.2, hold_level - 0.2, outer_x + 0.2, levels[net] + 0.2)
        canvas.box("Via2", outer_x - 0.095, levels[net] - 0.095, outer_x + 0.095, levels[net] + 0.095)
        strap = mos.gate_strap(above=False)
        end = side_sign * 3.5
        middle = (strap[1] + strap[3]) / 2
        canvas.box("Metal1", min(end, strap[0]), strap[1], max(end, strap[2]), strap[3])
        pad(canvas, "Metal1", "Metal2", end, middle, 0.4)
        canvas.label("Metal2", gate, end, middle, end - 0.3, middle - 0.3, end + 0.3, middle + 0.3)
        end = side_sign * (reach - 0.3)
        canvas.label("Metal3", net, end, levels[net], end - 0.3, levels[net] - 0.2, end + 0.3, levels[net] + 0.2)
    # D joins across the axis and runs down it to the detector's bus
    canvas.box("Metal2", -offset - 0.35, d_level - 0.2, offset + 0.35, d_level + 0.2)
    canvas.box("Metal2", -0.2, D_BUS - 0.2, 0.2, d_level)


# DETECTOR, RESET, BLEED AND HOLD
def draw_detector(canvas):
    hold = PEAKDET["hold"]
    bottom_edge = HOLD_TOP - hold - 0.6
    spans = {"D": [-0.2, 0.2], "VSS": [VSS_STRAP[0], VSS_STRAP[1]]}

    # reset switch and its tie right of the detector's D riser
    tie_x = -4.2
    canvas.place("ptap1", {"w": "1u", "l": "2u"}, tie_x, UPPER_TOP - 2.0)
    drop(canvas, tie_x + 0.5, UPPER_TOP - 0.2, VSS_BUS)
    spans["VSS"].append(tie_x + 0.2)
    width = PEAKDET["reset"]
    reset = Mos(canvas, "nmos", width, 1, -2.6, UPPER_TOP - width)
    reset.widen()
    drop(canvas, reset.centre(0), reset.top, VSS_BUS)
    drop(canvas, reset.centre(1), reset.top, D_BUS)
    strap = reset.gate_strap(above=False)
    middle = (strap[1] + strap[3]) / 2
    canvas.box("Metal1", strap[0], strap[1], -0.6, strap[3])
    pad(canvas, "Metal1", "Metal2", -0.6, middle, 0.4)
    canvas.label("Metal2", "RST", -0.6, middle, -0.9, middle - 0.3, -0.3, middle + 0.3)

    # bleed resistor hanging from the buses, terminals up
    terminals = resistor(canvas, PEAKDET["bleed"], 5.0, UPPER_TOP - 0.6, turned=True)
    for box, net in zip(terminals, ("D", "VSS")):
        x = box.center().x
        drop(canvas, x, box.center().y, D_BUS if net == "D" else VSS_BUS)
        spans[net].append(x)

    # XCD, D on its top plate through a tab up to the bus
    hold_x = 7.0
    plate = place_cmim(canvas, hold, hold_x, HOLD_TOP - hold)
    tab = (hold_x + hold - 5.5, D_BUS - 1.2, hold_x + hold - 2.5, D_BUS + 0.6)
    canvas.box("TopMetal1", tab[0], plate[3] - 1.0, tab[2], tab[3])
    canvas.stack("Metal2", "Metal5", *tab)
    canvas.via_array("TopVia1", *tab)
    spans["D"].append(tab[2])

    # VSS from the row's sheet down to XCD's bottom plate, joined to the bus on the way
    canvas.box("Metal5", VSS_STRAP[0], HOLD_TOP + 0.5, VSS_STRAP[1], -0.5)
    canvas.stack("Metal2", "Metal5", VSS_STRAP[0], VSS_BUS - 0.4, VSS_STRAP[1], VSS_BUS + 0.4)

    # COUPLING CAP AT THE BOTTOM EDGE, GATE AND ITS BIAS RESISTOR
    coupling = PEAKDET["coupling"]
    coupling_x, coupling_y = -10.5 - coupling, bottom_edge + 0.6
    gate_y = snap(coupling_y + coupling / 2)
    width = PEAKDET["detector"]
    detector = Mos(canvas, "nmos", width, 1, -5.5, gate_y + 0.39)
    detector.widen()
    strap = detector.gate_strap(above=False)
    canvas.box("Metal1", -10.5, strap[1], strap[2], strap[3])
    # T on the top plate keeps XCC's bottom plate, and its substrate capacitance, off the tank
    coupling_plate = place_cmim(canvas, coupling, coupling_x, coupling_y)
    canvas.stack("Metal1", "Metal5", -10.2, gate_y - 0.5, -9.2, gate_y + 0.5)
    strap_top = coupling_plate[3]
    canvas.box("TopMetal2", coupling_plate[0], bottom_edge, coupling_plate[2], strap_top)
    canvas.via_array("TopVia2", coupling_plate[0], coupling_plate[1], coupling_plate[2], coupling_plate[3])
    centre = snap((coupling_plate[0] + coupling_plate[2]) / 2)
    canvas.label("TopMetal2", "T", centre, bottom_edge + 1.0, coupling_plate[0], bottom_edge,
                 coupling_plate[2], bottom_edge + 2.0)

    terminals = resistor(canvas, PEAKDET["bias"], -8.9, gate_y + 0.79, turned=False)
    vdb, gate = terminals
    canvas.box("Metal1", gate.left, strap[1], gate.right, gate.top)
    x, y = vdb.center().x, vdb.center().y
    canvas.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    canvas.box("Metal2", x - 0.3, y - 0.25, x + 0.3, y + 0.25)
    canvas.label("Metal2", "VDB", x, y, x - 0.3, y - 0.25, x + 0.3, y + 0.25)

    # detector drain to VDD, source up to the D bus on Metal2
    supply_x, source_x = detector.centre(0), detector.centre(1)
    drop(canvas, supply_x, detector.top, detector.top + 0.4)
    canvas.box("Metal2", supply_x - 1.2, detector.top + 0.2, supply_x + 0.15, detector.top + 0.6)
    canvas.label("Metal2", "VDD", supply_x - 0.6, detector.top + 0.4, supply_x - 1.2, detector.top + 0.2,
                 supply_x, detector.top + 0.6)
    drop(canvas, source_x, detector.top, detector.top + 1.4)
    canvas.box("Metal2", source_x - 0.2, detector.top + 1.15, source_x + 0.2, D_BUS + 0.2)
    spans["D"].append(source_x - 0.2)

    # a second tie beside the detector, on a Metal2 riser to the VSS bus
    lower_tie = detector.right + 0.8
    canvas.place("ptap1", {"w": "1u", "l": "2u"}, lower_tie, detector.top - 2.0)
    riser = lower_tie + 0.5
    pad(canvas, "Metal1", "Metal2", riser, detector.top - 1.0, 0.3)
    canvas.box("Metal2", riser - 0.2, detector.top - 1.0, riser + 0.2, VSS_BUS)

    # BUSES
    for net, y in (("D", D_BUS), ("VSS", VSS_BUS)):
        canvas.box("Metal2", min(spans[net]) - 0.3, y - 0.2, max(spans[net]) + 0.3, y + 0.2)


def main():
    canvas = Canvas("peakdet")
    draw_row(canvas)
    draw_detector(canvas)
    canvas.write()


main()
