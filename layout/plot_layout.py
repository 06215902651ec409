# Picture of the drawn core for the documentation. Magic's own plot needs a
# display, so KLayout draws it in batch mode from the kit's layer colours.
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()

# MARKERS OFF
# Implant, block and text layers cover the devices and hide the wiring.
for layer in view.each_layer():
    if layer.source_layer in (14, 7, 28, 111, 52, 51, 26, 63, 40, 128, 189):
        layer.visible = False

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 760)
