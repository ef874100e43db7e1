import os
import pya

# the cell comes from klayout's -rd cell=NAME
cell = globals().get("cell", "agr_core")
source = f"build/layout/{cell}.gds"
target = f"doc/{cell}_layout.png"

view = pya.LayoutView()
view.load_layout(source, "sg13g2", False)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# hide the text, heat, substrate, thick-oxide and buried-layer markers
hidden = {(63, 0), (51, 0), (40, 0), (44, 0), (32, 0)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False
view.zoom_fit()
view.save_image_with_options(target, 1200, 1200, 1, 1, 0, pya.DBox(), False)
