# Layout picture for the user guide
#
# Generates doc/layout.png from the drawn array. Run it in batch KLayout:
#   klayout -zz -rd gds=build/layout/dac_array.gds -rd png=doc/layout.png -r scripts/plot_layout.py
import os
import sys

import pya

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH, HEIGHT = 900, 720
SHOWN = {"1/0", "5/0", "8/0", "10/0", "30/0", "50/0"}

# Read the arguments
gds = globals().get("gds", "build/layout/dac_array.gds")
png = globals().get("png", "doc/layout.png")
if not os.path.isfile(gds):
    print(f"plot_layout: no layout {gds}", file=sys.stderr)
    sys.exit(1)

# Load the array with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(LAYERS)
view.max_hier()

# Show diffusion, poly and the four metals only
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current().dup()
    properties.visible = properties.source.split("@")[0] in SHOWN
    view.set_layer_properties(layer, properties)
    layer.next()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Write the picture
print(f"plot_layout: writing {png} from {gds}")
view.save_image_with_options(png, WIDTH, HEIGHT, 1, 1, 0, pya.DBox(), False)
print(f"plot_layout: {os.path.getsize(png)} bytes")
