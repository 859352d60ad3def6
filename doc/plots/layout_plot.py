"""The drawn core as a PNG in the kit's colours: make layout-plot, or
klayout -zz -r doc/plots/layout_plot.py -rd gds=build/layout/cccii.gds -rd png=doc/plots/cccii_layout.png"""
import os

import klayout.lay as lay

gds = globals().get("gds", "build/layout/cccii.gds")
png = globals().get("png", "doc/plots/cccii_layout.png")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# The kit's npn13G2 cells carry text on layers 51 and 63 that would cover the row
layer = view.begin_layers()
while not layer.at_end():
    if layer.current().source_layer in (51, 63):
        properties = layer.current().dup()
        properties.visible = False
        view.set_layer_properties(layer, properties)
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 760, 1000)
