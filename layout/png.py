# draws doc/loop_layout.png from the cells that make layout writes; run by make layout-png
import os
import pya

root = os.getcwd()
layout = pya.Layout()
top = layout.create_cell("loop")
x = 0.0
for name in ["ota", "cmfb", "bias", "switched_caps"]:
    part = pya.Layout()
    part.read(os.path.join(root, "build", "layout", name + ".gds"))
    cell = part.top_cell()
    box = cell.dbbox()
    target = layout.create_cell(name)
    target.copy_tree(cell)
    top.insert(pya.DCellInstArray(target.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 10.0

joined = os.path.join(root, "build", "layout", "loop_all.gds")
layout.write(joined)
view = pya.LayoutView()
view.load_layout(joined, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(os.path.join(root, "doc", "loop_layout.png"), 1600, 500)
