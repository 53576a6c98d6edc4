# robdrv layout pictures

import os

import pya

# pictures for the documents: layout, picture, width in pixels, and the box shown (um, or the whole cell)
PICTURES = [
    ("build/layout/robdrv.gds", "doc/robdrv.png", 1000, None),
    ("build/layout/robdrv_core.gds", "doc/robdrv_core.png", 900, None),
    ("build/layout/robdrv_core.gds", "doc/robdrv_core_units.png", 1000, (44.0, -0.5, 94.0, 21.0)),
]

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
    ((134, 0), 0x757575, "TopMetal2"),
]


def picture(gds, png, width, box):
    """Draw the chosen layers, the plates and the top metals hatched, at a width that keeps the file small."""
    print(f"png: reading {gds}")
    view = pya.LayoutView()
    view.load_layout(gds, False)
    view.clear_layers()
    for (number, datatype), colour, name in SHOWN:
        properties = pya.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5 if number in (67, 126, 36, 134) else 0
        properties.transparent = False
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    if box is None:
        view.zoom_fit()
        box = view.active_cellview().cell.dbbox()
    else:
        box = pya.DBox(*box)
        view.zoom_box(box)
    height = int(width * box.height() / box.width()) + 1
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image(png, width, height)
    print(f"png: wrote {png}, {width} x {height} pixels, {os.path.getsize(png) // 1024} kB")


for gds, png, width, box in PICTURES:
    picture(gds, png, width, box)
