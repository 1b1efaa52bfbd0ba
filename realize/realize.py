"""Draws plans written by `ngcell plan` into one GDS: the kit's SG13_dev PCells (nmosHV, pmosHV) for the
devices, and boxes and labels on the kit's layers for everything else.

Run by make:  klayout -zz -r realize/realize.py -rd plans=A.plan.json,B.plan.json -rd out=build/lib/neguard_hv.gds
(-zz, not -b: only then are the SG13_dev PCells loaded; KLAYOUT_PATH must point at the kit's klayout folder.)

Each device's PCell variant is checked against the geometry the C++ planner assumed (Activ, GatPoly, Metal1,
pSD) and made a static cell named <pcell>_<cell>_<device>, so the GDS reads the same without the PCell library.
"""
import json
import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__)) if "__file__" in globals() else os.getcwd()
sys.path.insert(0, os.path.dirname(HERE))
from common import layers  # noqa: E402  (the kit's layer names from its sg13g2.lyp)


class RealizeError(Exception):
    pass


def region_boxes(layout, cell, layer_name):
    li = layout.find_layer(*layers.gds(layer_name))
    if li is None:
        return []
    return sorted((p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)
                  for p in pya.Region(cell.begin_shapes_rec(li)).merged().each())


def check_device(layout, pcell_cell, dev, cell_name):
    """The planner's model of the PCell (in PCell coordinates) must match what the kit drew."""
    x, y = dev["x"], dev["y"]
    shift = lambda b: (b[0] - x, b[1] - y, b[2] - x, b[3] - y)
    want = {
        "Activ.drawing": [shift(dev["expect"]["Activ"])],
        "GatPoly.drawing": sorted(shift(b) for b in dev["expect"]["GatPoly"]),
        "Metal1.drawing": sorted(shift(b) for b in dev["expect"]["Metal1"]),
    }
    for layer_name in ("pSD", "NWell", "ThickGateOx"):
        want[f"{layer_name}.drawing"] = ([shift(dev["expect"][layer_name])] if layer_name in dev["expect"] else [])
    for layer_name, boxes in want.items():
        got = region_boxes(layout, pcell_cell, layer_name)
        if layer_name == "Activ.drawing":
            got = [pya.Region(pcell_cell.begin_shapes_rec(layout.find_layer(*layers.gds(layer_name)))).bbox()]
            got = [(b.left, b.bottom, b.right, b.top) for b in got]
        if got != boxes:
            raise RealizeError(f"[ERROR RLZ-0101] {cell_name}/{dev['name']}: the kit's {dev['pcell']} draws {layer_name} "
                               f"at {got}, the planner expected {boxes}; update realize/src/device.cpp")


def draw_plan(layout, plan):
    name = plan["cell"]
    if layout.has_cell(name):
        raise RealizeError(f"[ERROR RLZ-0102] cell {name} is planned twice")
    cell = layout.create_cell(name)
    for dev in plan["devices"]:
        pc = layout.create_cell(dev["pcell"], dev["lib"], dev["params"])
        if pc is None:
            raise RealizeError(f"[ERROR RLZ-0103] the kit's PCell library {dev['lib']} has no {dev['pcell']} "
                               "(is KLAYOUT_PATH the kit's klayout folder and the run `klayout -zz`?)")
        check_device(layout, pc, dev, name)
        static = layout.cell(layout.convert_cell_to_static(pc.cell_index()))
        static.name = f"{dev['pcell']}_{name}_{dev['name']}"
        cell.insert(pya.CellInstArray(static.cell_index(), pya.Trans(dev["x"], dev["y"])))
    for s in plan["shapes"]:
        b = s["box"]
        cell.shapes(layout.layer(*layers.gds(s["layer"]))).insert(pya.Box(b[0], b[1], b[2], b[3]))
    for t in plan["labels"]:
        cell.shapes(layout.layer(*layers.gds(t["layer"]))).insert(pya.Text(t["text"], t["x"], t["y"]))
    return cell


def main():
    plans = [p for p in globals().get("plans", "").split(",") if p]
    out = globals().get("out", "")
    if not plans or not out:
        raise RealizeError("usage: klayout -zz -r realize.py -rd plans=A.json,B.json -rd out=OUT.gds")
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    for p in plans:
        with open(p) as f:
            plan = json.load(f)
        if plan.get("format") != "neguard-plan-1":
            raise RealizeError(f"[ERROR RLZ-0104] {p}: not a neguard plan")
        draw_plan(layout, plan)
    # PCell variants left after conversion are unreferenced: drop them so the GDS holds only our cells.
    for ci in [c.cell_index() for c in layout.each_cell() if c.is_pcell_variant() or c.is_proxy()]:
        if layout.is_valid_cell_index(ci) and layout.cell(ci).parent_cells() == 0:
            layout.delete_cell(ci)
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    layout.write(out)
    print(f"[INFO RLZ-0105] wrote {len(plans)} cell(s) to {out}")


try:
    main()
except (RealizeError, KeyError, OSError, ValueError) as e:
    sys.stderr.write(f"{e}\n")
    sys.exit(1)
