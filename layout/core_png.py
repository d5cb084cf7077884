# Picture of the core floorplan, from the built GDS and build/floorplan/placement.txt
# klayout -zz -r layout/core_png.py  (run by layout/floorplan.tcl from the project root)

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.getcwd()
BUILD = os.path.join(ROOT, "build", "layout")
PLACEMENT = os.path.join(ROOT, "build", "floorplan", "placement.txt")
PICTURE = os.path.join(ROOT, "doc", "floorplan.png")
CORE = os.path.join(ROOT, "build", "floorplan", "core.gds")
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# the core outline goes on the kit's prBoundary layer
OUTLINE = (235, 4)

if not os.path.exists(PLACEMENT):
    sys.exit(f"core_png: {PLACEMENT} is missing, run tclsh layout/floorplan.tcl")
places = {}
core_size = None
with open(PLACEMENT) as lines:
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "core":
            core_size = (float(words[1]), float(words[2]))
        else:
            places[words[0]] = (float(words[1]), float(words[2]))
if core_size is None or not places:
    sys.exit(f"core_png: {PLACEMENT} holds no core outline or no cell")

core = db.Layout()
core.dbu = 0.001
top = core.create_cell("dsm_core")
for name, (x, y) in places.items():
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
    top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x, y)))

outline = core.layer(*OUTLINE)
width, height = core_size
for box in (db.DBox(0, 0, width, 0.5), db.DBox(0, height - 0.5, width, height),
            db.DBox(0, 0, 0.5, height), db.DBox(width - 0.5, 0, width, height)):
    top.shapes(outline).insert(box)
core.write(CORE)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(CORE, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
view.save_image(PICTURE, 1000, int(1000 * height / width) + 20)
print(f"core_png: {PICTURE}")
