"""The kit DRC's side of the planner's spacing checks (realize/src/plan.cpp check_plan, utl/src/spacing.cpp):
for every "space or notch" rule the planner keeps on the layers the PCells and the template draw (Activ,
GatPoly, pSD, NWell, ThickGateOx) and on the metals (a notch of ONE net included, which the router now fills),
a pair of shapes exactly at the kit's value and one grid step closer, and a U-shaped notch of one polygon at
and one step below it. The kit's run_drc.py must pass the first and flag the second with the rule, which shows
that the planner's rule (the same key of the deck's JSON) is the one the kit enforces.

Each case is its own flat cell: a copy of a real library cell (so the latch-up tie rules are met) with the
test shapes drawn clear of it, far enough that nothing else in the cell is near them.
"""
from dataclasses import dataclass

import klayout.db as db

from common import layers
from drc import rules
from drc.damage import flat_copy

# (layer, deck key, the category run_drc.py reports)
SPACE_RULES = [("Activ", "Act_b", "Act.b"), ("GatPoly", "Gat_b", "Gat.b"), ("pSD", "pSD_b", "pSD.b"),
               ("NWell", "NW_b", "NW.b"), ("ThickGateOx", "TGO_e", "TGO.e"), ("Metal1", "M1_b", "M1.b"),
               ("Metal2", "Mn_b", "M2.b")]
SIZE = 3000   # dbu: each test shape is a 3 um square arm (above every width and area minimum of these layers)
CLEAR = 4000  # dbu: from the library cell's bounding box to the test shapes


@dataclass
class Case:
    name: str
    layer: str
    rule: str     # the category that must fire on the `below` case
    kind: str     # "pair" (two shapes) or "notch" (one U-shaped polygon)
    gap: int      # dbu
    below: bool


def _shapes(kind: str, gap: int):
    if kind == "pair":
        return [db.Box(0, 0, SIZE, SIZE), db.Box(SIZE + gap, 0, 2 * SIZE + gap, SIZE)]
    # a U: two arms joined below, the gap between the arms
    return [db.Box(0, 0, 2 * SIZE + gap, SIZE), db.Box(0, 0, SIZE, 2 * SIZE), db.Box(SIZE + gap, 0, 2 * SIZE + gap, 2 * SIZE)]


def case_cell(ly: db.Layout, src: db.Cell, c: Case) -> db.Cell:
    cell = flat_copy(ly, src, c.name)
    box = cell.bbox()
    li = ly.layer(*layers.gds(f"{c.layer}.drawing"))
    region = db.Region()
    for b in _shapes(c.kind, c.gap):
        region.insert(b.moved(box.right + CLEAR, box.bottom))
    cell.shapes(li).insert(region.merged())
    got = region.merged().space_check(2 * SIZE).each()
    made = min((ep.distance() for ep in got), default=None)
    assert made == c.gap, f"{c.name}: made a {made} dbu gap, wanted {c.gap}"
    return cell


def kinds(layer: str):
    """NW.b is the SAME-net NWell space: two separate NWells are two nets to the deck (NW.b1, 1.8 um, applies),
    so NWell is tested as a notch of one well only (the planner's NWells all merge into the template's)."""
    return ("notch",) if layer == "NWell" else ("pair", "notch")


def names():
    """(case name, layer, category, kind, below) of every case; needs no kit (the tests parametrise on it)."""
    return [(f"space_{layer}_{kind}_{'below' if below else 'at'}", layer, cat, kind, below)
            for layer, key, cat in SPACE_RULES for kind in kinds(layer) for below in (False, True)]


def cases():
    """Every case with its gap from the kit's rule values."""
    step = rules.dbu("grid")
    key = {layer: k for layer, k, _ in SPACE_RULES}
    return [Case(n, layer, cat, kind, rules.dbu(key[layer]) - (step if below else 0), below)
            for n, layer, cat, kind, below in names()]


def build(ly: db.Layout, src: db.Cell, top_name="ng_spacing_cases", apart=20000):
    """Every case as its own flat cell under one top; returns (top cell, [Case])."""
    cs = cases()
    top = ly.create_cell(top_name)
    y = 0
    for c in cs:
        cell = case_cell(ly, src, c)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, y - cell.bbox().bottom)))
        y += cell.bbox().height() + apart
    return top, cs
