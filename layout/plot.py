# PNG of the drawn array for the documents (klayout -zz -r layout/plot.py)
import os
import pya

GDS = os.environ.get("ARRAY_GDS", "build/layout/array.gds")
PNG = os.environ.get("ARRAY_PNG", "doc/array_layout.png")
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# Only the drawing layers are shown, to keep the picture readable at this size
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(layer, props)
    layer.next()

view.save_image(PNG, 1200, 680)
