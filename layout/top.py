import os
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))

from draw import OUT, Canvas  # noqa: E402

STDCELLS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
BUFFER = "sg13g2_buf_2"

# PLACEMENT
# Block origins in um, the output stage at the origin. The peak detector sits over the top
# plate of Cs, the bank is turned so that its array faces the T strap, and the comparator
# meets the detector's VA and VB tracks at their left ends.
PLACES = {
    "outstage": (0.0, 0.0, "R0"),
    "instage": (-144.62, -19.0, "R0"),
    "peakdet": (84.6, 102.7, "R0"),
    "comparator": (-22.05, 94.2, "R0"),
    "capbank": (254.6, 55.0, "R180"),
    "bias": (-112.24, 36.8, "R0"),
}
ROTATIONS = {"R0": pya.DTrans.R0, "R180": pya.DTrans.R180}

# edges of the cell
BOTTOM, LEFT, RIGHT, TOP = -33.6, -203.62, 285.04, 132.0

# KIT BUFFERS
# Cell origins on one row; each output pin lies over its block's input.
ROW_Y = 125.0
BUFFERS = {
    "ENI": -85.5, "CCLKI": -35.2, "SAI": 80.125, "RSTI": 82.525, "SBI": 84.925,
    "B3I": 199.9, "B2I": 219.1, "B1I": 230.7, "B0I": 241.8,
}
# via spots on the A and X pins of sg13g2_buf_2, in its own frame
PIN_A = (1.95, 1.68)
PIN_X = (1.105, 1.0)
# Metal3 rails over the row, on the cells' Metal1 rails
RAILS = {"VSS": (122.9, ROW_Y + 0.22), "VDD": (ROW_Y + 3.56, 130.9)}


def copy_cell(canvas, path, name):
    """A cell of another GDS copied into the top layout, with its pin labels dropped."""
    source = pya.Layout()
    source.read(str(path))
    cell = canvas.layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    for index in canvas.layout.layer_indexes():
        if canvas.layout.get_info(index).datatype in (2, 25):
            for child in [cell.cell_index()] + list(cell.called_cells()):
                canvas.layout.cell(child).shapes(index).clear()
    return cell


def place_blocks(canvas):
    for name, (x, y, rotation) in PLACES.items():
        cell = copy_cell(canvas, OUT / f"{name}.gds", name)
        transform = pya.DTrans(ROTATIONS[rotation], pya.DVector(x, y))
        canvas.top.insert(pya.DCellInstArray(cell.cell_index(), transform))


