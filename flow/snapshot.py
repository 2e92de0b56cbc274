"""Picture of the routed pll_ctrl."""

import pya

# Metal1 to Metal5 and TopMetal1
SHOWN = {(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)}

# Load with the kit's colours (gds, lyp and png come from the command line)
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Show the routing layers only
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(layers, props)
    layers.next()
view.zoom_fit()

# Save 800 pixels wide
box = view.active_cellview().cell.dbbox()
view.save_image(png, 800, max(200, int(round(800 * box.height() / box.width()))))
print(f"snapshot: {png}")
