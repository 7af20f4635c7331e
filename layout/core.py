import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from draw import Canvas, Mos, cascode_pair, cascode_pattern, drop, place_cmim, track  # noqa: E402

# DEVICE SIZES
# Transistors: total width and fingers in um, as in ip/capbank.sp and ip/outstage.sp.
# The drivers may have more fingers than the schematic, because LVS ignores ng.
BANK = {
    "unit": 9.9,                       # unit cmim side
    "switch": [(32, 8), (64, 16), (128, 32), (256, 64)],
    "inverter": ((0.5, 1), (1.0, 1)),  # n, p
    "driver_n": [(2, 1), (4, 1), (8, 2), (16, 4)],
    "driver_p": [(4, 1), (8, 2), (16, 4), (32, 8)],
    "bias": (12.84, 2),                # Rm1, Rm2: strip and bends, 40 um unfolded
    "hold": (13.66, 6),                # R0 to R3, 100 um unfolded
}
OUTSTAGE = {
    "coupling": 32.0,                  # Cc side
    "decoupling": 35.0,                # Cd side
    "series": 36.0,                    # Cs side
    "shunt": 20.0,                     # Cp side
    "gate_resistor": (6.18, 2),        # Rg: strip and bends, 20 um unfolded
    # M2 and M2c fingers of 4 um by slice, f the fixed one
    "slices": {"f": (22, 33), 0: (6, 9), 1: (7, 11), 2: (9, 14), 3: (12, 18), 4: (14, 21),
               5: (20, 30), 6: (24, 36)},
    "slice_decoupling": [7.94, 8.57, 9.72, 11.22, 12.12, 14.49, 15.87],   # Cd_k sides
    # Ck_k side, Rk_k strip and Sw_k width by slice
    "compensation": [(3.71, 6.21, 2.4), (4.01, 5.3, 2.8), (4.54, 4.09, 3.6), (5.25, 3.03, 4.8),
                     (5.67, 2.57, 5.6), (6.77, 1.76, 8.0), (7.42, 1.44, 9.6)],
    "switch_fingers": [1, 2, 2, 2, 4, 4, 4],   # Sw_k, 2.4 um a finger at most
    "inverter": ((0.5, 1), (1.0, 1)),      # In_k, Ip_k
    # Gn_k, then Gp_k by slice. The fingers of Gp_k, 5 um at most, hang down over the
    # channel tracks, so that the drivers still fit beside each other.
    "gate_driver": ((0.5, 1), [(6, 2), (7, 2), (9, 2), (12, 3), (14, 4), (20, 4), (24, 5)]),
}

# CAPACITOR BANK
PITCH = BANK["unit"] + 2.0   # the 2 um gap keeps TopMetal1 plates 2.18 um apart
# inner 4 x 4 of the 6 x 6 array, top row first; None is a dummy
BRANCHES = [
    [3, 3, 3, 3],
    [3, 3, 3, 3],
    [2, 2, 2, 2],
    [0, 1, 1, None],
]
DUMMY = "dummy"
HOLD_ROWS = [-3.8, -4.6, -5.4, -6.2]   # Metal3 from each switch node to its hold resistor
SWITCH_TOP = -7.2
RAIL = "Metal3"


def bank_grid():
    grid = {}
    for row in range(6):
        for column in range(6):
            inner = 1 <= row <= 4 and 1 <= column <= 4
            branch = BRANCHES[4 - row][column - 1] if inner else None
            grid[row, column] = DUMMY if branch is None else branch
    return grid


def plate(row, column):
    """Metal5 bottom plate of one unit."""
    x, y = column * PITCH, row * PITCH
    return x - 0.6, y - 0.6, x + BANK["unit"] + 0.6, y + BANK["unit"] + 0.6


def draw_array(canvas):
    grid = bank_grid()
    unit = f"{BANK['unit']}u"
    for (row, column) in grid:
        cell = canvas.place("cmim", {"w": unit, "l": unit}, column * PITCH, row * PITCH)
    inset = canvas.shapes_of(cell, "TopMetal1")[0][0]

    # PLATES JOINED
    # Bottom plates join within a branch, top plates across all branches (T). The dummies
    # form one group with both plates tied by TopVia1 in the gaps.
    side = BANK["unit"]
    for (row, column), group in grid.items():
        x, y = column * PITCH, row * PITCH
        for neighbour, across in (((row, column + 1), True), ((row + 1, column), False)):
            other = grid.get(neighbour)
            if other is None:
                continue
            if other == group:
                if across:
                    canvas.box("Metal5", x + side + 0.6, y - 0.6, x + PITCH - 0.6, y + side + 0.6)
                else:
                    canvas.box("Metal5", x - 0.6, y + side + 0.6, x + side + 0.6, y + PITCH - 0.6)
            if (other == DUMMY) == (group == DUMMY):
                if across:
                    canvas.box("TopMetal1", x + side - inset, y + inset, x + PITCH + inset, y + side - inset)
                else:
                    canvas.box("TopMetal1", x + inset, y + side - inset, x + side - inset, y + PITCH + inset)
            if group == DUMMY and other == DUMMY:
                centre_x = x + side + 1.0 if across else x + side / 2
                centre_y = y + side / 2 if across else y + side + 1.0
                canvas.box("TopVia1", centre_x - 0.21, centre_y - 0.21, centre_x + 0.21, centre_y + 0.21)
    return grid


