# ------------------------------------------------------------------------------
# layout_plot.py   picture of the drawn sspd
# ------------------------------------------------------------------------------
"""Render a GDS cell to PNG with KLayout's Python module ($PYTHON_EXE)."""

import sys

import klayout.db as db
import klayout.lay as lay

# ==============================================================================
# Layers drawn, bottom to top
# ==============================================================================

LAYERS = [
    ((31, 0),  "NWell",     0xa0a0ff),
    ((1, 0),   "Activ",     0x00c000),
    ((5, 0),   "GatPoly",   0xd00000),
    ((128, 0), "PolyRes",   0x804000),
    ((8, 0),   "Metal1",    0x4080ff),
    ((10, 0),  "Metal2",    0xe0a000),
    ((30, 0),  "Metal3",    0xc000c0),
    ((50, 0),  "Metal4",    0x00c0c0),
    ((67, 0),  "Metal5",    0x808000),
    ((36, 0),  "MIM",       0xff6060),
    ((126, 0), "TopMetal1", 0x606060),
    ((134, 0), "TopMetal2", 0x202020),
]


def render(gds, png, cell=None, width=1600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell) if cell else layout.top_cell()
    view.select_cell(top.cell_index(), index)
    view.clear_layers()
    for (layer, datatype), name, color in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = color
        props.frame_color = color
        props.dither_pattern = 5 if layer in (36, 126, 134, 67) else 2
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    if box.left < 0 < box.right:
        centre = lay.Annotation()
        centre.p1 = db.DPoint(0, box.bottom)
        centre.p2 = db.DPoint(0, box.top)
        centre.style = lay.Annotation.StyleLine
        centre.fmt = "A | B"
        view.insert_annotation(centre)
    height = max(200, int(width * box.height() / max(box.width(), 1e-3)))
    view.save_image(png, width, height)
    return box


if __name__ == "__main__":
    args = sys.argv[1:] or ["build/layout/sspd.gds", "doc/plots/sspd_layout.png", "sspd"]
    if len(args) < 2:
        raise SystemExit("usage: layout_plot.py [LAYOUT.gds OUT.png [CELL]]")
    bbox = render(args[0], args[1], args[2] if len(args) > 2 else None)
    print(f"{bbox.width():.2f} x {bbox.height():.2f} um = {bbox.width() * bbox.height():.0f} um2")
