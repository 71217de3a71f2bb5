# Picture of the integrator1 layout for the documents:
# klayout -zz -r layout/plot.py -rd gds=build/layout/integrator1.gds -rd out=doc/integrator1_layout.png
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# implants, wells and markers only cloud the picture
hidden = {(93, 44), (94, 20), (125, 44), (95, 20), (64, 20), (235, 4), (86, 20), (66, 13)}
layout = view.cellview(0).layout()
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if props.layer_index() >= 0:
        info = layout.get_info(props.layer_index())
        if (info.layer, info.datatype) in hidden:
            props.visible = False
            view.set_layer_properties(layer, props)
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(out, 900, 1060)
