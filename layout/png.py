# klayout -zz -r layout/png.py -rd gds=build/layout/readout_core.gds -rd png=doc/readout_core.png
import os
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Fill and implant layers hide the devices at this scale.
hidden = {(44, 0), (14, 0), (7, 0), (31, 0), (189, 4), (36, 0)}
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    node.visible = (node.source_layer, node.source_datatype) not in hidden
    view.set_layer_properties(it, node)
    it.next()

view.zoom_fit()
view.save_image_with_options(png, 900, 980, 0, 0, 0, pya.DBox(), False)
