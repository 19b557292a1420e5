# Generates doc/vsacore_layout.png from build/layout/vsacore.gds (run: $PYTHON_EXE layout/plot.py)
import os

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/vsacore.gds"
PNG = "doc/vsacore_layout.png"

# layer, datatype, colour; drawn bottom up
LAYERS = [
    (1, 0, 0x40A040, "Activ"),
    (5, 0, 0xC03030, "GatPoly"),
    (8, 0, 0x3050D0, "Metal1"),
    (10, 0, 0xD0A020, "Metal2"),
    (30, 0, 0x20A0A0, "Metal3"),
    (50, 0, 0xA040C0, "Metal4"),
    (67, 0, 0x808080, "Metal5"),
    (36, 0, 0xE07020, "MIM"),
    (126, 0, 0x603010, "TopMetal1"),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(GDS, True)
view.max_hier()
view.clear_layers()
for layer, datatype, colour, name in LAYERS:
    props = lay.LayerProperties()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()

os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, 1100, 680)
print(PNG, os.path.getsize(PNG), "bytes")
