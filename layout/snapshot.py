"""Layout picture of a drawn cell or a routed block."""

import pya

# Layers shown: a drawn cell's drawing layers (Activ, GatPoly, PolyRes, NWell, Metal1 to Metal5,
# MIM, TopMetal1), or a routed block's Metal1 to Metal5 and TopMetal1 alone
ROUTING = {(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)}
DRAWING = ROUTING | {(1, 0), (5, 0), (128, 0), (31, 0), (36, 0)}

# Variables from the command line: gds, lyp, png, and optionally layers ("routing") and width
shown = ROUTING if globals().get("layers") == "routing" else DRAWING
pixels = int(globals().get("width", 1000))

# Load the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Hide implants, markers and texts
props_iter = view.begin_layers()
while not props_iter.at_end():
    props = props_iter.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(props_iter, props)
    props_iter.next()
view.zoom_fit()

# The height from the cell's aspect ratio
box = view.active_cellview().cell.dbbox()
view.save_image(png, pixels, max(200, int(round(pixels * box.height() / box.width()))))
print(f"snapshot: {png}")
