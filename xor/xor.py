"""Gate 8: none of our cells equals a cell of the kit's standard-cell library.

For each cell: merged Activ, GatPoly and Metal1 (drawing), flattened, moved so that the lower left corner of
its prBoundary is the origin. Two cells are EQUAL when all three layers XOR to nothing. Each of our cells is
compared with every cell of sg13g2_stdcell.gds (84 cells, well under a second).

    python -m xor.xor            (exit 1 when a cell equals a kit cell)
"""
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from common import kit, layers, paths

LAYERS = ("Activ", "GatPoly", "Metal1")


class XorError(RuntimeError):
    pass


@dataclass
class Shape:
    """A cell's normalised layers."""
    name: str
    regions: dict   # layer name -> Region

    def equals(self, other: "Shape") -> bool:
        return all((self.regions[n] ^ other.regions[n]).is_empty() for n in LAYERS)

    def differing(self, other: "Shape") -> list:
        return [n for n in LAYERS if not (self.regions[n] ^ other.regions[n]).is_empty()]


def normalised(ly: db.Layout, cell: db.Cell) -> Shape:
    pr = ly.find_layer(*layers.gds("prBoundary.boundary"))
    box = cell.bbox_per_layer(pr) if pr is not None else db.Box()
    if box.empty():
        raise XorError(f"cell {cell.name} has no prBoundary to normalise on")
    to_origin = db.ICplxTrans(1.0, 0, False, -box.left, -box.bottom)
    # both libraries are read at their own dbu; compare in nm so a dbu difference cannot hide an equal cell
    scale = db.ICplxTrans(ly.dbu / 0.001)
    regs = {}
    for n in LAYERS:
        li = ly.find_layer(*layers.gds(n))
        r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        regs[n] = r.merged().transformed(to_origin).transformed(scale)
    return Shape(cell.name, regs)


def library(gds: Path) -> list:
    ly = db.Layout()
    ly.read(str(gds))
    return [normalised(ly, c) for c in ly.top_cells()]


def kit_cells() -> list:
    gds = kit.stdcell("gds", "sg13g2_stdcell.gds")
    if not gds.exists():
        raise XorError(f"{gds}: the kit's standard-cell GDS is missing")
    return library(gds)


def ours(gds: Path = paths.LIB_GDS, cells=None) -> list:
    if not Path(gds).exists():
        raise XorError(f"{gds} is missing: run `make lib`")
    ly = db.Layout()
    ly.read(str(gds))
    names = cells or paths.CELLS
    missing = [n for n in names if not ly.has_cell(n)]
    if missing:
        raise XorError(f"{gds}: cells {missing} are missing")
    return [normalised(ly, ly.cell(n)) for n in names]


def equal_pairs(mine: list, theirs: list) -> list:
    """[(our cell, kit cell)] for every pair that XORs to nothing on all three layers."""
    return [(a.name, b.name) for a in mine for b in theirs if a.equals(b)]


def main(argv=None):
    try:
        mine, theirs = ours(), kit_cells()
    except (kit.NoKit, XorError) as e:
        print(f"xor: {e}", file=sys.stderr)
        return 1
    same = equal_pairs(mine, theirs)
    for a, b in same:
        print(f"xor: {a} equals the kit's {b} on {'+'.join(LAYERS)}")
    print(f"xor: {len(mine)} cells x {len(theirs)} kit cells, {len(same)} equal")
    return 1 if same else 0


if __name__ == "__main__":
    sys.exit(main())
