# klayout -zz -r doc/plots/hbt_core_layout.py -rd gds=build/layout/hbt_core.gds -rd png=doc/plots/hbt_core_layout.png
import os
import pya

layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
width = 1400

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

extent = view.cellview(0).cell.dbbox()
view.save_image(png, width, round(width * extent.height() / extent.width()) + 20)
