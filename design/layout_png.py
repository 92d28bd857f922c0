# ==============================================================================
# layout_png.py : picture of a drawn block for the datasheet
# ==============================================================================
# klayout -zz -r design/layout_png.py -rd gds=build/gds/lna_core.gds -rd png=OUT [-rd size=480x1000]

import os

import pya

# layer, datatype: name, colour, stipple (0 solid, 1 hollow, 5 light hatch)
LAYERS = {
    (36, 0):  ("MIM",       0x40b080, 5),
    (126, 0): ("TopMetal1", 0xff9900, 1),
    (134, 0): ("TopMetal2", 0x8a4a10, 1),
    (10, 0):  ("Metal2",    0x5060c0, 0),
    (30, 0):  ("Metal3",    0xd02020, 0),
    (8, 0):   ("Metal1",    0x30a0e0, 0),
    (1, 0):   ("Activ",     0x00a000, 0),
    (128, 0): ("PolyRes",   0xe00080, 0),
}

gds = globals().get("gds", "build/gds/lna_core.gds")
png = globals().get("png", "doc/img/lna_core_layout.png")
size = globals().get("size", "480x1000")
# Errors are raised: klayout -zz ends sys.exit(message) silently with status 0.
if not os.path.exists(gds):
    raise RuntimeError(f"layout_png.py: {gds} is missing; run make gds first")
try:
    width, height = (int(side) for side in size.split("x"))
except ValueError:
    raise RuntimeError(f"layout_png.py: size {size} is not WIDTHxHEIGHT in pixels") from None

view = pya.LayoutView()
view.load_layout(gds, 0)
view.clear_layers()
for (number, datatype), (name, colour, stipple) in LAYERS.items():
    node = pya.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@1"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    node.width = 1
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, width, height, 0, 0, 0, pya.DBox(), False)
print(f"wrote {png} from {gds}")
