import os
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ["KLAYOUT_PATH"]) / "tech" / "sg13g2.lyp"
WIDTH = 360
WIDTHS = {"parlo_core": 960}   # the top cell, wide enough to show the straps

for cell in ("bias", "instage", "outstage", "capbank", "peakdet", "comparator", "parlo_core"):
    view = pya.LayoutView()
    view.load_layout(str(ROOT / "build" / "gds" / f"{cell}.gds"), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    width = WIDTHS.get(cell, WIDTH)
    height = int(width * box.height() / box.width())
    view.save_image(str(ROOT / "doc" / f"layout_{cell}.png"), width, height)
