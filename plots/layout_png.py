import sys

import klayout.db as db
import klayout.lay as lay

gds, png, layer_properties = sys.argv[1:4]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layer_properties)

# the device generators label their own terminals; only the ports are shown
layout = view.cellview(0).layout()
top = view.cellview(0).cell
for cell in layout.each_cell():
    if cell.cell_index() != top.cell_index():
        for layer in layout.layer_indexes():
            cell.shapes(layer).clear(db.Shapes.STexts)

view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, 900, 800)