def branch_span(grid, branch):
    """x range of the lowest row of a branch, and that row."""
    row = min(r for (r, c), group in grid.items() if group == branch)
    columns = [c for (r, c), group in grid.items() if group == branch and r == row]
    left, _, _, _ = plate(row, min(columns))
    _, _, right, _ = plate(row, max(columns))
    return left + 0.1, right - 0.3, row


def draw_drivers(canvas, bit, x0, top, below, above):
    """Two inverters from B to the switch gate, ptap at the left and ntap at the right."""
    (n_width, n_fingers), (p_width, p_fingers) = BANK["driver_n"][bit], BANK["driver_p"][bit]
    (inverter_n, inverter_p) = BANK["inverter"]
    x = x0
    ptap_bottom = top - 3.0
    canvas.place("ptap1", {"w": "1u", "l": "3u"}, x, ptap_bottom)
    drop(canvas, x + 0.5, ptap_bottom + 0.2, below["VSS"])
    x += 1.6

    devices = []
    for kind, (width, fingers), source, drain, gate in [
            ("nmos", (n_width, n_fingers), "VSS", "G", "GN"),
            ("nmos", inverter_n, "VSS", "GN", "B"),
            ("pmos", inverter_p, "VDD", "GN", "B"),
            ("pmos", (p_width, p_fingers), "VDD", "G", "GN")]:
        if kind == "pmos" and devices[-1][0] == "nmos":
            x += 0.4
            well_left = x - 0.5
        finger = width / fingers
        mos = Mos(canvas, kind, width, fingers, x, top - finger)
        mos.widen()
        for centre in mos.sources():
            drop(canvas, centre, mos.bottom, below[source])
        for centre in mos.drains():
            drop(canvas, centre, mos.bottom, below[drain])
        _, _, _, strap_top = mos.gate_strap(above=True)
        drop(canvas, mos.gate_centre(0), strap_top - 0.13, above[gate])
        devices.append((kind, mos))
        x = mos.right + 0.8

    # NWELL AND ITS TIE
    x += 0.4
    canvas.place("ntap1", {"w": "1u", "l": "3u"}, x, top - 3.0)
    drop(canvas, x + 0.5, top - 2.8, below["VDD"])
    well_bottom = min(mos.bottom for kind, mos in devices if kind == "pmos") - 0.31
    canvas.box("NWell", well_left, well_bottom, x + 1.24, top + 0.7)
    return x + 1.24 + 1.0


