"""Layout picture."""

import pya

# drawing layers shown: Activ, GatPoly, PolyRes, NWell, Metal1 to Metal5, MIM, TopMetal1
SHOWN = {(1, 0), (5, 0), (128, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}

# load the layout with the kit's colours (variables from the command line: gds, lyp, png)
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# hide implants, markers and texts
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(layers, props)
    layers.next()
view.zoom_fit()

# 1000 pixels wide, the height from the cell's aspect ratio
box = view.active_cellview().cell.dbbox()
view.save_image(png, 1000, max(200, int(round(1000 * box.height() / box.width()))))
print(f"snapshot: {png}")
