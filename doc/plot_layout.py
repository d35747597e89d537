#------------------------------------------------------------------------------
# plot_layout.py   Picture of the built REGARD layout
#------------------------------------------------------------------------------
"""Writes doc/layout.png from build/layout/regard.gds (make layout first)."""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT    = Path(__file__).resolve().parent.parent
GDS     = ROOT / "build" / "layout" / "regard.gds"
FIGURE  = ROOT / "doc" / "layout.png"
PIXELS  = 600

# layer, datatype, colour, dither pattern; drawn in this order
LAYERS = [
    (31, 0,  0x8ab0ff, 1),    # NWell
    (1,  0,  0x20a020, 0),    # Activ
    (5,  0,  0xd02020, 0),    # GatPoly
    (8,  0,  0x4040ff, 1),    # Metal1
    (10, 0,  0xc08020, 1),    # Metal2
    (30, 0,  0x20c0c0, 1),    # Metal3
    (50, 0,  0xc040c0, 1),    # Metal4
    (67, 0,  0x808080, 1),    # Metal5
    (36, 0,  0xe0c000, 1),    # MIM
    (126, 0, 0x606000, 2),    # TopMetal1
]


def main():
    if not GDS.is_file():
        print(f"plot_layout: no {GDS.relative_to(ROOT)}; run make layout", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.max_hier()
    for layer, datatype, colour, dither in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = dither
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = round(PIXELS * box.height() / box.width())
    view.save_image(str(FIGURE), PIXELS, height)
    print(f"wrote {FIGURE.relative_to(ROOT)}, {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
