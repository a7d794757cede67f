# lr_frontend picture

import sys

import klayout.db as db
import klayout.lay as lay

GDS, PNG = sys.argv[1], sys.argv[2]

# layer, colour, dither pattern (0 solid, 1 hollow, 5 to 9 hatched)
STYLE = [
    ((31, 0), 0xd8d0a0, 9), ((1, 0), 0x40b040, 0), ((44, 0), 0xc06000, 1), ((5, 0), 0xd02020, 0),
    ((8, 0), 0x3060d0, 5), ((10, 0), 0x9040c0, 6), ((30, 0), 0x20a0a0, 7), ((50, 0), 0xc08000, 8),
    ((67, 0), 0x808080, 9), ((36, 0), 0xe06080, 1), ((126, 0), 0x804020, 6), ((128, 0), 0xe0a000, 5),
]

# draw the main layers only, thin lines on white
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
view.save_image_with_options(PNG, 1200, 840, 0, 0, 0, db.DBox(), False)
print(f"render.py: wrote {PNG}")
