"""Pin access on the block's routing grid (gate 5): every signal pin shape of every MACRO holds at least two
access points, i.e. points on the block's track lattice: x on the vertical-layer tracks (Metal2, PITCH 0.48 um)
and y on the horizontal-layer tracks (Metal1/Metal3, PITCH 0.42 um), both with the tech LEF's OFFSET from the
die origin (cells sit on whole sites and whole rows, so the same lattice holds in cell coordinates, flipped or
not). A point counts when a via cut centred on it lies inside the shape (half a Via1/Via2 cut from its edges).

The pitches are read from the kit's tech LEF (sg13g2_tech.lef), not from our template, so a template that
drifted from the block's tracks is caught here; the cut size from the kit's rule deck.
"""
import re
from pathlib import Path

from common import kit
from lef.lefcheck import parse_lef

SUPPLIES = ("VDD", "VSS")


def tech_tracks(tech_lef: Path = None) -> dict:
    """{'Metal1': (pitch, offset), ...} in dbu from the kit's tech LEF."""
    path = Path(tech_lef or kit.stdcell("lef", "sg13g2_tech.lef"))
    out, layer = {}, None
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        tok = raw.replace(";", " ").split()
        if not tok:
            continue
        if tok[0] == "LAYER" and len(tok) > 1:
            layer = tok[1]
        elif tok[0] == "END":
            layer = None
        elif layer and tok[0] in ("PITCH", "OFFSET") and len(tok) > 1:
            out.setdefault(layer, {})[tok[0]] = round(float(tok[1]) * 1000)
    return {k: (v["PITCH"], v.get("OFFSET", 0)) for k, v in out.items() if "PITCH" in v}


def lattice(tracks: dict):
    """(x pitch, x offset, y pitch, y offset): x from the vertical routing layer (Metal2), y from Metal1."""
    (px, ox), (py, oy) = tracks["Metal2"], tracks["Metal1"]
    return px, ox, py, oy


def access_points(box, lat, margin: int) -> int:
    """Lattice points (x, y) with [x-margin, x+margin] x [y-margin, y+margin] inside box (klayout.db Box)."""
    px, ox, py, oy = lat

    def count(lo, hi, p, o):
        lo, hi = lo + margin, hi - margin
        if hi < lo:
            return 0
        first = -((-(lo - o)) // p)  # ceil
        last = (hi - o) // p
        return max(0, last - first + 1)

    return count(box.left, box.right, px, ox) * count(box.bottom, box.top, py, oy)


def problems(lef: Path, cells=None, tracks=None, margin: int = None, need: int = 2) -> list:
    """Each signal pin shape with fewer than `need` access points, with file:line."""
    tracks = tracks or tech_tracks()
    lat = lattice(tracks)
    if margin is None:
        margin = round(kit.drc_rule("V1_a") * 1000) // 2
    out = []
    for name, m in parse_lef(lef)["macros"].items():
        if cells is not None and name not in cells:
            continue
        for pin, shapes in m["pins"].items():
            if pin in SUPPLIES:
                continue
            if not shapes:
                out.append(f"{lef}:{m['line']}: MACRO {name} PIN {pin} has no shape")
            for layer, box, line in shapes:
                if not re.fullmatch(r"Metal[1-5]", layer):
                    out.append(f"{lef}:{line}: MACRO {name} PIN {pin}: shape on {layer}, not a routing layer")
                    continue
                n = access_points(box, lat, margin)
                if n < need:
                    out.append(f"{lef}:{line}: MACRO {name} PIN {pin} {layer} {box} holds {n} access point(s) on the "
                               f"block's track lattice (x {lat[0]}+{lat[1]}, y {lat[2]}+{lat[3]} nm), needs {need}")
    return out
