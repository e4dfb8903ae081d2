"""Render the channel GDS to a small PNG for the documentation."""

import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype, colour) from the bottom of the stack up
LAYERS = [
    ((1, 0), 0x40A040),    # Activ
    ((31, 0), 0xC8C8F0),   # NWell
    ((5, 0), 0xD04040),    # GatPoly
    ((8, 0), 0x4060D0),    # Metal1
    ((10, 0), 0xD0A030),   # Metal2
    ((30, 0), 0x30B0B0),   # Metal3
    ((50, 0), 0xA050C0),   # Metal4
    ((67, 0), 0x808080),   # Metal5
    ((36, 0), 0xF0E060),   # MIM
    ((126, 0), 0xE08040),  # TopMetal1
]


def render(gds, png, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.remove_unused_layers()
    view.zoom_fit()
    box = view.cellview(index).cell.dbbox()
    height = max(200, int(width * box.height() / box.width()) + 20)
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: render.py GDS PNG")
    render(sys.argv[1], sys.argv[2])
