# klayout -zz -r doc/plots/floorplan.py -rd core=build/layout/hbt_core.gds -rd coils=build/layout/coils -rd png=doc/plots/floorplan.png
import glob
import os
import pya

layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
width = 1400

# the core and every drawn passive, each already placed in the core's coordinates; the plane that
# each em model carries under its ports stands for the core's own mesh, so it is cut back to the core
layout = pya.Layout()
top = layout.create_cell("rf_path")
outline = None
for gds in [core] + sorted(glob.glob(os.path.join(coils, "*.gds"))):
    part = pya.Layout()
    part.read(gds)
    if outline is None:
        outline = pya.Region(part.top_cell().bbox())
    else:
        metal1 = part.layer(8, 0)
        plane = pya.Region(part.top_cell().shapes(metal1)) - outline
        part.top_cell().shapes(metal1).clear()
        part.top_cell().shapes(metal1).insert(plane)
    cell = layout.create_cell(part.top_cell().name)
    cell.copy_tree(part.top_cell())
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))

view = pya.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

extent = top.dbbox()
view.save_image(png, width, round(width * extent.height() / extent.width()) + 20)
