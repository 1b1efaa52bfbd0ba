"""Gate 1: the kit's run_drc.py reports zero errors on every library cell alone and on the abutment array.

One GDS (drc/bench.py) holding all of them, run in deep mode (the report names the cell of every marker) and
flat, as KLayout runs its own DRC tests on golden layouts both ways."""
import klayout.db as db
import pytest

from abut import array
from common import paths
from drc import bench, run

pytestmark = [pytest.mark.kit, pytest.mark.slow]


@pytest.fixture(scope="module", params=run.MODES)
def result(kit, built, request):
    rd = paths.run_dir("drc", "gate", request.param)
    gds = rd / "neguard_hv_drc.gds"
    what = bench.build(gds)
    return what, gds, run.run_drc(gds, bench.TOP, rd / "run", mode=request.param)


def test_bench_holds_every_cell_and_the_array(result):
    what, gds, _ = result
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(bench.TOP)
    placed = {i.cell.name for i in top.each_inst()}
    assert placed == set(paths.CELLS) | {array.TOP}
    assert {i.cell.name for i in ly.cell(array.TOP).each_inst()} >= {"ng_hv_inv_1", "ng_hv_fill_1"}


def test_zero_drc_errors(result):
    what, _, res = result
    print(res.summary(), f"({res.seconds:.1f} s)")
    assert res.exit_code == 0 and res.report.items == 0, res.summary()
