"""Gate 5 (lef-check): the regenerated LEF equals the committed one, and each LEF pin lies on its GDS shape.

Limit cases (on copies of the committed LEF, in a run folder): a pin rectangle one manufacturing grid step (5 nm)
beyond its shape fails in each direction; a rectangle whose edge lies exactly on the shape's edge passes.
"""
import difflib
import re
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from common import layers, paths
from lef import lefcheck, lefwrite

pytestmark = pytest.mark.kit
GRID = 5  # nm, the tech LEF's MANUFACTURINGGRID


@pytest.fixture(scope="module")
def rundir(kit, built):
    return paths.run_dir("lef")


@pytest.fixture(scope="module")
def regen(rundir):
    try:
        text = lefwrite.write_lef(paths.LIB_GDS, paths.TEMPLATE_JSON, paths.LIB_CDL)
    except lefwrite.LefError as e:
        pytest.fail(f"lefwrite: {e}", pytrace=False)
    out = rundir / f"{paths.LIBRARY}.lef"
    out.write_text(text)
    return out


def lef_diff(committed: str, regenerated: str) -> list:
    return list(difflib.unified_diff(committed.splitlines(), regenerated.splitlines(), "committed", "regenerated",
                                     lineterm="", n=1))


def committed() -> str:
    if not paths.LEF.exists():
        pytest.fail(f"{paths.LEF.relative_to(paths.REPO)} is missing: run `make lef-promote` and commit it",
                    pytrace=False)
    return paths.LEF.read_text()


# ------------------------------------------------------------------------------------------- the gate itself
def test_regenerated_lef_equals_committed(regen):
    d = lef_diff(committed(), regen.read_text())
    assert not d, "regenerated LEF differs from views/lef (make lef-promote if intended):\n" + "\n".join(d[:40])


@pytest.mark.parametrize("which", ["committed", "regenerated"])
def test_pins_lie_on_gds_shapes(which, regen):
    lef = paths.LEF if which == "committed" else regen
    committed()
    problems = lefcheck.check(lef, paths.LIB_GDS, paths.CELLS)
    assert not problems, "\n".join(problems)


def test_every_cell_and_pin_is_in_the_lef(regen):
    macros = lefcheck.parse_lef(regen)["macros"]
    assert sorted(macros) == sorted(paths.CELLS)
    for cell in paths.CELLS:
        ports = lefwrite.read_cdl(paths.LIB_CDL)[cell]["ports"]
        assert sorted(macros[cell]["pins"]) == sorted(ports), cell


# ------------------------------------------------------------------------------------- damage and limit cases
def edit_rect(text: str, macro: str, pin: str, f) -> str:
    """Apply f(x0, y0, x1, y1) -> (x0, y0, x1, y1) (nm) to the first RECT of MACRO/PIN in a LEF text."""
    lines, mac, cur, done = text.splitlines(), None, None, False
    for i, ln in enumerate(lines):
        t = ln.split()
        if t[:1] == ["MACRO"]:
            mac = t[1]
        elif t[:1] == ["PIN"]:
            cur = t[1]
        elif t[:1] == ["RECT"] and mac == macro and cur == pin and not done:
            box = [round(float(v) * 1000) for v in t[1:5]]
            new = f(*box)
            lines[i] = re.sub(r"RECT .*;", "RECT " + " ".join(f"{v / 1000:.3f}" for v in new) + " ;", ln)
            done = True
        elif t[:1] == ["END"] and len(t) > 1 and t[1] == pin:
            cur = None
    assert done, f"no RECT for {macro}/{pin}"
    return "\n".join(lines) + "\n"


def check_copy(rundir: Path, name: str, text: str) -> list:
    p = rundir / f"{name}.lef"
    p.write_text(text)
    return lefcheck.check(p, paths.LIB_GDS, paths.CELLS)


def shift(dx, dy):
    return lambda x0, y0, x1, y1: (x0 + dx, y0 + dy, x1 + dx, y1 + dy)


PINS = [("ng_hv_inv_1", "A"), ("ng_hv_inv_1", "Y"), ("ng_hv_inv_1", "VDD"), ("ng_hv_inv_1", "VSS"),
        ("ng_hv_fill_1", "VDD"), ("ng_hv_fill_1", "VSS")]


