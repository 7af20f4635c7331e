import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from draw import Canvas, Mos, cascode_pair, place_cmim  # noqa: E402

# DEVICE SIZES
# Transistors: total width and fingers in um, as in ip/instage.sp.
INSTAGE = {
    "block": 40.0,                     # Cin side
    "source": 13.0,                    # Cx side
    "decoupling": 30.0,                # Cd side
    "coupling": 40.0,                  # Cr side
    "gate_length": 4.46,               # Rg, length of each of its four strips
    "gate_bends": 3,                   # Rg
    "damping": (12.0, 2.0),            # R1 width and length
    "gain": (240, 60),                 # M1
    "cascode": (240, 60),              # M1c
    "triode": (48, 12),                # Mr
}

NETS = {"VSS": "S", "D": "X", "T": "D1", "G": "G", "VC2": "VC1"}   # cascode_pattern names to this stage's


def stack_pad(canvas, low, high, x, y, half):
    canvas.stack(low, high, x - half, y - half, x + half, y + half)


def draw_instage():
    canvas = Canvas("instage")
    # GAIN PAIR ON ONE DIFFUSION
    pair, bands, (gate_y, gate_start), cascode_y = cascode_pair(canvas, INSTAGE["gain"],
                                                                INSTAGE["cascode"], NETS)

    # S AND D1 STRAPS
    # Metal3 carries 2 mA/um and Via2 0.4 mA a cut (the kit's technology LEF). Each band has
    # about 250 cuts against the 12 that 4.5 mA needs, and each strap spans the whole pair,
    # so the current turns towards its pin in Metal3 several um wide. Beyond its band a
    # stripe carries at most 0.1 mA, under the 0.16 mA of the PCell's Metal1 (1 mA/um).
    source_bottom, drain_top = -4.5, 9.0
    canvas.box("Metal3", pair.left, source_bottom, pair.right, bands["S"][1])
    canvas.box("Metal3", pair.left, bands["D1"][0], pair.right, drain_top)

    # SUBSTRATE TIE
    # Metal1 only under the S strap, to keep S off VSS, and Metal2 beyond the pair.
    tie, tie_right = -2.6, 104.0
    canvas.place("ptap1", {"w": f"{tie_right}u", "l": "1u"}, 0.0, tie)
    canvas.box("Metal1", 0.08, tie + 0.1, tie_right - 0.08, tie + 0.9)
    canvas.stack("Metal1", "Metal2", pair.right + 0.6, tie + 0.1, tie_right - 0.08, tie + 0.9)

    # S beside VSS, for a short Ls
    canvas.label("Metal3", "S", pair.right - 1.5, source_bottom + 0.5, pair.right - 2.5, source_bottom,
                 pair.right - 0.5, source_bottom + 1.0)
    canvas.label("Metal2", "VSS", pair.right + 1.5, tie + 0.5, pair.right + 1.0, tie + 0.1, pair.right + 2.0,
                 tie + 0.9)

    # G: gate bar, Rg and Cx top plate at the left end of the pair
    riser = -1.7
    canvas.box("Metal1", riser - 0.4, gate_y - 0.13, gate_start, gate_y + 0.13)
    stack_pad(canvas, "Metal1", "Metal5", riser, gate_y, 0.4)
    canvas.box("TopVia1", riser - 0.21, gate_y - 0.21, riser + 0.21, gate_y + 0.21)
    side = INSTAGE["source"]
    source_x, source_y = -3.5 - side, -1.0 - side
    source_plate = place_cmim(canvas, side, source_x, source_y)
    canvas.box("TopMetal1", source_plate[2] - 2.0, gate_y - 2.5, riser + 0.9, gate_y + 0.9)
    canvas.label("TopMetal1", "G", riser, gate_y, riser - 0.5, gate_y - 0.5, riser + 0.5, gate_y + 0.5)

    # Cx bottom plate to the S strap, on a tab below the gate riser
    canvas.box("Metal5", source_x + side, source_bottom + 0.1, 3.0, -3.0)
    canvas.stack("Metal3", "Metal5", 0.3, source_bottom + 0.1, 3.0, -3.0)

    length, bends = INSTAGE["gate_length"], INSTAGE["gate_bends"]
    resistor_x, resistor_y = -4.2, gate_y + 1.6
    canvas.place("rppd", {"w": "0.5u", "l": f"{length}u", "b": bends}, resistor_x, resistor_y)
    terminal = resistor_y - 0.43, resistor_y - 0.17
    canvas.box("Metal1", resistor_x + 0.02, gate_y - 0.13, resistor_x + 0.48, terminal[1])
    canvas.box("Metal1", resistor_x + 0.02, gate_y - 0.13, riser, gate_y + 0.13)
    right_terminal = resistor_x + 2.06, resistor_x + 2.52
    canvas.label("Metal1", "VG1", sum(right_terminal) / 2, sum(terminal) / 2, right_terminal[0], terminal[0],
                 right_terminal[1], terminal[1])

    # DC BLOCK LEFT OF Cx
    block = INSTAGE["block"]
    block_x, block_y = source_x - 1.9 - block, source_y
    block_plate = place_cmim(canvas, block, block_x, block_y)
    canvas.label("TopMetal1", "RFIN", block_x + block / 2, block_y + block / 2, block_x + 1.0,
                 block_y + 1.0, block_x + block - 1.0, block_y + block - 1.0)
    # LGA beside G, for a short Lg
    canvas.label("Metal5", "LGA", block_plate[2] + 0.7, gate_y, block_plate[2] + 0.5, gate_y - 1.0,
                 block_plate[2] + 0.9, gate_y + 1.0)

    # Cr ABOVE THE PAIR, D1 ON ITS TOP PLATE
    coupling = INSTAGE["coupling"]
    coupling_x, coupling_y = pair.right - coupling, 12.0
    coupling_plate = place_cmim(canvas, coupling, coupling_x, coupling_y)
    pad = (coupling_x - 9.0, 5.5, coupling_x - 2.0, drain_top)
    canvas.stack("Metal3", "Metal5", *pad)
    canvas.box("TopMetal1", *pad)
    canvas.via_array("TopVia1", *pad)
    canvas.box("TopMetal1", pad[0], pad[1], coupling_plate[0] + 1.0, coupling_plate[1] + 8.0)
    canvas.label("TopMetal1", "D1", (pad[0] + pad[2]) / 2, 7.0, pad[0] + 1.0, 6.0, pad[2] - 1.0, 8.0)

    # R1 FROM D1 TO VDD
    damping_width, damping_length = INSTAGE["damping"]
    damping_x, damping_y = 0.5, drain_top + 2.0
    canvas.place("rppd", {"w": f"{damping_width}u", "l": f"{damping_length}u"}, damping_x, damping_y)
    canvas.box("Metal3", damping_x, drain_top, damping_x + damping_width, damping_y - 0.13)
    canvas.stack("Metal1", "Metal3", damping_x + 0.02, damping_y - 0.43, damping_x + damping_width - 0.02,
                 damping_y - 0.13)
    supply_y = damping_y + damping_length + 0.28
    canvas.label("Metal1", "VDD", damping_x + damping_width / 2, supply_y, damping_x + 0.02,
                 supply_y - 0.15, damping_x + damping_width - 0.02, supply_y + 0.15)

    # Mr RIGHT OF THE PAIR, RD UP TO THE Cr BOTTOM PLATE
    width, fingers = INSTAGE["triode"]
    finger = width / fingers
    triode = Mos(canvas, "nmos", width, fingers, pair.right + 2.5, 0.0)
    triode_bands = {"VSS": (0.2, finger / 2 - 0.2), "RD": (finger / 2 + 0.2, finger - 0.2)}
    for net, centres in (("VSS", triode.sources()), ("RD", triode.drains())):
        low, high = triode_bands[net]
        canvas.box("Metal2", triode.left, low, triode.right, high)
        for centre in centres:
            canvas.box("Metal1", centre - 0.105, low - 0.05, centre + 0.105, high + 0.05)
            canvas.via_array("Via1", centre - 0.105, low, centre + 0.105, high)
    canvas.box("Metal2", triode.left + 1.0, tie + 0.1, triode.right - 1.0, triode_bands["VSS"][1])
    triode_gate = triode.gate_strap(above=True)
    canvas.label("Metal1", "VC2", triode_gate[2] - 0.4, (triode_gate[1] + triode_gate[3]) / 2,
                 triode_gate[2] - 0.8, triode_gate[1], triode_gate[2], triode_gate[3])

    link = (triode.left + 1.0, triode.right - 1.0)
    tab_top = coupling_y + 3.0
    canvas.box("Metal5", coupling_x + coupling, coupling_y - 0.6, link[1], tab_top)
    canvas.box("Metal4", link[0], triode_bands["RD"][0], link[1], tab_top)
    canvas.via_array("Via4", link[0], coupling_y - 0.6, link[1], tab_top)
    canvas.box("Metal3", link[0], triode_bands["RD"][0], link[1], triode_bands["RD"][1])
    canvas.via_array("Via2", link[0], triode_bands["RD"][0], link[1], triode_bands["RD"][1])
    canvas.via_array("Via3", link[0], triode_bands["RD"][0], link[1], triode_bands["RD"][1])

    # Cd RIGHT OF Mr, VC1 ON ITS TOP PLATE
    decoupling = INSTAGE["decoupling"]
    decoupling_x, decoupling_y = triode.right + 4.0, 7.5
    decoupling_plate = place_cmim(canvas, decoupling, decoupling_x, decoupling_y)
    bar_end = pair.right + 0.9
    canvas.box("Metal1", pair.right - 3.0, cascode_y - 0.13, bar_end, cascode_y + 0.13)
    stack_pad(canvas, "Metal1", "Metal2", bar_end - 0.2, cascode_y, 0.2)
    riser_x, riser_y = decoupling_x - 1.0, cascode_y + 0.8
    canvas.box("Metal2", bar_end - 0.4, riser_y - 0.2, riser_x, riser_y + 0.2)
    canvas.box("Metal2", bar_end - 0.4, cascode_y - 0.2, bar_end, riser_y + 0.2)
    stack_pad(canvas, "Metal2", "Metal5", riser_x, riser_y, 0.4)
    canvas.box("TopVia1", riser_x - 0.21, riser_y - 0.21, riser_x + 0.21, riser_y + 0.21)
    canvas.box("TopMetal1", riser_x - 0.9, riser_y - 0.9, decoupling_plate[0] + 2.0, decoupling_plate[1] + 2.0)
    canvas.label("Metal2", "VC1", riser_x, riser_y, riser_x - 0.4, riser_y - 0.4, riser_x + 0.4, riser_y + 0.4)

    # Cd bottom plate down to the tie
    for x in (decoupling_x + 8.0, decoupling_x + 20.0):
        canvas.box("Metal4", x - 0.5, tie + 0.1, x + 0.5, decoupling_y - 0.1)
        canvas.via_array("Via4", x - 0.5, decoupling_y - 0.55, x + 0.5, decoupling_y - 0.1)
        canvas.stack("Metal2", "Metal4", x - 0.5, tie + 0.1, x + 0.5, tie + 0.9)
    return canvas


draw_instage().write()
