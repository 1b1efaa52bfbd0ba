"""Renders one cell of a GDS to a PNG with the kit's layer colours (klayout -zz; no window needed). `make figures`
runs it once per library cell (reports/figures/<cell>.png).

klayout -zz -r realize/render.py -rd gds=build/lib/neguard_hv.gds -rd cell=CELL -rd out=X.png [-rd width=900]
"""
import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__)) if "__file__" in globals() else os.getcwd()
sys.path.insert(0, os.path.dirname(HERE))
from common import kit  # noqa: E402

gds, cell, out = globals()["gds"], globals()["cell"], globals()["out"]
width = int(globals().get("width", "900"))
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, False)
view.load_layer_props(str(kit.lyp()))
view.max_hier()
cv = view.active_cellview()
if cv.layout().cell(cell) is None:
    sys.stderr.write(f"[ERROR RLZ-0111] {gds} has no cell {cell}\n")
    sys.exit(1)
cv.cell = cv.layout().cell(cell)
# Hide the layers that only clutter a picture of a standard cell.
hidden = {"HeatTrans", "TEXT", "Substrate"}
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    if any(lp.name.startswith(h) for h in hidden) or lp.source_layer in (51, 63, 40):
        lp.visible = False
        view.set_layer_properties(it, lp)
    it.next()
box = cv.cell.dbbox()
view.zoom_box(box.enlarged(0.3, 0.3))
h = int(width * box.height() / box.width())
os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
view.save_image(out, width, h)
print(f"[INFO RLZ-0110] wrote {out}")
