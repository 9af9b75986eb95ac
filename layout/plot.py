import os
import klayout.db as db
import klayout.lay as lay

cells = ["woltam_bias", "woltam_vtoi", "woltam_idc", "woltam_fbarray"]
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# the four cells side by side, 20 um apart
layout = db.Layout()
top = layout.create_cell("woltam_core")
x = 0
for name in cells:
    part = db.Layout()
    part.read(f"build/layout/{name}.gds")
    cell = layout.create_cell(name)
    cell.copy_tree(part.cell(name))
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, 0)))
    x += cell.bbox().width() + 20000
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write("build/layout/woltam_core.gds", options)

view = lay.LayoutView()
view.load_layout("build/layout/woltam_core.gds", True)
view.load_layer_props(kit)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image("doc/woltam_core.png", 1600, 480)
