"""rings/export_layers.py: merged rectangles on the kit's layer numbers, labels once, clear errors."""
import klayout.db as kdb
import pytest

from common import layers, paths

from . import export_layers as ex

pytestmark = pytest.mark.kit


def write(rd, build):
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("t")
    sub = ly.create_cell("s")
    build(ly, top, sub)
    top.insert(kdb.CellInstArray(sub.cell_index(), kdb.Trans(1000, 0)))
    p = rd / "t.gds"
    ly.write(str(p))
    return p


def test_export(kit):
    rd = paths.run_dir("rings", "export")

    def build(ly, top, sub):
        a = ly.layer(*layers.gds("Activ"))
        top.shapes(a).insert(kdb.Box(0, 0, 600, 100))
        top.shapes(a).insert(kdb.Box(500, 0, 1100, 100))  # overlaps, and touches the subcell's box
        sub.shapes(a).insert(kdb.Box(100, 0, 200, 500))    # at x 1100..1200 once placed
        m1t, m1p = ly.layer(*layers.gds("Metal1.text")), ly.layer(*layers.gds("Metal1.pin"))
        top.shapes(m1t).insert(kdb.Text("VDD", 50, 50))
        top.shapes(m1p).insert(kdb.Text("VDD", 50, 50))    # the same label on the pin purpose: once
        sub.shapes(ly.layer(*layers.gds("Metal2.text"))).insert(kdb.Text("A", 10, 20))
        top.shapes(ly.layer(99, 0)).insert(kdb.Box(0, 0, 5, 5))  # a layer the checks do not read

    lines = ex.export_lines(*ex.load(write(rd, build), "t"))
    assert lines[:3] == [ex.FORMAT_HEADER, "top t", "dbu 0.001"]
    assert sum(1 for s in lines if s.startswith("layer ")) == len(ex.SHAPE_LAYERS)
    boxes = sorted(s for s in lines if s.startswith("box "))
    region = kdb.Region([kdb.Box(*map(int, s.split()[2:])) for s in boxes])
    assert region.merged().area() == 1100 * 100 + 100 * 500 and all(s.split()[1] == "Activ" for s in boxes)
    assert [s for s in lines if s.startswith("text ")] == ["text Metal1 VDD 50 50", "text Metal2 A 1010 20"]
    assert lines[-1] == f"end {len(boxes) + 2}"


def test_export_errors(kit):
    rd = paths.run_dir("rings", "export-errors")

    def build(ly, top, sub):
        top.shapes(ly.layer(*layers.gds("Metal1.text"))).insert(kdb.Text("V DD", 0, 0))

    gds = write(rd, build)
    with pytest.raises(ex.ExportError, match="no cell 'nope'"):
        ex.load(gds, "nope")
    with pytest.raises(ex.ExportError, match="'V DD' on Metal1.text at \\(0, 0\\) in t is empty or holds white"):
        ex.export_lines(*ex.load(gds, "t"))