def draw_capbank():
    canvas = Canvas("capbank")
    grid = draw_array(canvas)
    switch_bottom = SWITCH_TOP - BANK["switch"][0][0] / BANK["switch"][0][1]
    gate_y = switch_bottom - 0.39
    rows = {"B": gate_y - 1.2, "GN": gate_y - 2.0}
    driver_top = rows["GN"] - 1.2
    tallest = max(width / fingers for width, fingers in BANK["driver_n"] + BANK["driver_p"])
    first = driver_top - tallest - 0.8
    rows.update({"G": first, "GNlow": first - 0.8, "VSS": first - 1.6, "VDD": first - 2.4})

    # SWITCHES AND DRIVERS, BIT 0 TO 3 FROM THE LEFT
    x = PITCH - 0.5
    rail_left = x
    strap_x = {}
    for bit, (width, fingers) in enumerate(BANK["switch"]):
        finger = width / fingers
        switch = Mos(canvas, "nmos", width, fingers, x, SWITCH_TOP - finger)
        switch.widen()
        low, high = switch.bottom + 0.2, switch.bottom + finger / 2 - 0.2
        canvas.box("Metal2", switch.left, low, switch.right, high)
        canvas.box(RAIL, switch.left, low, switch.right, high)
        for centre in switch.sources():
            canvas.via_array("Via1", centre - 0.105, low, centre + 0.105, high)
        canvas.via_array("Via2", switch.left, low, switch.right, high)
        d_low, d_high = switch.bottom + finger / 2 + 0.2, switch.top - 0.2
        canvas.box("Metal2", switch.left, d_low, switch.right, d_high)
        for centre in switch.drains():
            canvas.via_array("Via1", centre - 0.105, d_low, centre + 0.105, d_high)
        switch.gate_strap(above=False)

        # switch node: from the lowest unit of the branch straight down to the drain strap
        left, right, row = branch_span(grid, bit)
        strap = max(left + 0.3, min(right, switch.left + 1.5))
        if not switch.left + 0.3 <= strap <= switch.right - 0.3:
            raise SystemExit(f"bit {bit}: switch at {switch.left:.2f}..{switch.right:.2f} misses its branch")
        strap_x[bit] = strap
        via_y = row * PITCH - 0.6
        canvas.box("Metal4", strap - 0.2, d_low, strap + 0.2, via_y + 0.35)
        canvas.box("Via4", strap - 0.095, via_y + 0.1, strap + 0.095, via_y + 0.29)
        canvas.stack("Metal2", "Metal4", strap - 0.3, d_low, strap + 0.3, d_high)

        # ptap between switches, tied to the rail
        tap = switch.right + 0.8
        canvas.place("ptap1", {"w": "1u", "l": f"{round(finger - 0.4, 2)}u"}, tap, switch.bottom + 0.2)
        canvas.stack("Metal1", RAIL, tap + 0.08, low, tap + 0.92, high)
        rail_right = tap + 1.0

        # drivers below, gate line up to the switch
        below = {"GN": rows["GNlow"], "G": rows["G"], "VSS": rows["VSS"], "VDD": rows["VDD"]}
        above = {"GN": rows["GN"], "B": rows["B"]}
        end = draw_drivers(canvas, bit, x, driver_top, below, above)
        region_right = max(end, tap + 1.8)
        for name in ("B", "GN", "G", "GNlow"):
            track(canvas, rows[name], x, region_right - 1.0)
        gate_line = x + 1.5
        canvas.stack("Metal1", "Metal3", gate_line - 0.2, gate_y - 0.2, gate_line + 0.2, gate_y + 0.2)
        canvas.box("Metal3", gate_line - 0.2, rows["G"] - 0.2, gate_line + 0.2, gate_y)
        canvas.via_array("Via2", gate_line - 0.2, rows["G"] - 0.2, gate_line + 0.2, rows["G"] + 0.2)
        link = x + 0.5
        canvas.box("Metal3", link - 0.2, rows["GNlow"] - 0.2, link + 0.2, rows["GN"] + 0.2)
        for y in (rows["GN"], rows["GNlow"]):
            canvas.via_array("Via2", link - 0.2, y - 0.2, link + 0.2, y + 0.2)
        canvas.label("Metal2", f"B{bit}", x + 0.3, rows["B"], x, rows["B"] - 0.2, x + 0.6, rows["B"] + 0.2)

        # rail down to the VSS track, so that the two meet in metal and not only in the substrate
        tie = region_right - 1.3
        canvas.box(RAIL, tie - 0.2, rows["VSS"] - 0.2, tie + 0.2, low)
        canvas.via_array("Via2", tie - 0.2, rows["VSS"] - 0.2, tie + 0.2, rows["VSS"] + 0.2)
        x = region_right
    canvas.box(RAIL, rail_left, low, rail_right, high)
    return canvas, strap_x, rows


def place_folded(canvas, strip, bends, right, bottom):
    """Folded rppd with its right edge at right and its lower terminal centred at bottom.

    Returns the centres of the lower and the upper terminal, and the left edge.
    """
    params = {"w": "0.5u", "l": f"{strip}u", "b": bends}
    cell = canvas.layout.create_cell("rppd", "SG13_dev", params)
    pads = sorted(canvas.shapes_of(cell, "Metal1"), key=lambda pad: pad[1])
    if len(pads) != 2 or pads[0][1] == pads[1][1]:
        raise SystemExit(f"rppd with {bends} bends has no terminal at each end")
    box = cell.dbbox()
    low = ((pads[0][0] + pads[0][2]) / 2, (pads[0][1] + pads[0][3]) / 2)
    high = ((pads[1][0] + pads[1][2]) / 2, (pads[1][1] + pads[1][3]) / 2)
    x, y = round(right - box.right, 3), round(bottom - low[1], 3)
    canvas.place("rppd", params, x, y)
    return (x + low[0], y + low[1]), (x + high[0], y + high[1]), x + box.left


