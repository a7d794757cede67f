# lr_control layout picture

import sys

import klayout.db as db
import klayout.lay as lay

GDS, PNG = sys.argv[1], sys.argv[2]

# layer, colour, dither pattern (0 solid, 1 hollow, 5 to 9 hatched)
STYLE = [
    ((8, 0), 0x3060d0, 1), ((10, 0), 0x9040c0, 1), ((30, 0), 0x20a0a0, 1), ((50, 0), 0xc08000, 1),
    ((67, 0), 0x808080, 1), ((126, 0), 0xe0a000, 1), ((50, 22), 0xe0c080, 0), ((67, 22), 0xc0c0c0, 0),
    ((126, 22), 0xf0d890, 0),
]

# draw the metals as outlines and the upper fill solid, on white
view = lay.LayoutView()
view.load_layout(GDS)
view.clear_layers()
for (number, datatype), colour, pattern in STYLE:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{number}/{datatype}@1"
    properties.fill_color = 0xff000000 | colour
    properties.frame_color = 0xff000000 | colour
    properties.transparent = True
    properties.dither_pattern = pattern
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image_with_options(PNG, 700, 700, 0, 0, 0, db.DBox(), False)
print(f"render.py: wrote {PNG}")
