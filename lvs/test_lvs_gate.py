"""Gate 2: every library cell matches its hand-written CDL (build/lib/neguard_hv.cdl), judged from the .lvsdb.

Cells with devices go through the kit's run_lvs.py alone (flat). The abutment array goes through it too
(deep), which is where the device-less filler is compared by the kit's deck; the lone filler gets
lvs/devless.py (the deck drops device-less circuits; see there)."""
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import pytest

from abut import array
from common import paths
from lvs import devless, run

pytestmark = [pytest.mark.kit, pytest.mark.slow]


def subckts():
    return devless.cdl_subckts(paths.LIB_CDL.read_text())


@pytest.fixture(scope="module")
def results(kit, built):
    rd = paths.run_dir("lvs", "gate")
    sub = subckts()
    missing = [c for c in paths.CELLS if c not in sub]
    assert not missing, f"{paths.LIB_CDL}: no .SUBCKT for {missing}"
    jobs = {c: (paths.LIB_GDS, paths.LIB_CDL, c, False) for c in paths.CELLS if sub[c]["devices"]}
    arr_gds, arr_cdl = rd / "array.gds", rd / "array.cdl"
    array.build(out_gds=arr_gds, out_cdl=rd / "array_only.cdl")
    arr_cdl.write_text(paths.LIB_CDL.read_text() + (rd / "array_only.cdl").read_text())
    jobs[array.TOP] = (arr_gds, arr_cdl, array.TOP, True)
    # two kit runs at a time: CI plans for two cores
    with ThreadPoolExecutor(2) as ex:
        futs = {k: ex.submit(run.run_lvs, g, n, t, rd / k, d) for k, (g, n, t, d) in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


def test_every_cell_is_compared(results):
    sub = subckts()
    for c in paths.CELLS:
        assert c in results or not sub[c]["devices"], c
    assert array.TOP in results


@pytest.mark.parametrize("cell", paths.CELLS)
def test_cell_matches_its_cdl(results, cell):
    """A cell with devices: the kit's deck alone. A device-less cell: lvs/devless.py alone (and the deck in
    the array, test_array_matches)."""
    sub = subckts()[cell]
    if sub["devices"]:
        res = results[cell]
        print(res.summary())
        assert res.match, res.summary()
    else:
        ly = db.Layout()
        ly.read(str(paths.LIB_GDS))
        problems = devless.check(ly, ly.cell(cell), sub["ports"])
        assert not problems, "\n".join(problems)


def test_array_matches(results):
    """The array (deep): its supply nets, and every cell in place, the filler included."""
    res = results[array.TOP]
    print(res.summary())
    assert res.match, res.summary()
