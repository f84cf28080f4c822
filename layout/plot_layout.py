import os
import struct
import sys
import zlib

import pya

gds, png = sys.argv[1], sys.argv[2]
layer_properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layer_properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

# implants and markers hide the devices, so only wells, diffusion, poly and wiring are shown
shown = [((64, 20), "nwell"), ((65, 20), "diff"), ((66, 20), "poly"), ((67, 20), "li1"),
         ((68, 20), "metal1"), ((69, 20), "metal2"), ((70, 20), "metal3"), ((71, 20), "metal4"),
         ((89, 44), "MIM")]
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    if node.source_layer >= 0:
        node.visible = (node.source_layer, node.source_datatype) in dict(shown)
        view.set_layer_properties(it, node)
    it.next()

# layer key and scale bar below the cell, drawn in the view's copy only
layout = view.cellview(0).layout()
top = view.cellview(0).cell
box = top.dbbox()
dbu = layout.dbu
text_layer = layout.layer(255, 0)
node = pya.LayerPropertiesNode()
node.source = "255/0"
node.frame_color = 0x000000
node.fill_color = 0x000000
node.dither_pattern = 0
view.insert_layer(view.end_layers(), node)

font = pya.TextGenerator.default_generator()
size = 2.5
columns = 5
pitch_x = (box.width()) / columns
for number, ((layer, datatype), name) in enumerate(shown):
    x = box.left + (number % columns) * pitch_x
    y = box.bottom - 6.0 - (number // columns) * 5.0
    swatch = pya.DBox(x, y, x + 4.0, y + 3.0)
    top.shapes(layout.layer(layer, datatype)).insert(swatch)
    label = font.text(name, dbu, size).moved(pya.Point(int((x + 5.0) / dbu), int(y / dbu)))
    top.shapes(text_layer).insert(label)

y_bar = box.bottom - 18.0
x_bar = box.left
top.shapes(text_layer).insert(pya.DBox(x_bar, y_bar, x_bar + 10.0, y_bar + 0.8))
for x in (x_bar, x_bar + 10.0):
    top.shapes(text_layer).insert(pya.DBox(x, y_bar - 0.6, x + 0.3, y_bar + 1.4))
label = font.text("10 um", dbu, size).moved(pya.Point(int((x_bar + 12.0) / dbu), int((y_bar - 0.5) / dbu)))
top.shapes(text_layer).insert(label)

view.zoom_box(pya.DBox(box.left - 2.0, y_bar - 3.0, box.right + 2.0, box.top + 2.0))
view.save_image(png, 900, 1000)

# name the generator in a text chunk after the header
with open(png, "rb") as image:
    data = image.read()
text = b"Software\0layout/plot_layout.py from build/gds/menbias_buffer.gds"
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
header_end = 8 + 25
with open(png, "wb") as image:
    image.write(data[:header_end] + chunk + data[header_end:])
