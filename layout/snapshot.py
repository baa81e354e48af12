# Slice layout snapshot for doc/slice_layout.png

import os
import sys

import klayout.db as db
import klayout.lay as lay

# Read the paths from klayout -rd, or from the command line under Python
try:
    gds_path = gds
    png_path = png
except NameError:
    gds_path, png_path = sys.argv[1:3]

layer_properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout",
                                "tech", "sky130A.lyp")
width_px = 700
shown = {"nwell", "diff", "tap", "poly", "li1", "met1", "met2", "met3", "met4", "capm"}

# Show the slice upright, inputs at the bottom
print(f"snapshot: reading {gds_path}")
layout = db.Layout()
layout.read(gds_path)
slice_cell = layout.cell("slice")
if slice_cell is None:
    sys.exit("snapshot: no cell named slice")
top = layout.create_cell("slice_snapshot")
top.insert(db.CellInstArray(slice_cell.cell_index(), db.Trans(db.Trans.R0, 0, 0)))
box = top.dbbox()
height_px = max(1, round(width_px * box.height() / box.width()))

# Draw the drawing layers only, flat
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
cellview = view.cellview(view.create_layout(True))
cellview.layout().assign(layout)
view.load_layer_props(layer_properties)
cellview.cell = cellview.layout().cell("slice_snapshot")
view.max_hier()
for layer in view.each_layer():
    layer.visible = (layer.name or "").split(" ")[0] in {f"{name}.drawing" for name in shown}

# Write the picture
view.zoom_box(box.enlarged(1.0, 1.0))
view.save_image(png_path, width_px, height_px)
print(f"snapshot: wrote {png_path}, {width_px} x {height_px} px, "
      f"{box.width():.1f} x {box.height():.1f} um")
