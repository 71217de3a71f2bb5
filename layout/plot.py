# Picture of the integrator1 layout for the documents.
# klayout -zz -r layout/plot.py -rd gds=build/layout/integrator1.gds -rd out=doc/integrator1_layout.png
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# The implant, well and marker layers only cloud the picture.
hidden = {(93, 44), (94, 20), (125, 44), (95, 20), (64, 20), (235, 4), (81, 4), (86, 20),
          (66, 13)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    info = view.cellview(0).layout().get_info(props.layer_index()) if props.layer_index() >= 0 else None
    if info is not None and (info.layer, info.datatype) in hidden:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(out, 900, 1060)