# WIRING PRIMITIVES
def wire(canvas, layer, x1, y1, x2, y2, width=0.4):
    """A straight strap between two points on one axis."""
    half = width / 2
    if y1 == y2:
        canvas.box(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    elif x1 == x2:
        canvas.box(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
    else:
        raise SystemExit(f"{layer} strap from ({x1}, {y1}) to ({x2}, {y2}) is not straight")


def path(canvas, layer, points, width=0.4):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        wire(canvas, layer, x1, y1, x2, y2, width)


def drop(canvas, low, high, x, y, half=0.3):
    """Pads and one via a level from low to high, centred on a pin."""
    canvas.stack(low, high, x - half, y - half, x + half, y + half)


def pin(canvas, layer, name, x1, y1, x2, y2):
    canvas.box(layer, x1, y1, x2, y2)
    canvas.label(layer, name, (x1 + x2) / 2, (y1 + y2) / 2, x1, y1, x2, y2)


# NETS
def draw_t(canvas):
    # one wide TopMetal2 strap from the top plate of Cs across the bank's top plates to the
    # cell's right edge, and a short one up to the detector's coupling capacitor
    canvas.box("TopMetal2", 95.0, 20.0, RIGHT, 30.0)
    canvas.via_array("TopVia2", 95.0, 20.0, 101.9, 30.0)
    for left in (198.3, 210.2, 222.1, 234.0):                  # one array a unit of the bank
        canvas.via_array("TopVia2", left, 22.5, left + 7.5, 29.5)
    canvas.box("TopMetal2", 64.0, 37.0, 76.0, 70.1)
    canvas.via_array("TopVia2", 64.0, 37.0, 76.0, 45.1)
    pin(canvas, "TopMetal2", "T", RIGHT - 4.0, 20.0, RIGHT, 30.0)


def draw_rf(canvas):
    # RFOUT: top plate of Cp straight down to the bottom edge
    canvas.box("TopMetal2", 42.0, BOTTOM, 54.0, 28.0)
    canvas.via_array("TopVia2", 42.0, 12.0, 54.0, 28.0)
    pin(canvas, "TopMetal2", "RFOUT", 42.0, BOTTOM, 54.0, BOTTOM + 4.0)

    # D1: top plate of the instage's coupling capacitor to Cc, then to the bottom edge
    canvas.box("TopMetal2", -100.0, -6.0, -12.0, 2.0)
    canvas.via_array("TopVia2", -100.0, -6.0, -86.0, 2.0)
    canvas.box("TopMetal2", -28.0, BOTTOM, -12.0, 2.0)
    canvas.via_array("TopVia2", -28.0, -30.0, -12.0, -3.0)
    pin(canvas, "TopMetal2", "D1", -28.0, BOTTOM, -12.0, BOTTOM + 4.0)

    # RFIN on the left edge, the input coil's terminals on the bottom edge
    canvas.box("TopMetal1", LEFT, -25.0, -200.0, -5.0)
    pin(canvas, "TopMetal1", "RFIN", LEFT, -25.0, LEFT + 2.0, -5.0)
    pin(canvas, "Metal5", "LGA", -200.0, BOTTOM, -166.0, BOTTOM + 1.0)
    canvas.box("TopMetal1", -158.0, BOTTOM, -148.0, -31.0)
    pin(canvas, "TopMetal1", "G", -158.0, BOTTOM, -148.0, BOTTOM + 1.0)
    canvas.stack("Metal3", "TopMetal2", -90.6, -23.3, -84.6, -17.9)
    canvas.box("TopMetal2", -90.6, BOTTOM, -84.6, -17.9)
    pin(canvas, "TopMetal2", "S", -90.6, BOTTOM, -84.6, BOTTOM + 4.0)


def draw_bias_lines(canvas):
    # VC2: one Metal4 line from the bias down to the triode gate of the input stage, with a
    # branch along the gap above the output stage to its Cd top plate
    x = -74.67
    canvas.box("Via1", x - 0.095, -14.705, x + 0.095, -14.515)
    drop(canvas, "Metal2", "Metal4", x, -14.61, 0.2)
    wire(canvas, "Metal4", x, -14.61, x, 82.94)
    drop(canvas, "Metal2", "Metal4", x, 82.94)
    wire(canvas, "Metal4", x, 47.3, 17.0, 47.3, 0.6)
    canvas.stack("Metal4", "TopMetal2", 14.0, 46.7, 20.0, 49.4)
    canvas.box("TopMetal2", 14.0, 36.0, 20.0, 49.4)
    canvas.via_array("TopVia2", 14.0, 36.0, 20.0, 43.9)

    # VC1: down the bias, up to TopMetal2, onto the top plate of the instage's Cd
    x = -75.49
    drop(canvas, "Metal2", "Metal4", x, 82.14)
    wire(canvas, "Metal4", x, 82.14, x, 38.5, 0.6)
    canvas.stack("Metal4", "TopMetal2", -78.5, 37.0, -75.19, 40.0)
    canvas.box("TopMetal2", -78.5, 10.0, -75.5, 40.0)
    # the TopVia2 array lies inside the plate, whose TopMetal1 starts at x -69.69
    canvas.box("TopMetal2", -78.5, 10.0, -59.5, 16.0)
    canvas.via_array("TopVia2", -69.5, 10.0, -59.5, 16.0)

    # VDB: Metal5 over the bias and the comparator, Metal4 under the detector
    x = -73.37
    drop(canvas, "Metal2", "Metal5", x, 83.74)
    path(canvas, "Metal5", [(x, 83.74), (14.2, 83.74)])
    drop(canvas, "Metal4", "Metal5", 14.2, 83.74)
    path(canvas, "Metal4", [(14.2, 83.74), (14.2, 55.0), (75.95, 55.0), (75.95, 73.31)])
    drop(canvas, "Metal2", "Metal4", 75.95, 73.31)

    # VG2: Metal5 over the bias and the comparator, Metal4 down beside Cc
    drop(canvas, "Metal2", "Metal5", -91.86, 77.34)
    path(canvas, "Metal5", [(-91.86, 77.34), (-2.5, 77.34), (-2.5, 44.0)])
    drop(canvas, "Metal4", "Metal5", -2.5, 44.0)
    path(canvas, "Metal4", [(-2.5, 44.0), (-2.5, -9.08), (-3.36, -9.08)])
    canvas.box("Via1", -3.455, -9.175, -3.265, -8.985)
    drop(canvas, "Metal2", "Metal4", -3.36, -9.08, 0.2)

    # VG1: Metal5 over to the input stage's gate feed
    drop(canvas, "Metal2", "Metal5", -95.59, 75.74)
    path(canvas, "Metal5", [(-95.59, 75.74), (-146.53, 75.74), (-146.53, -18.28)])
    canvas.box("Via1", -146.625, -18.375, -146.435, -18.185)
    drop(canvas, "Metal2", "Metal5", -146.53, -18.28, 0.2)

    # IREF to the top edge
    drop(canvas, "Metal2", "Metal4", -107.73, 74.14)
    wire(canvas, "Metal4", -107.73, 74.14, -107.73, TOP - 0.2)
    pin(canvas, "Metal4", "IREF", -107.93, TOP - 1.0, -107.53, TOP)


def draw_detector_lines(canvas):
    # VA and VB from the comparator's inputs to the detector's tracks. Both take the same
    # path, mirrored about the middle of the tracks, so the held levels see equal wiring.
    for y_comparator, y_track in ((92.9, 95.9), (100.5, 97.5)):
        drop(canvas, "Metal2", "Metal4", 1.0, y_comparator)
        path(canvas, "Metal4", [(1.0, y_comparator), (13.7, y_comparator), (13.7, y_track)])
        drop(canvas, "Metal3", "Metal4", 13.7, y_track, 0.2)
        wire(canvas, "Metal3", 13.7, y_track, 50.6, y_track)

    # CMP to the top edge
    drop(canvas, "Metal3", "Metal4", -10.05, 49.8, 0.2)
    wire(canvas, "Metal4", -10.05, 49.8, -10.05, TOP - 0.2)
    pin(canvas, "Metal4", "CMP", -10.25, TOP - 1.0, -9.85, TOP)


def draw_buffers(canvas, cell):
    targets = {
        "ENI": (-84.29, 97.34, "Metal2"), "CCLKI": (-32.2, 57.4, "Metal2"), "SAI": (81.1, 92.81, "Metal2"),
        "RSTI": (84.0, 87.31, "Metal2"), "SBI": (88.1, 92.81, "Metal2"),
        "B3I": (201.01, 67.79, "Metal2"), "B2I": (220.23, 67.79, "Metal2"),
        "B1I": (231.82, 67.79, "Metal2"), "B0I": (242.9, 67.79, "Metal2"),
    }
    for name, x0 in BUFFERS.items():
        canvas.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x0, ROW_Y)))

        # input from the top edge
        ax, ay = x0 + PIN_A[0], ROW_Y + PIN_A[1]
        canvas.box("Via1", ax - 0.095, ay - 0.095, ax + 0.095, ay + 0.095)
        wire(canvas, "Metal2", ax, ay, ax, TOP - 0.2)
        pin(canvas, "Metal2", name, ax - 0.2, TOP - 1.0, ax + 0.2, TOP)

        # rails
        canvas.stack("Metal1", "Metal3", x0 + 1.6, ROW_Y - 0.2, x0 + 2.3, ROW_Y + 0.2)
        canvas.stack("Metal1", "Metal3", x0 + 0.2, ROW_Y + 3.58, x0 + 0.9, ROW_Y + 3.98)

        # output down to the block
        xx, xy = x0 + PIN_X[0], ROW_Y + PIN_X[1]
        canvas.box("Via1", xx - 0.095, xy - 0.095, xx + 0.095, xy + 0.095)
        tx, ty, layer = targets[name]
        drop(canvas, "Metal2", "Metal4", xx, xy, 0.2)
        path(canvas, "Metal4", [(xx, xy), (xx, ty + 3.0), (tx, ty + 3.0), (tx, ty)])
        drop(canvas, layer, "Metal4", tx, ty, 0.2)



