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
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    if node.source_layer >= 0:
        visible = (node.source_layer, node.source_datatype) in shown
        node.visible = visible
        view.set_layer_properties(it, node)
    it.next()

view.zoom_fit()
view.save_image(png, 1000, 960)

# name the generator in a text chunk after the header
with open(png, "rb") as image:
    data = image.read()
text = b"Software\0layout/plot_layout.py from build/gds/menbias_buffer.gds"
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
header_end = 8 + 25
with open(png, "wb") as image:
    image.write(data[:header_end] + chunk + data[header_end:])