def draw_bank_bias(canvas, strap_x, rows):
    # HOLD AND BIAS RESISTORS, LEFT OF THE SWITCHES
    # Folded with an even bend count, so that the upper terminals meet the switch nodes and
    # the supplies, and the lower ones meet MID under the driver tracks.
    bottom = min(rows.values()) - 1.2
    right = -1.0
    lower, upper = {}, {}
    for name in (3, 2, 1, 0, "Rm2", "Rm1"):
        strip, bends = BANK["bias"] if name in ("Rm1", "Rm2") else BANK["hold"]
        lower[name], upper[name], left = place_folded(canvas, strip, bends, right, bottom)
        right = left - 1.0
    for bit in range(4):
        x, y = upper[bit]
        level = HOLD_ROWS[bit]
        canvas.stack("Metal1", "Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        canvas.box("Metal3", x - 0.2, y, x + 0.2, level)
        canvas.box("Metal3", x - 0.2, level - 0.2, strap_x[bit] + 0.2, level + 0.2)
        canvas.via_array("Via3", strap_x[bit] - 0.2, level - 0.2, strap_x[bit] + 0.2, level + 0.2)

    # MID: bias divider to the four hold resistors
    for x, y in lower.values():
        canvas.stack("Metal1", "Metal2", x - 0.2, y - 0.15, x + 0.2, y + 0.15)
    canvas.box("Metal2", lower["Rm1"][0] - 0.2, bottom - 0.2, lower[3][0] + 0.2, bottom + 0.2)

    # SUPPLIES
    right = canvas.top.dbbox().right
    for name, supply in (("Rm1", "VDD"), ("Rm2", "VSS")):
        x, y = upper[name]
        canvas.stack("Metal1", "Metal2", x - 0.2, y - 0.15, x + 0.2, y + 0.15)
        canvas.box("Metal2", x - 0.2, y, x + 0.2, rows[supply])
        track(canvas, rows[supply], x - 0.2, right)
        canvas.label("Metal2", supply, x, rows[supply], x - 0.2, rows[supply] - 0.2, x + 0.2, rows[supply] + 0.2)

    # DUMMY RING TO THE RAIL
    ring = 5 * PITCH + BANK["unit"] / 2
    rail_y = SWITCH_TOP - 3.0
    canvas.box("Metal4", ring - 0.3, rail_y - 0.3, ring + 0.3, -0.25)
    canvas.via_array("Via4", ring - 0.3, -0.6, ring + 0.3, -0.25)
    canvas.via_array("Via3", ring - 0.3, rail_y - 0.3, ring + 0.3, rail_y + 0.3)

    # T OUT OVER THE TOP ROW OF DUMMIES
    x = 2 * PITCH + BANK["unit"] / 2
    y = 4 * PITCH + BANK["unit"] / 2
    edge = 6 * PITCH + 1.0
    canvas.box("TopMetal2", x - 1.5, y - 1.5, x + 1.5, edge)
    canvas.via_array("TopVia2", x - 1.5, y - 1.5, x + 1.5, y + 1.5)
    canvas.label("TopMetal2", "T", x, edge - 1.0, x - 1.5, edge - 2.0, x + 1.5, edge)


# OUTPUT STAGE
# Slices left to right, the largest in the middle, with equal sums of fingers either side of
# the gap between slices 6 and f.
SLICE_ORDER = [1, 3, 4, 6, "f", 5, 2, 0]
SLICE_GAP = 0.6
# Channel above the slices: Metal2 tracks, then the drivers hanging from DEVICE_TOP
TRACKS = {"C": 5.3, "VSS": 6.1, "VDD": 6.9, "VC2": 7.7, "N": 8.5, "Y": 9.3}
DEVICE_TOP = 12.4
S_TRACK = DEVICE_TOP + 1.2
JOG = 10.6                  # Metal4 from Ck_k's bottom plate across to Rk_k
BUS = 17.0                  # lowest Metal2 line of the slice controls
BUS_ORDER = [5, 2, 0, 6, 4, 3, 1]
PINS = (106.0, 1.6)         # S0 and the pitch on the top edge, right of Cs
COMPENSATION_TOP = 1.5      # MIM top of each Ck_k, whose T tab sits over the T band
GROUND = -13.0              # lower edge of the Metal3 ground strap
STACK_GAP = 1.9             # MIM gap from Ck_k down to Cd_k, for 1.64 um of TopMetal1


def draw_slices(canvas):
    """The slices side by side, with their VSS and T bands joined along the row."""
    slices = {}
    x = 0.0
    for key in SLICE_ORDER:
        gain, cascode = OUTSTAGE["slices"][key]
        names = {"VSS": "VSS", "D": "DF" if key == "f" else f"D{key}", "T": "T", "G": "G",
                 "VC2": "VC2" if key == "f" else f"C{key}"}
        pair, bands, (gate_y, _), cascode_y = cascode_pair(
            canvas, (4.0 * gain, gain), (4.0 * cascode, cascode), names, x)
        _, gates = cascode_pattern(gain, cascode)
        bar = [pair.gate_centre(index) for index, net in enumerate(gates) if net == "VC2"]
        slices[key] = {"left": pair.left, "right": pair.right, "bar": (bar[0] - 0.13, bar[-1] + 0.13)}
        x = pair.right + SLICE_GAP
    left, right = slices[SLICE_ORDER[0]]["left"], slices[SLICE_ORDER[-1]]["right"]
    for net in ("VSS", "T"):
        low, high = bands[net]
        canvas.box("Metal2", left, low, right, high)
        canvas.box("Metal3", left, low, right, high)
    return slices, bands, gate_y, cascode_y


def plate_inset(canvas, side):
    """Inset of a cmim's TopMetal1 plate from its MIM, negative where the plate is larger."""
    cell = canvas.layout.create_cell("cmim", "SG13_dev", {"w": f"{side}u", "l": f"{side}u"})
    return canvas.shapes_of(cell, "TopMetal1")[0][0]


def draw_column(canvas, index, left, bar, cascode_y, strap_right):
    """Ck_k over the T band and Cd_k under it, over slice k from its left end.

    Cd_k's top plate runs up the left of the column to a via stack on the cascode gate bar.
    Returns the x of that stack, of the Xk riser and the right end of the column.
    """
    side = OUTSTAGE["slice_decoupling"][index]
    compensation = OUTSTAGE["compensation"][index][0]
    tab = round(left + 0.6 + plate_inset(canvas, side), 3)
    island = tab + 0.82
    if not bar[0] + 0.3 <= island <= bar[1] - 0.3:
        raise SystemExit(f"slice {index}: Ck stack at {island:.2f} misses the bar {bar}")

    # Ck_k, its top plate 1.64 um right of the Ck tab
    inset = plate_inset(canvas, compensation)
    compensation_x = round(tab + 3.3 - inset, 2)
    compensation_y = COMPENSATION_TOP - compensation
    place_cmim(canvas, compensation, compensation_x, compensation_y)
    decoupling_top = compensation_y - STACK_GAP
    plate = place_cmim(canvas, side, left + 0.6, decoupling_top - side)
    if compensation_x + compensation > left + side + 0.6:
        raise SystemExit(f"slice {index}: Ck_{index} overhangs Cd_{index}")

    # T tab over the T band
    t_tab = compensation_x + inset + 0.82
    canvas.stack("Metal3", "Metal4", t_tab - 0.3, 2.8, t_tab + 0.3, 3.7)
    canvas.box("Metal5", t_tab - 0.4, 2.75, t_tab + 0.4, 3.75)
    canvas.via_array("Via4", t_tab - 0.3, 2.8, t_tab + 0.3, 3.7)
    canvas.box("TopVia1", t_tab - 0.21, 3.04, t_tab + 0.21, 3.46)
    canvas.box("TopMetal1", t_tab - 0.82, compensation_y + compensation / 2, t_tab + 0.82, 3.88)

    # Ck tab down onto the cascode gate bar, and Metal2 up to the C track
    canvas.stack("Metal1", "Metal4", island - 0.3, cascode_y - 0.3, island + 0.3, cascode_y + 0.3)
    canvas.box("Metal2", island - 0.3, cascode_y, island + 0.3, TRACKS["C"] + 0.2)
    canvas.box("Metal5", island - 0.4, cascode_y - 0.48, island + 0.4, cascode_y + 0.72)
    canvas.via_array("Via4", island - 0.3, cascode_y - 0.3, island + 0.3, cascode_y + 0.3)
    canvas.box("TopVia1", island - 0.21, cascode_y - 0.09, island + 0.21, cascode_y + 0.33)
    canvas.box("TopMetal1", tab, plate[3] - 1.0, tab + 1.64, cascode_y + 0.75)

    # Xk riser from the bottom plate of Ck_k
    xk_riser = compensation_x + compensation - 0.9
    canvas.via_array("Via4", xk_riser - 0.3, COMPENSATION_TOP - 0.4, xk_riser + 0.3, COMPENSATION_TOP + 0.4)
    canvas.box("Metal4", xk_riser - 0.3, COMPENSATION_TOP - 0.4, xk_riser + 0.3, JOG + 0.2)

    # Cd_k bottom plate to the ground strap, below the vias that the top cell puts on the
    # strap at y = -10 to -4
    low = max(decoupling_top - side - 0.3, GROUND + 0.2)
    high = low + 1.2
    stack_right = min(left + side + 0.2, strap_right)
    canvas.via_array("Via4", left + 1.0, low, stack_right, high)
    canvas.box("Metal4", left + 1.0, low, stack_right, high)
    canvas.via_array("Via3", left + 1.0, low, stack_right, high)
    return island, xk_riser, left + side + 1.2


def draw_driver(canvas, index, x0):
    """Both inverters, Sw_k and Rk_k of slice k, on the channel tracks, from x0 rightwards.

    Returns the S input's x, the Ck drains' x, the upper terminal of Rk_k, the right end and
    the right end of the supply ties.
    """
    (inverter_n, inverter_p), (gate_n, gate_p) = OUTSTAGE["inverter"], OUTSTAGE["gate_driver"]
    gate_p = gate_p[index]
    _, strip, switch_width = OUTSTAGE["compensation"][index]
    x = x0
    tap = DEVICE_TOP - 1.0
    canvas.place("ptap1", {"w": "1u", "l": "1u"}, x, tap)
    drop(canvas, x + 0.5, tap + 0.2, TRACKS["VSS"])
    x += 1.6

    devices = {}
    for name, kind, (width, fingers), source, drain in [
            ("In", "nmos", inverter_n, "VSS", "N"),
            ("Gn", "nmos", gate_n, "VSS", "C"),
            ("Sw", "nmos", (switch_width, OUTSTAGE["switch_fingers"][index]), "VSS", "Y"),
            ("Gp", "pmos", gate_p, "VC2", "C"),
            ("Ip", "pmos", inverter_p, "VDD", "N")]:
        if name == "Gp":
            x += 0.4
            well_left = x - 0.5
        mos = Mos(canvas, kind, width, fingers, x, DEVICE_TOP - round(width / fingers, 3))
        mos.widen()
        for centre in mos.sources():
            drop(canvas, centre, mos.bottom, TRACKS[source])
        for centre in mos.drains():
            drop(canvas, centre, mos.bottom, TRACKS[drain])
        devices[name] = (mos, mos.gate_strap(above=True))
        x = mos.right + 0.8

    # N: gates of Gn, Sw and Gp on one bar, down to the drains of In and Ip by Metal3
    (gn, (bar_left, bar_bottom, _, bar_top)), (gp, (_, _, bar_right, _)) = devices["Gn"], devices["Gp"]
    canvas.box("Metal1", bar_left, bar_bottom, bar_right, bar_top)
    bar_y = (bar_bottom + bar_top) / 2
    link = devices["Sw"][0].gate_centre(0)
    canvas.box("Via1", link - 0.095, bar_y - 0.095, link + 0.095, bar_y + 0.095)
    canvas.box("Metal2", link - 0.2, bar_y - 0.2, link + 0.2, bar_y + 0.2)
    canvas.box("Via2", link - 0.095, bar_y - 0.095, link + 0.095, bar_y + 0.095)
    canvas.box("Metal3", link - 0.2, TRACKS["N"] - 0.2, link + 0.2, bar_y + 0.2)
    canvas.box("Via2", link - 0.095, TRACKS["N"] - 0.095, link + 0.095, TRACKS["N"] + 0.095)
    first, last = devices["In"][0], devices["Ip"][0]
    track(canvas, TRACKS["N"], first.drains()[0] - 0.2, last.drains()[0] + 0.2)

    # S: gates of In and Ip
    for name in ("In", "Ip"):
        mos, strap = devices[name]
        drop(canvas, mos.gate_centre(0), (strap[1] + strap[3]) / 2, S_TRACK)
    s_input = first.gate_centre(0)
    track(canvas, S_TRACK, s_input - 0.2, last.gate_centre(0) + 0.2)

    # NWELL AND ITS TIE
    x += 0.4
    canvas.place("ntap1", {"w": "1u", "l": "3u"}, x, DEVICE_TOP - 3.0)
    drop(canvas, x + 0.5, DEVICE_TOP - 2.8, TRACKS["VDD"])
    well_bottom = min(devices[name][0].bottom for name in ("Gp", "Ip")) - 0.31
    canvas.box("NWell", well_left, well_bottom, x + 1.24, DEVICE_TOP + 0.7)

    # Rk_k: Yk below on the Y track, Xk above
    lower, upper, _ = place_folded(canvas, strip, 0, x + 3.14, TRACKS["Y"])
    canvas.stack("Metal1", "Metal2", lower[0] - 0.2, lower[1] - 0.15, lower[0] + 0.2, lower[1] + 0.15)
    switch = devices["Sw"][0]
    track(canvas, TRACKS["Y"], switch.drains()[0] - 0.2, lower[0] + 0.2)
    canvas.stack("Metal1", "Metal4", upper[0] - 0.2, upper[1] - 0.2, upper[0] + 0.2, upper[1] + 0.2)
    drains = gn.drains() + gp.drains()
    return s_input, drains, upper, x + 3.14, x + 1.0


def draw_outstage():
    canvas = Canvas("outstage")
    slices, bands, gate_y, cascode_y = draw_slices(canvas)
    left, right = slices[SLICE_ORDER[0]]["left"], slices[SLICE_ORDER[-1]]["right"]

    # GROUND STRAP AND SUBSTRATE TIES
    # Metal3 carries 2 mA/um and Via2 0.4 mA a cut (the kit's technology LEF), so the strap
    # takes the drain current straight down across the whole width of the row.
    canvas.box("Metal3", left, GROUND, right, bands["VSS"][1])
    tie = -2.6
    canvas.place("ptap1", {"w": f"{round(right - left, 2)}u", "l": "1u"}, left, tie)
    canvas.stack("Metal1", "Metal3", left + 0.08, tie + 0.1, right - 0.08, tie + 0.9)
    canvas.label("Metal3", "VSS", left + 2.0, GROUND + 2.0, left + 1.0, GROUND + 1.0,
                 left + 3.0, GROUND + 3.0)

    # CAPACITORS ABOVE THE ROW: Cd, Cp, Cs
    row = 10.0
    decoupling, shunt, series = OUTSTAGE["decoupling"], OUTSTAGE["shunt"], OUTSTAGE["series"]
    decoupling_x = 0.0
    shunt_x = decoupling_x + decoupling + 2.2
    series_x = shunt_x + shunt + 6.0
    place_cmim(canvas, decoupling, decoupling_x, row)
    shunt_plate = place_cmim(canvas, shunt, shunt_x, row)
    series_plate = place_cmim(canvas, series, series_x, row)
    # Cd and Cp share their VSS bottom plate
    canvas.box("Metal5", decoupling_x + decoupling, row - 0.6, shunt_x, row + shunt + 0.6)

    # RFOUT: bottom plate of Cs to the top plate of Cp, TopVia1 on a tab of the Cs plate.
    # The tab keeps the RFOUT TopMetal1 1.8 um from the top plate of Cs (T).
    tab = series_x - 3.0
    canvas.box("Metal5", tab, row - 0.6, series_x, row + shunt)
    canvas.box("TopMetal1", shunt_plate[2] - 0.5, shunt_plate[1], series_x - 1.8, shunt_plate[3])
    canvas.via_array("TopVia1", tab - 0.2, row + 1.0, series_x - 1.8, shunt_plate[3] - 1.0)
    canvas.label("Metal5", "RFOUT", series_x + series / 2, row - 0.3, series_x, row - 0.6,
                 series_x + series, row)

    # T: row to the top plate of Cs, on its right. The Metal3 up from the band stops short
    # of the Ck stack of the next slice.
    strap_left, strap_right = series_x + series + 0.6, series_x + series + 3.2
    canvas.box("Metal3", strap_left - 4.0, bands["T"][0], strap_right + 4.0, 8.0)
    pad = (strap_left - 1.8, 5.0, strap_right + 1.8, 8.0)
    canvas.stack("Metal3", "Metal5", *pad)
    canvas.box("TopMetal1", *pad)
    canvas.via_array("TopVia1", *pad)
    canvas.box("TopMetal1", strap_left, pad[1], strap_right, series_plate[3])
    canvas.box("TopMetal1", series_plate[2] - 0.5, series_plate[1], strap_right, series_plate[3])
    canvas.label("TopMetal1", "T", (strap_left + strap_right) / 2, 6.5, strap_left, 5.5, strap_right, 7.5)

    # VC2: top plate of Cd down to the VC2 track
    riser = 20.0
    canvas.stack("Metal2", "Metal4", riser - 0.2, TRACKS["VC2"] - 0.2, riser + 0.2, TRACKS["VC2"] + 0.2)
    canvas.box("Metal4", riser - 0.35, 6.7, riser + 0.35, TRACKS["VC2"] + 0.2)
    canvas.stack("Metal4", "Metal5", riser - 0.35, 6.7, riser + 0.35, 7.4)
    canvas.box("TopMetal1", riser - 0.9, 6.2, riser + 0.9, row + 1.0)
    canvas.box("TopVia1", riser - 0.21, 6.84, riser + 0.21, 7.26)
    canvas.label("TopMetal1", "VC2", riser, 8.0, riser - 0.9, 7.5, riser + 0.9, 8.5)

    # fixed slice: cascode gate bar up to the VC2 track
    bar_left, bar_right = slices["f"]["bar"]
    x = bar_left + 1.0
    while x < bar_right - 0.5:
        drop(canvas, x, cascode_y, TRACKS["VC2"])
        x += 3.0

    # COLUMNS OF CMIMS OVER THE SWITCHED SLICES
    switched = [key for key in SLICE_ORDER if key != "f"]
    columns = {key: draw_column(canvas, key, slices[key]["left"], slices[key]["bar"], cascode_y, right)
               for key in switched}

    # DRIVERS IN THE CHANNEL
    # Packed rightwards from the first slice of each side of the fixed one, so that the
    # right side ends before the top cell's supply trunks at x = 155.5.
    drivers = {}
    x = left
    for key in switched:
        if key == SLICE_ORDER[SLICE_ORDER.index("f") + 1]:
            x = slices[key]["left"]
        drivers[key] = draw_driver(canvas, key, x)
        x = drivers[key][3] + 1.0
    ties = max(driver[4] for driver in drivers.values())

    # Ck tracks and Xk jogs, each within its own slice's reach
    spans = []
    for key in switched:
        island, xk_riser, _ = columns[key]
        _, drains, (upper_x, upper_y), _, _ = drivers[key]
        low, high = min([island] + drains) - 0.3, max([island] + drains) + 0.3
        track(canvas, TRACKS["C"], low, high)
        spans.append((low, high))
        canvas.box("Metal4", min(xk_riser, upper_x) - 0.3, JOG - 0.2, max(xk_riser, upper_x) + 0.3, JOG + 0.2)
        canvas.box("Metal4", upper_x - 0.2, JOG - 0.2, upper_x + 0.2, upper_y + 0.2)
        others = [columns[other][1] for other in switched if other != key]
        if any(min(xk_riser, upper_x) - 0.9 < other < max(xk_riser, upper_x) + 0.9 for other in others):
            raise SystemExit(f"slice {key}: Xk jog crosses another Xk riser")
    spans.sort()
    if any(a[1] + 0.21 > b[0] for a, b in zip(spans, spans[1:])):
        raise SystemExit(f"Ck tracks overlap: {spans}")

    # SUPPLY TRACKS
    # VDD comes up past the right end of the row, so VSS and VC2 stop short of it. It passes
    # under the last Rk_k, which may reach further right than the row.
    supply = max(right, ties) + 0.6
    track(canvas, TRACKS["VSS"], left, supply - 0.8)
    track(canvas, TRACKS["VC2"], left, supply - 0.8)
    track(canvas, TRACKS["VDD"], left, supply + 0.3)
    canvas.box("Metal2", supply - 0.3, GROUND - 3.0, supply + 0.3, TRACKS["VDD"] + 0.2)

    # VSS risers between neighbouring columns to the strap and the VSS track, and under Cd
    # and Cp on up to their bottom plate
    split = SLICE_ORDER.index("f")
    lanes = []
    for side in (SLICE_ORDER[:split], SLICE_ORDER[split + 1:]):
        for first, second in zip(side, side[1:]):
            lanes.append(round((columns[first][1] + columns[second][0]) / 2, 2))
    lanes.append(round(min(columns[SLICE_ORDER[split - 1]][1] + 1.2, shunt_x + shunt + 0.2), 2))
    for lane in lanes:
        under_plate = lane + 0.35 <= shunt_x + shunt + 0.6
        top = row - 0.1 if under_plate else TRACKS["VSS"] + 0.2
        canvas.box("Metal4", lane - 0.3, bands["VSS"][0], lane + 0.3, top)
        canvas.via_array("Via3", lane - 0.3, bands["VSS"][0], lane + 0.3, bands["VSS"][1])
        canvas.stack("Metal2", "Metal4", lane - 0.3, TRACKS["VSS"] - 0.2, lane + 0.3, TRACKS["VSS"] + 0.2)
        if under_plate:
            canvas.via_array("Via4", lane - 0.3, row - 0.55, lane + 0.3, row - 0.1)

    # SLICE CONTROLS
    # Metal2 lines above the drivers and Metal3 down to each driver and up to the pins. The
    # lines pass under Cs, whose bottom plate is RFOUT, and Metal2 couples to it about half
    # as much as Metal3 would. Slice 5's driver lies under the pins, so its line is the lowest.
    top_edge = row + series + 0.6
    lines = {key: BUS + 0.8 * BUS_ORDER.index(key) for key in switched}
    for key in switched:
        pin = PINS[0] + PINS[1] * key
        s_input = drivers[key][0]
        y = lines[key]
        for other in switched:
            other_pin = PINS[0] + PINS[1] * other
            if abs(s_input - other_pin) < 0.61 and lines[other] < y:
                raise SystemExit(f"S{key} meets the riser of S{other}")
        canvas.box("Metal3", s_input - 0.2, S_TRACK - 0.2, s_input + 0.2, y + 0.2)
        canvas.box("Metal2", min(s_input, pin) - 0.2, y - 0.2, max(s_input, pin) + 0.2, y + 0.2)
        for x, y_via in ((s_input, S_TRACK), (s_input, y), (pin, y), (pin, top_edge - 0.6)):
            canvas.via_array("Via2", x - 0.2, y_via - 0.2, x + 0.2, y_via + 0.2)
        canvas.box("Metal3", pin - 0.2, y - 0.2, pin + 0.2, top_edge - 0.4)
        canvas.box("Metal2", pin - 0.2, top_edge - 1.0, pin + 0.2, top_edge)
        canvas.label("Metal2", f"S{key}", pin, top_edge - 0.5, pin - 0.2, top_edge - 1.0, pin + 0.2, top_edge)

    # INPUT: Cc and Rg left of the row, on the gate line
    coupling = OUTSTAGE["coupling"]
    coupling_x, coupling_y = -4.0 - coupling, -1.0 - coupling
    place_cmim(canvas, coupling, coupling_x, coupling_y)
    canvas.box("Metal1", -4.4, gate_y - 0.13, right, gate_y + 0.13)
    canvas.stack("Metal1", "Metal5", -4.4, gate_y - 0.4, -3.6, gate_y + 0.4)
    canvas.label("TopMetal1", "IN", coupling_x + coupling / 2, coupling_y + coupling / 2,
                 coupling_x + 1.0, coupling_y + 1.0, coupling_x + coupling - 1.0,
                 coupling_y + coupling - 1.0)
    strip, bends = OUTSTAGE["gate_resistor"]
    lower, upper, _ = place_folded(canvas, strip, bends, -1.55, gate_y - 8.5)
    canvas.box("Metal1", upper[0] - 0.23, upper[1] - 0.15, upper[0] + 0.23, gate_y + 0.13)
    canvas.label("Metal1", "VG2", lower[0], lower[1], lower[0] - 0.23, lower[1] - 0.15,
                 lower[0] + 0.23, lower[1] + 0.15)

    # VDD band below the strap, fed up past the right end of the row
    canvas.box("Metal2", left, GROUND - 3.0, supply + 0.3, GROUND - 1.0)
    canvas.label("Metal2", "VDD", left + 2.0, GROUND - 2.0, left + 1.0, GROUND - 3.0,
                 left + 3.0, GROUND - 1.0)
    return canvas


def main():
    canvas, strap_x, rows = draw_capbank()
    draw_bank_bias(canvas, strap_x, rows)
    canvas.write()
    draw_outstage().write()


main()
