import os
import sys

import klayout.lay as lay

# plot.py GDS PNG WIDTH HEIGHT [LAYER ...]: only the layers named are drawn, all if none.
gds, png, width, height = sys.argv[1], sys.argv[2], int(sys.argv[3]), int(sys.argv[4])
shown = set(sys.argv[5:])
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()

if shown:
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        properties.visible = properties.source_name in shown or properties.name.split(".")[0] in shown
        view.set_layer_properties(layer, properties)
        layer.next()

view.zoom_fit()
view.save_image(png, width, height)
