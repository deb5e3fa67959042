# ----------------------------------------------------------------------------
# picture.py   writes doc/BLOCK_layout.png of each block named, from its GDS
# ----------------------------------------------------------------------------
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COLOURS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
LONG_SIDE = 900    # pixels


def picture(block):
    gds = os.path.join(ROOT, "build", "gds", block + ".gds")
    png = os.path.join(ROOT, "doc", block + "_layout.png")
    if not os.path.exists(gds):
        sys.exit("%s: no layout; run make layout first" % os.path.relpath(gds, ROOT))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(COLOURS)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(db.DVector(1.0, 1.0))
    view.zoom_box(box)
    scale = LONG_SIDE / max(box.width(), box.height())
    view.save_image(png, int(box.width() * scale), int(box.height() * scale))
    print("%s: %d kB" % (os.path.relpath(png, ROOT), os.path.getsize(png) // 1024))


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: picture.py BLOCK ...")
    for name in sys.argv[1:]:
        picture(name)