# SLICE BUFFERS
# One abutted row in the gap above the output stage, left of its S pins' row. Each output
# drops on Metal2, jogs left on Metal3 and lands on its pin; the jogs step down with the
# slice, so no output crosses a pin line it could touch. The inputs leave on Metal3 for
# Metal2 lanes up the gap between the detector and the bank to the top edge.
SLICE_ROW = (104.895, 53.0)
S_PINS = [106.0 + 1.6 * slice for slice in range(7)]
S_LANES = [154.5 + 0.8 * slice for slice in range(7)]


def draw_slice_buffers(canvas, cell):
    x0, y0 = SLICE_ROW
    for slice in range(7):
        left = x0 + 2.4 * slice
        canvas.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(left, y0)))

        # output to the slice's pin
        xx, xy = left + PIN_X[0], y0 + PIN_X[1]
        jog = 51.7 - 0.7 * slice
        canvas.box("Via1", xx - 0.095, xy - 0.095, xx + 0.095, xy + 0.095)
        wire(canvas, "Metal2", xx, xy, xx, jog)
        drop(canvas, "Metal2", "Metal3", xx, jog, 0.2)
        wire(canvas, "Metal3", xx, jog, S_PINS[slice], jog)
        drop(canvas, "Metal2", "Metal3", S_PINS[slice], jog, 0.2)
        wire(canvas, "Metal2", S_PINS[slice], jog, S_PINS[slice], 46.4)

        # input from the top edge
        ax, ay = left + PIN_A[0], y0 + PIN_A[1]
        rise = 58.0 + 0.7 * slice
        lane = S_LANES[slice]
        canvas.box("Via1", ax - 0.095, ay - 0.095, ax + 0.095, ay + 0.095)
        wire(canvas, "Metal2", ax, ay, ax, rise)
        drop(canvas, "Metal2", "Metal3", ax, rise, 0.2)
        wire(canvas, "Metal3", ax, rise, lane, rise)
        drop(canvas, "Metal2", "Metal3", lane, rise, 0.2)
        wire(canvas, "Metal2", lane, rise, lane, TOP - 0.2)
        pin(canvas, "Metal2", f"S{slice}I", lane - 0.2, TOP - 1.0, lane + 0.2, TOP)

        # rails
        canvas.stack("Metal1", "Metal3", left + 1.6, y0 - 0.2, left + 2.3, y0 + 0.2)
        canvas.stack("Metal1", "Metal3", left + 0.2, y0 + 3.58, left + 0.9, y0 + 3.98)

    # rails to the trunks beside the bank
    canvas.box("Metal3", x0, y0 - 0.7, 158.5, y0 + 0.2)
    canvas.via_array("Via3", 155.5, y0 - 0.7, 158.5, y0 + 0.2)
    canvas.box("Metal3", x0, y0 + 3.56, 163.0, y0 + 4.4)
    canvas.via_array("Via3", 160.0, y0 + 3.56, 163.0, y0 + 4.4)


