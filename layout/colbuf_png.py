# colbuf layout picture, drawn with KLayout (klayout -zz -r layout/colbuf_png.py)

import os

import pya

source = "build/layout/colbuf.gds"
turned = "build/layout/colbuf_turned.gds"
picture = "doc/colbuf_layout.png"

# Turn the strip on its side so that it fits a page
print(f"colbuf_png: reading {source}")
layout = pya.Layout()
layout.read(source)
strip = layout.top_cell()
page = layout.create_cell("colbuf_turned")
page.insert(pya.CellInstArray(strip.cell_index(), pya.Trans(pya.Trans.R90)))
page.write(turned)

# Show the layers that carry the design
shown = {
    (64, 20): ("nwell", 0xa0a0ff, 1),
    (65, 20): ("diff", 0x40c040, 0),
    (65, 44): ("tap", 0x208020, 0),
    (66, 20): ("poly", 0xe04040, 0),
    (67, 20): ("li1", 0xc0a060, 1),
    (68, 20): ("met1", 0x4080ff, 1),
    (69, 20): ("met2", 0xd040d0, 1),
    (70, 20): ("met3", 0x40c0c0, 1),
    (89, 44): ("capm", 0xff8000, 1),
    (71, 20): ("met4", 0x808000, 1),
}
view = pya.LayoutView()
view.load_layout(turned, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.clear_layers()
for (layer, datatype), (name, colour, pattern) in shown.items():
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()

# Write the picture
os.makedirs(os.path.dirname(picture), exist_ok=True)
view.save_image(picture, 3200, 190)
os.remove(turned)
print(f"colbuf_png: wrote {picture} ({os.path.getsize(picture) // 1024} kB)")
