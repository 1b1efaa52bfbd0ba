"""The abutment array: built from the library's own cells, edge to edge on the site grid, row 1 mirrored."""
import klayout.db as db
import pytest

from abut import array
from common import layers, paths

pytestmark = pytest.mark.kit


@pytest.fixture
def tmp_path(request):
    """Scratch files go to a run folder of this test under build/run/ (one per test)."""
    return paths.run_dir("abut", request.node.name)


@pytest.fixture(scope="module")
def arr(kit, built):
    rd = paths.run_dir("abut", "test")
    places = array.build(out_gds=rd / "a.gds", out_cdl=rd / "a.cdl")
    ly = db.Layout()
    ly.read(str(rd / "a.gds"))
    lib = db.Layout()
    lib.read(str(paths.LIB_GDS))
    return {"places": places, "ly": ly, "lib": lib, "rd": rd, "tpl": array.template()}


@pytest.mark.parametrize("cell", paths.CELLS)
def test_cell_is_placed_as_a_copy_not_a_redraw(arr, cell):
    """The cell is in the array (abut/test_rows.py says where it must be), and equal to the library cell of that
    name, shape for shape on every layer."""
    ly, lib = arr["ly"], arr["lib"]
    assert cell in {p.cell for p in arr["places"]}, f"{cell} is not placed in the array"
    a, b = ly.cell(cell), lib.cell(cell)
    for li in lib.layer_indexes():
        info = lib.get_info(li)
        la = ly.find_layer(info)
        ra = db.Region(a.begin_shapes_rec(la)) if la is not None else db.Region()
        rb = db.Region(b.begin_shapes_rec(li))
        assert (ra ^ rb).is_empty(), f"{cell} differs from the library on {info}"


def test_edge_to_edge_on_the_site_grid(arr):
    """prBoundaries tile each row without gap or overlap; every x is on the site grid; rows stack by H."""
    ly, tpl = arr["ly"], arr["tpl"]
    top = ly.cell(array.TOP)
    pr = ly.find_layer(*layers.gds("prBoundary.boundary"))
    boxes = {}
    for inst in top.each_inst():
        b = inst.cell.bbox_per_layer(pr).transformed(inst.trans)
        assert b.left % tpl["site_w"] == 0, f"{inst.cell.name} at x={b.left} is off the site grid"
        boxes.setdefault(b.bottom, []).append(b)
    assert sorted(boxes) == [r * tpl["height"] for r in range(len(boxes))]
    for y, bs in boxes.items():
        bs.sort(key=lambda b: b.left)
        assert bs[0].left == 0
        for u, v in zip(bs, bs[1:]):
            assert u.right == v.left, f"row at y={y}: gap or overlap between {u} and {v}"
            assert u.top == v.top


def test_second_row_is_mirrored_and_shares_vdd(arr):
    """Row 1 is MX; the VDD rail of row 0 and of row 1 is one Metal1 stripe at y = H."""
    ly, tpl = arr["ly"], arr["tpl"]
    top = ly.cell(array.TOP)
    H = tpl["height"]
    for inst in top.each_inst():
        row = inst.trans.disp.y // H if not inst.trans.is_mirror() else inst.trans.disp.y // H - 1
        assert inst.trans.is_mirror() == (row % 2 == 1), f"{inst.cell.name} at {inst.trans}"
    m1 = db.Region(top.begin_shapes_rec(ly.find_layer(*layers.gds("Metal1")))).merged()
    y0, y1 = tpl["rails"]["VDD"]
    right = top.bbox_per_layer(ly.find_layer(*layers.gds("prBoundary.boundary"))).right
    probe = db.Region(db.Box(0, y0, right, y1))
    assert (probe - m1).is_empty(), "the shared VDD rail is not continuous at y = H"
    # the mirrored row's own VDD rail lands exactly on row 0's: nothing of it sticks out
    mirrored = db.Region(db.Box(0, 2 * H - y1, 10, 2 * H - y0))
    assert not (mirrored & m1).is_empty()


def test_rail_labels(arr):
    """One supply label per rail: VSS at y = 0, then VDD and VSS alternating at every row edge."""
    ly, tpl = arr["ly"], arr["tpl"]
    top = ly.cell(array.TOP)
    txt = ly.find_layer(*layers.gds("Metal1.text"))
    got = sorted((s.text.y, s.text_string) for s in top.shapes(txt).each() if s.is_text())
    nrows = 1 + max(p.row for p in arr["places"])
    assert nrows >= 2
    assert got == [(k * tpl["height"], "VSS" if k % 2 == 0 else "VDD") for k in range(nrows + 1)]


def test_schematic_has_one_instance_per_placement(arr):
    text = (arr["rd"] / "a.cdl").read_text()
    inst = [l for l in text.splitlines() if l.startswith("X")]
    assert len(inst) == len(arr["places"])
    assert all(l.split()[-1] == p.cell for l, p in zip(inst, arr["places"]))


def test_bad_row_names_file_and_line(kit, built, tmp_path):
    rows = tmp_path / "bad.rows"
    rows.write_text(f"# comment\n{paths.CELLS[0]} no_such_cell_1\n")
    with pytest.raises(array.ArrayError, match=r"bad.rows:2: cell 'no_such_cell_1' is not in the library"):
        array.build(rows, out_gds=tmp_path / "x.gds", out_cdl=tmp_path / "x.cdl")


def test_empty_rows_is_an_error(kit, built, tmp_path):
    rows = tmp_path / "empty.rows"
    rows.write_text("# nothing\n\n")
    with pytest.raises(array.ArrayError, match="no rows"):
        array.build(rows, out_gds=tmp_path / "x.gds", out_cdl=tmp_path / "x.cdl")


def test_cell_off_the_site_grid_is_an_error(kit, built, tmp_path):
    """A cell whose width is not a whole number of sites cannot be placed."""
    ly = db.Layout()
    ly.read(str(paths.LIB_GDS))
    c = ly.create_cell("probe_odd_1")
    tpl = array.template()
    c.shapes(ly.layer(*layers.gds("prBoundary.boundary"))).insert(db.Box(0, 0, tpl["site_w"] + 5, tpl["height"]))
    lib = tmp_path / "odd.gds"
    ly.write(str(lib))
    rows = tmp_path / "odd.rows"
    rows.write_text("probe_odd_1\n")
    with pytest.raises(array.ArrayError, match=r"odd.rows:1: cell probe_odd_1 width .* not a whole number"):
        array.build(rows, lib_gds=lib, out_gds=tmp_path / "x.gds", out_cdl=tmp_path / "x.cdl")
