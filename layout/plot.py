# ------------------------------------------------------------------------------
# plot.py  PNG of the drawn core for the documents
# ------------------------------------------------------------------------------
"""Writes a PNG of the drawn core from its GDS (make layout-png writes doc/core_layout.png)."""

import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers of the kit (layer, datatype) and their colours
LAYERS = [
    ((64, 20), 0x9fd89f, "nwell"),
    ((65, 20), 0x6fbf4f, "diff"),
    ((66, 20), 0xd04040, "poly"),
    ((67, 20), 0x8080ff, "li"),
    ((68, 20), 0x4060ff, "met1"),
    ((69, 20), 0xff40ff, "met2"),
    ((70, 20), 0x40e0e0, "met3"),
    ((71, 20), 0xe0a000, "met4"),
    ((89, 44), 0x808080, "capm"),
]


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    layout = view.cellview(0).layout()
    for (layer, datatype), colour, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        properties.name = name
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    top = layout.top_cell()
    box = top.dbbox()
    width = 900
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"wrote {png} ({box.width():.1f} x {box.height():.1f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
