# Picture of a layout for the documents, for example:
# klayout -zz -r layout/plot.py -rd gds=build/layout/integrator1.gds -rd out=doc/integrator1_layout.png
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# several top cells (the summer and the comparator) stand side by side
layout = view.cellview(0).layout()
tops = list(layout.top_cells())
if len(tops) > 1:
    sheet = layout.create_cell("sheet")
    x = 0
    for top in tops:
        box = top.bbox()
        sheet.insert(pya.CellInstArray(top.cell_index(), pya.Trans(x - box.left, -box.bottom)))
        x += box.width() + 10000
    view.select_cell(sheet.cell_index(), 0)
    view.max_hier()

# implants, wells and markers only cloud the picture
hidden = {(93, 44), (94, 20), (125, 44), (95, 20), (64, 20), (235, 4), (86, 20), (66, 13)}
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
