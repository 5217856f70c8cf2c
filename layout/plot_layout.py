# Picture of the drawn hold array for the docs: klayout -zz -r layout/plot_layout.py -rd gds=... -rd png=...
import os
import pya

technology = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech")
view = pya.LayoutView()
view.load_layout(gds, 0)
properties = os.path.join(technology, "sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, 700, 1400)
