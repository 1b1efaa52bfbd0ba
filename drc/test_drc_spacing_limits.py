"""The kit DRC agrees with the planner's spacing rules (drc/spacing_limits.py): each space-or-notch rule the
planner keeps (Act.b, Gat.b, pSD.b, NW.b, TGO.e, M1.b, M2.b), as a pair of shapes and as a notch of one
polygon, passes exactly at the kit's value and fails one grid step (5 nm) below it, with that rule. All cases in
one run_drc.py run (deep), each in its own flat cell next to a copy of a real library cell."""
import klayout.db as db
import pytest

from common import paths, pininfo
from drc import run, spacing_limits

pytestmark = [pytest.mark.kit, pytest.mark.damage, pytest.mark.slow]


def _logic_cell():
    """A library cell with devices (the latch-up tie rules then hold near the test shapes)."""
    return next(c for c in paths.CELLS if pininfo.read(c)["inputs"])


@pytest.fixture(scope="module")
def result(kit, built):
    rd = paths.run_dir("drc", "spacing_limits")
    ly = db.Layout()
    ly.read(str(paths.LIB_GDS))
    top, cs = spacing_limits.build(ly, ly.cell(_logic_cell()))
    gds = rd / "spacing_cases.gds"
    opt = db.SaveLayoutOptions()
    opt.select_cell(top.cell_index())
    ly.write(str(gds), opt)
    return cs, run.run_drc(gds, top.name, rd / "run")


NAMES = spacing_limits.names()


@pytest.mark.parametrize("name,rule", [(n, c) for n, _, c, _, below in NAMES if not below])
def test_at_the_rule_passes(result, name, rule):
    _, res = result
    got = res.report.by_rule(name)
    assert rule not in got, f"{name}: {rule} fired at exactly the kit's value: {dict(got)}"
    assert not got, f"{name}: markers at the rule's value: {dict(got)}"


@pytest.mark.parametrize("name,rule", [(n, c) for n, _, c, _, below in NAMES if below])
def test_one_step_below_fails(result, name, rule):
    cs, res = result
    assert name in {c.name for c in cs}
    got = res.report.by_rule(name)
    assert set(got) == {rule}, f"{name}: wanted only {rule}, got {dict(got)}"
