# PNG of a GDS, a few layers in flat colours; runs under the klayout module ($PYTHON_EXE)
import sys

import klayout.lay as lay

COLOURS = [
    ((31, 0), 0xe8e0c0, "NWell"),
    ((1, 0), 0x40a040, "Activ"),
    ((5, 0), 0xd03030, "GatPoly"),
    ((128, 0), 0xd03030, "PolyRes"),
    ((8, 0), 0x3050d0, "Metal1"),
    ((10, 0), 0xc0a000, "Metal2"),
    ((30, 0), 0x9040c0, "Metal3"),
    ((50, 0), 0x20a0a0, "Metal4"),
    ((67, 0), 0xa0a0a0, "Metal5"),
    ((36, 0), 0xf08030, "MIM"),
    ((126, 0), 0x804020, "TopMetal1"),
]

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.clear_layers()
for (layer, datatype), colour, name in COLOURS:
    node = lay.LayerPropertiesNode()
    node.source = f"{name} {layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0 if layer in (31, 67) else 5
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()

# within 800 x 900 pixels, at the cell's own aspect ratio
area = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
scale = min(800 / area.width(), 900 / area.height())
view.save_image_with_options(png, max(100, round(area.width() * scale)), max(100, round(area.height() * scale)), 0, 0, 0, area, False)
