# Picture of the drawn core, from build/layout/dsm.gds, with its outline
# klayout -zz -r layout/core_png.py  (make core-png, from the project root)

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.getcwd()
CORE = os.path.join(ROOT, "build", "layout", "dsm.gds")
FRAMED = os.path.join(ROOT, "build", "layout", "dsm_outline.gds")
PICTURE = os.path.join(ROOT, "doc", "core.png")
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# the outline goes on the kit's prBoundary layer
OUTLINE = (235, 4)

if not os.path.exists(CORE):
    sys.exit(f"core_png: {CORE} is missing, run make layout first")
core = db.Layout()
core.read(CORE)
top = core.cell("dsm")
if top is None:
    sys.exit(f"core_png: {CORE} has no cell dsm")

box = top.dbbox()
outline = core.layer(*OUTLINE)
edge = 0.5
for side in (db.DBox(box.left, box.bottom, box.right, box.bottom + edge),
             db.DBox(box.left, box.top - edge, box.right, box.top),
             db.DBox(box.left, box.bottom, box.left + edge, box.top),
             db.DBox(box.right - edge, box.bottom, box.right, box.top)):
    top.shapes(outline).insert(side)
core.write(FRAMED)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(FRAMED, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
view.save_image(PICTURE, 1000, int(1000 * box.height() / box.width()) + 20)
print(f"core_png: {PICTURE}, core {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")
