import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# drawing order and colours, lowest layer first
STYLE = [
    ((64, 20), 0x806040, 3), ((65, 20), 0x30a030, 1), ((65, 44), 0x208060, 1),
    ((66, 20), 0xd03030, 1), ((67, 20), 0x9060c0, 2), ((68, 20), 0x3060e0, 2),
    ((69, 20), 0xe0a020, 2), ((70, 20), 0x20b0b0, 2), ((89, 44), 0xc040a0, 1),
    ((71, 20), 0x808080, 2),
]

for name in sys.argv[1:]:
    view = lay.LayoutView()
    view.load_layout(os.path.join(ROOT, "build", "layout", name + ".gds"), True)
    view.clear_layers()
    for (layer, datatype), colour, pattern in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.bbox()
    width = 1200
    height = max(100, int(width * box.height() / box.width()))
    view.save_image(os.path.join(ROOT, "doc", f"layout_{name}.png"), width, height)
