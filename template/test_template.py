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