def draw_supplies(canvas):
    # RAILS OVER THE BUFFER ROW
    for net, (low, high) in RAILS.items():
        canvas.box("Metal3", -117.0, low, 284.5, high)

    # PINS ON THE BOTTOM EDGE
    # VSS takes the output stage's current straight down from its ground strap.
    canvas.box("Metal3", 5.0, BOTTOM, 25.0, -12.0)
    pin(canvas, "Metal3", "VSS", 5.0, BOTTOM, 25.0, BOTTOM + 2.0)
    canvas.stack("Metal2", "Metal4", 30.0, -16.0, 40.0, -14.0)
    canvas.box("Metal4", 30.0, BOTTOM, 40.0, -14.0)
    pin(canvas, "Metal4", "VDD", 30.0, BOTTOM, 40.0, BOTTOM + 2.0)

    # INPUT STAGE, ALONG THE BOTTOM EDGE
    canvas.box("Metal4", -138.3, -31.5, 40.0, -28.5)
    canvas.box("Metal4", -138.3, -31.5, -137.7, -5.7)
    drop(canvas, "Metal1", "Metal4", -138.0, -5.72, 0.2)
    drop(canvas, "Metal2", "Metal3", -81.62, -21.1, 0.4)
    canvas.box("Metal3", -82.02, -31.5, -81.22, -21.1)
    canvas.box("Metal3", -82.02, -31.5, 5.0, -28.5)

    # TRUNKS TO THE RAILS, BESIDE THE BANK
    canvas.via_array("Via3", 135.0, -10.0, 145.0, -4.0)
    canvas.box("Metal4", 135.0, -10.0, 158.5, -4.0)
    canvas.box("Metal4", 155.5, -10.0, 158.5, RAILS["VSS"][1])
    canvas.via_array("Via3", 155.5, RAILS["VSS"][0], 158.5, RAILS["VSS"][1])
    canvas.stack("Metal2", "Metal4", 138.0, -16.0, 145.0, -14.0)
    canvas.box("Metal4", 138.0, -16.0, 163.0, -14.0)
    canvas.box("Metal4", 160.0, -16.0, 163.0, RAILS["VDD"][1])
    canvas.via_array("Via3", 160.0, RAILS["VDD"][0], 163.0, RAILS["VDD"][1])

    # detector VDD along the gap under it
    canvas.box("Metal5", 75.0, 58.0, 163.0, 60.0)
    canvas.via_array("Via4", 160.0, 58.0, 163.0, 60.0)
    canvas.via_array("Via4", 78.35, 58.0, 78.95, 60.0)
    canvas.box("Metal4", 78.35, 58.0, 78.95, 77.79)
    drop(canvas, "Metal2", "Metal4", 78.65, 77.59)

    # FROM THE RAILS DOWN
    def from_rail(net, x, y, layer="Metal2", half=0.3):
        low, high = RAILS[net]
        canvas.box("Metal4", x - 0.2, y, x + 0.2, high)
        canvas.via_array("Via3", x - 0.2, low, x + 0.2, high)
        if layer != "Metal4":
            drop(canvas, layer, "Metal4", x, y, half)

    from_rail("VSS", 27.89, 102.3, "Metal4")           # detector, its Metal4 ground tie
    from_rail("VDD", -55.75, 101.4, "Metal3", 0.2)     # comparator, left risers
    from_rail("VSS", -56.55, 78.2, "Metal3", 0.2)
    from_rail("VDD", 283.23, 76.99)                    # bank
    from_rail("VSS", 279.97, 76.19)
    # bias, from the left
    canvas.box("Metal4", -116.3, 73.04, -111.44, 73.64)
    from_rail("VSS", -116.0, 73.34, "Metal4")
    drop(canvas, "Metal2", "Metal4", -111.74, 73.34)
    canvas.box("Metal4", -114.3, 90.24, -111.44, 90.84)
    from_rail("VDD", -114.0, 90.54, "Metal4")
    drop(canvas, "Metal2", "Metal4", -111.74, 90.54)


def main():
    canvas = Canvas("parlo_core")
    place_blocks(canvas)
    draw_t(canvas)
    draw_rf(canvas)
    draw_bias_lines(canvas)
    draw_detector_lines(canvas)
    buffer = copy_cell(canvas, STDCELLS, BUFFER)
    draw_buffers(canvas, buffer)
    draw_slice_buffers(canvas, buffer)
    draw_supplies(canvas)
    canvas.write()


main()
