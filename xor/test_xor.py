"""Gate 8: no cell of ours equals a cell of sg13g2_stdcell.gds on merged Activ + GatPoly + Metal1.

Damage: a cell made here from a kit cell's own shapes, placed elsewhere and drawn in pieces, must be found
equal; the same cell with one Metal1 edge moved by one grid step must not."""
import klayout.db as db
import pytest

from common import kit as _kit, layers, paths
from drc import rules
from xor import xor

pytestmark = pytest.mark.kit


@pytest.fixture(scope="module")
def kit_cells(kit):
    cells = xor.kit_cells()
    assert len(cells) > 50, f"only {len(cells)} kit cells read"
    return cells


def test_every_cell_is_compared(kit, built):
    assert [c.name for c in xor.ours()] == paths.CELLS


@pytest.mark.parametrize("cell", paths.CELLS)
def test_no_cell_equals_a_kit_cell(built, kit_cells, cell):
    mine = xor.ours(cells=[cell])
    same = xor.equal_pairs(mine, kit_cells)
    assert not same, f"equal to a kit cell: {same}"


def _from_kit(rd, src_name, shift=(7777, -3335), nudge=0):
    """A test cell rebuilt from a kit cell's shapes: every layer flattened, the cell moved by `shift`, each
    Metal1 polygon cut in two (so the copy is not shape-for-shape the same), and, if `nudge`, the right edge
    of the widest Metal1 polygon moved out by `nudge` dbu."""
    src = db.Layout()
    src.read(str(_kit.stdcell("gds", "sg13g2_stdcell.gds")))
    ly = db.Layout()
    ly.dbu = src.dbu
    c = ly.create_cell("ng_xor_probe")
    for n in ("Activ", "GatPoly", "Metal1", "prBoundary.boundary"):
        sl = src.find_layer(*layers.gds(n))
        r = db.Region(src.cell(src_name).begin_shapes_rec(sl)).moved(*shift)
        if n == "Metal1":
            b = r.bbox()
            cut = db.Region(db.Box(b.left, b.bottom, b.center().x, b.top))
            r = (r & cut) + (r - cut)
            if nudge:
                widest = max(r.merged().each(), key=lambda p: p.bbox().width())
                e = widest.bbox()
                r = r + db.Region(db.Box(e.right, e.bottom, e.right + nudge, e.top))
        c.shapes(ly.layer(*layers.gds(n))).insert(r)
    gds = rd / f"{src_name}_probe.gds"
    ly.write(str(gds))
    return gds


@pytest.mark.damage
@pytest.mark.parametrize("src", ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dfrbp_1"])
def test_a_copy_of_a_kit_cell_is_found(kit_cells, src):
    rd = paths.run_dir("xor", "copy", src)
    probe = xor.ours(_from_kit(rd, src), ["ng_xor_probe"])
    assert xor.equal_pairs(probe, kit_cells) == [("ng_xor_probe", src)]


@pytest.mark.damage
def test_one_grid_step_off_is_not_equal(kit_cells):
    rd = paths.run_dir("xor", "nudge")
    step = rules.dbu("grid")
    probe = xor.ours(_from_kit(rd, "sg13g2_inv_1", nudge=step), ["ng_xor_probe"])
    assert xor.equal_pairs(probe, kit_cells) == []
    inv = next(k for k in kit_cells if k.name == "sg13g2_inv_1")
    assert probe[0].differing(inv) == ["Metal1"]


def test_a_cell_without_prboundary_is_an_error(kit):
    ly = db.Layout()
    c = ly.create_cell("x")
    with pytest.raises(xor.XorError, match="no prBoundary"):
        xor.normalised(ly, c)
