# Picture of the drawn first integrator core, from the built GDS
# klayout -zz -r layout/core_png.py  (run from the project root after make layout)

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.getcwd()
BUILD = os.path.join(ROOT, "build", "layout")
PICTURE = os.path.join(ROOT, "doc", "integrator1_layout.png")
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# floorplan of the core: capacitor array, switch row, OTA
ORDER = ["caps1", "sw1", "ota1"]
GAP_UM = 5.0

core = db.Layout()
core.dbu = 0.001
top = core.create_cell("integrator1_core")
x = 0.0
for name in ORDER:
    path = os.path.join(BUILD, name + ".gds")
    if not os.path.exists(path):
        sys.exit(f"core_png: {path} is missing, run make layout first")
    part = db.Layout()
    part.read(path)
    source = part.cell(name)
    if source is None:
        sys.exit(f"core_png: {path} has no cell {name}")
    target = core.create_cell(name)
    target.copy_tree(source)
    box = target.dbbox()
    offset = db.DTrans(x - box.left, -box.bottom - box.height() / 2)
    top.insert(db.DCellInstArray(target.cell_index(), offset))
    x += box.width() + GAP_UM

core.write(os.path.join(BUILD, "integrator1_core.gds"))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(os.path.join(BUILD, "integrator1_core.gds"), True)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
view.save_image(PICTURE, 1200, 500)
print(f"core_png: {PICTURE}")
