# robdrv core layout picture

import os

import pya

GDS = "build/layout/robdrv_core.gds"
PNG = "doc/robdrv_core.png"
WIDTH = 900

# layers shown, bottom up, with their colours
SHOWN = [
    ((31, 0), 0xc8e6c9, "NWell"),
    ((1, 0), 0x2e7d32, "Activ"),
    ((128, 0), 0x8d6e63, "PolyRes"),
    ((5, 0), 0xd32f2f, "GatPoly"),
    ((8, 0), 0x1565c0, "Metal1"),
    ((10, 0), 0x6a1b9a, "Metal2"),
    ((30, 0), 0x00838f, "Metal3"),
    ((50, 0), 0xef6c00, "Metal4"),
    ((67, 0), 0x9e9d24, "Metal5"),
    ((36, 0), 0x424242, "MIM"),
    ((126, 0), 0xf9a825, "TopMetal1"),
]

# read the layout and draw the chosen layers, the capacitor plates hatched
print(f"png: reading {GDS}")
view = pya.LayoutView()
view.load_layout(GDS, False)
view.clear_layers()
for (number, datatype), colour, name in SHOWN:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{number}/{datatype}@1"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 5 if number in (67, 126, 36) else 0
    properties.transparent = False
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# write the picture at a width that keeps the file small
box = view.active_cellview().cell.dbbox()
height = int(WIDTH * box.height() / box.width()) + 1
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, WIDTH, height)
print(f"png: wrote {PNG}, {WIDTH} x {height} pixels, {os.path.getsize(PNG) // 1024} kB")
