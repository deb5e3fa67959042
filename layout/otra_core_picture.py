# ----------------------------------------------------------------------------
# otra_core_picture.py   writes doc/otra_core_layout.png from the built GDS
# ----------------------------------------------------------------------------
import os

import klayout.db as db
import klayout.lay as lay

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS     = os.path.join(ROOT, "build", "gds", "otra_core.gds")
PICTURE = os.path.join(ROOT, "doc", "otra_core_layout.png")
COLOURS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
WIDTH   = 1600

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(COLOURS)
view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox().enlarged(db.DVector(1.0, 1.0))
view.zoom_box(box)
view.save_image(PICTURE, WIDTH, int(WIDTH * box.height() / box.width()))
print("%s: %d kB" % (os.path.relpath(PICTURE, ROOT), os.path.getsize(PICTURE) // 1024))