@pytest.mark.damage
@pytest.mark.parametrize("macro,pin", PINS)
@pytest.mark.parametrize("dx,dy", [(GRID, 0), (-GRID, 0), (0, GRID), (0, -GRID)])
def test_pin_one_grid_step_beyond_its_shape_fails(rundir, macro, pin, dx, dy):
    problems = check_copy(rundir, f"shift_{macro}_{pin}_{dx}_{dy}",
                          edit_rect(committed(), macro, pin, shift(dx, dy)))
    assert any(f"PIN {pin} RECT" in p and "not on the GDS" in p for p in problems), problems


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_pin_exactly_on_shape_edge_passes(rundir, side):
    """A rectangle narrower than its shape, moved until one edge lies exactly on the shape's edge: passes;
    one grid step further: fails."""
    inset = 4 * GRID
    def narrowed(extra):
        def f(x0, y0, x1, y1):
            x0, y0, x1, y1 = x0 + inset, y0 + inset, x1 - inset, y1 - inset
            d = inset + extra
            return {"left": (x0 - d, y0, x1 - d, y1), "right": (x0 + d, y0, x1 + d, y1),
                    "bottom": (x0, y0 - d, x1, y1 - d), "top": (x0, y0 + d, x1, y1 + d)}[side]
        return f
    on_edge = check_copy(rundir, f"edge_{side}", edit_rect(committed(), "ng_hv_inv_1", "A", narrowed(0)))
    assert on_edge == []
    past = check_copy(rundir, f"past_{side}", edit_rect(committed(), "ng_hv_inv_1", "A", narrowed(GRID)))
    assert any("PIN A RECT" in p for p in past), past


@pytest.mark.damage
def test_pin_moved_off_its_shape_fails(rundir):
    problems = check_copy(rundir, "off", edit_rect(committed(), "ng_hv_inv_1", "A", shift(-600, 0)))
    assert any("PIN A RECT" in p and "not on the GDS" in p for p in problems), problems


@pytest.mark.damage
def test_pin_on_another_nets_shape_fails(rundir):
    """A's rectangle put on Y's shape: same layer, drawn metal under it, but the label says Y."""
    y = lefcheck.parse_lef(paths.LEF)["macros"]["ng_hv_inv_1"]["pins"]["Y"][0][1]
    problems = check_copy(rundir, "wrongnet", edit_rect(committed(), "ng_hv_inv_1", "A",
                                                        lambda *b: (y.left, y.bottom, y.right, y.top)))
    assert any("PIN A RECT" in p and "labelled A" in p for p in problems), problems
    assert not any("not covered by drawn" in p for p in problems)


@pytest.mark.damage
def test_pin_on_wrong_layer_fails(rundir):
    text = committed()
    i = text.index("  PIN A")
    text = text[:i] + text[i:].replace("LAYER Metal2 ;", "LAYER Metal3 ;", 1)
    problems = check_copy(rundir, "wronglayer", text)
    assert any("PIN A" in p and "Metal3" in p for p in problems), problems
    assert any("GDS pin A on Metal2.pin has no LEF PIN RECT" in p for p in problems), problems


@pytest.mark.damage
def test_size_one_grid_step_off_fails(rundir):
    text = committed().replace("SIZE 2.400 BY 6.720 ;", "SIZE 2.405 BY 6.720 ;", 1)
    problems = check_copy(rundir, "size", text)
    assert any("SIZE" in p and "ng_hv_inv_1" in p for p in problems), problems


@pytest.mark.damage
def test_one_digit_changed_in_committed_copy_is_a_difference(regen):
    text = regen.read_text()
    damaged = text.replace("RECT 1.580", "RECT 1.585", 1)
    assert damaged != text
    assert lef_diff(damaged, text)


# ------------------------------------------------------------------------------------------- writer inputs
def test_label_off_its_pin_shape_is_a_clear_error(rundir):
    ly = kdb.Layout()
    ly.read(str(paths.LIB_GDS))
    inv = ly.cell("ng_hv_inv_1")
    li = ly.find_layer(*layers.gds("Metal2.text"))
    for sh in list(inv.shapes(li).each()):
        if sh.text.string == "A":
            sh.text = kdb.Text("A", kdb.Trans(kdb.Vector(200, 3000)))
    bad = rundir / "label_off.gds"
    ly.write(str(bad))
    with pytest.raises(lefwrite.LefError, match=r"ng_hv_inv_1: .*Metal2.pin shape .* carries no Metal2.text"):
        lefwrite.write_lef(bad, paths.TEMPLATE_JSON, paths.LIB_CDL)


def test_bad_cdl_names_file_and_line(rundir):
    bad = rundir / "bad.cdl"
    shutil.copy(paths.LIB_CDL, bad)
    bad.write_text(bad.read_text().replace("W=0.60u", "W=0.60q", 1))
    with pytest.raises(lefwrite.LefError, match=r"bad\.cdl:\d+: cannot read length '0\.60q'"):
        lefwrite.read_cdl(bad)
