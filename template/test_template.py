"""The template page's figures equal the numbers ngcell derives (build/template/neguard_hv.json)."""
import json
import re

import pytest

from common import paths

README = paths.REPO / "template" / "README.md"


def figures():
    rows = {}
    for line in README.read_text().splitlines():
        m = re.match(r"\|\s*([^|]+?)\s*\|\s*([^|]+?)\s*\|\s*[^|]*\|$", line)
        if m and m.group(1) not in ("figure", "---"):
            rows[m.group(1)] = m.group(2)
    return rows


def um(nm):
    return f"{nm / 1000:.2f}"


@pytest.mark.kit
def test_page_matches_derived_template(kit):
    if not paths.TEMPLATE_JSON.exists():
        pytest.fail(f"{paths.TEMPLATE_JSON} is missing: run `make template`", pytrace=False)
    t = json.loads(paths.TEMPLATE_JSON.read_text())
    f = figures()
    strap = {(s["kind"], s["role"]): s for s in t["straps"]}
    expect = {
        "site": t["site"]["name"],
        "site width": um(t["site"]["width"]),
        "row height": um(t["site"]["height"]),
        "tracks": str(t["site"]["tracks"]),
        "track pitch": um(t["site"]["track_pitch"]),
        "rail layer": t["rails"][0]["layer"],
        "rail width": um(t["rails"][0]["y1"] - t["rails"][0]["y0"]),
        "strap width": um(t["strap_width"]),
        "outer P+ strap": f"{um(strap['ptap', 'outer']['y0'])} .. {um(strap['ptap', 'outer']['y1'])}",
        "inner P+ strap": f"{um(strap['ptap', 'inner']['y0'])} .. {um(strap['ptap', 'inner']['y1'])}",
        "inner N+ strap": f"{um(strap['ntap', 'inner']['y0'])} .. {um(strap['ntap', 'inner']['y1'])}",
        "outer N+ strap": f"{um(strap['ntap', 'outer']['y0'])} .. {um(strap['ntap', 'outer']['y1'])}",
        "NWell": f"{um(t['nwell']['y0'])} .. {um(t['nwell']['y1'])}",
        "NWell beyond the cell edges": um(t["nwell"]["x_overhang"]),
        "ThickGateOx beyond the cell": um(t["thickgateox"]["overhang"]),
        "pSD beyond P+ Activ": um(t["psd_enclosure"]),
        "NMOS Activ zone": f"{um(t['zones']['nmos'][0])} .. {um(t['zones']['nmos'][1])}",
        "PMOS Activ zone": f"{um(t['zones']['pmos'][0])} .. {um(t['zones']['pmos'][1])}",
        "device Activ from a cell edge": um(t["device_edge_clearance"]),
    }
    assert t["site"]["height"] == t["site"]["tracks"] * t["site"]["track_pitch"], "row height is not whole tracks"
    wrong = {k: (f.get(k), v) for k, v in expect.items() if f.get(k) != v}
    assert not wrong, f"template/README.md disagrees with the derived template (page, derived): {wrong}"


@pytest.mark.kit
@pytest.mark.parametrize("cell", paths.CELLS)
def test_cell_fits_the_template(kit, built, cell):
    """Each cell is drawn on the template its sticks name: prBoundary [0, sites x site width] x [0, row height],
    each rail's Metal1 across the whole cell, one NWell exactly the template's band (with its overhang beyond
    both cell edges), one ThickGateOx exactly the template's overhang around the cell."""
    import klayout.db as db
    from common import layers, library
    t = json.loads(paths.TEMPLATE_JSON.read_text())
    head = library.sticks_header(cell)
    assert head["template"] == t["library"], f"{cell} names template {head['template']}, not {t['library']}"
    w, h = head["sites"] * t["site"]["width"], t["site"]["height"]
    ly = db.Layout()
    ly.read(str(paths.LIB_GDS))
    c = ly.cell(cell)
    assert c is not None, f"{paths.LIB_GDS} has no cell {cell}"

    def region(name):
        li = ly.find_layer(*layers.gds(name))
        return db.Region(c.begin_shapes_rec(li)).merged() if li is not None else db.Region()

    def exactly(name, box):
        r = region(name)
        assert r.count() == 1 and r.is_box() and r.bbox() == box, f"{cell}: {name} is {list(r.each())}, the " \
                                                                    f"template says {box}"

    exactly("prBoundary.boundary", db.Box(0, 0, w, h))
    for rail in t["rails"]:
        gap = db.Region(db.Box(0, rail["y0"], w, rail["y1"])) - region(rail["layer"])
        assert gap.is_empty(), f"{cell}: the {rail['net']} rail is not drawn across the cell: {gap}"
    nw, xo = t["nwell"], t["nwell"]["x_overhang"]
    exactly("NWell", db.Box(-xo, nw["y0"], w + xo, nw["y1"]))
    o = t["thickgateox"]["overhang"]
    exactly("ThickGateOx", db.Box(-o, -o, w + o, h + o))
