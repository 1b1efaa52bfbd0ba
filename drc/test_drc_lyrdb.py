"""The wrapper's reading of a .lyrdb and its exit-code cross-check (no kit needed: reports made here)."""
import klayout.rdb as rdb
import pytest

from common import paths
from drc import run


def write_report(path, markers):
    """A report like run_drc.py's: one category per rule, one item per marker, in the named cell."""
    db = rdb.ReportDatabase("test")
    db.top_cell_name = "top"
    cats, cells = {}, {}
    for rule, cell in markers:
        cats.setdefault(rule, db.create_category(rule))
        cells.setdefault(cell, db.create_cell(cell))
        db.create_item(cells[cell].rdb_id(), cats[rule].rdb_id())
    db.create_category("empty.rule")
    db.save(str(path))
    return path


@pytest.fixture
def rd(request):
    return paths.run_dir("drc", "lyrdb", request.node.name)


def test_reads_every_marker_with_rule_and_cell(rd):
    p = write_report(rd / "r.lyrdb", [("M1.b", "a"), ("M1.b", "a"), ("NW.f1", "b")])
    rep = run.read_lyrdb(p)
    assert rep.items == 3
    assert rep.by_rule() == {"M1.b": 2, "NW.f1": 1}
    assert rep.by_rule("b") == {"NW.f1": 1}


def test_empty_report(rd):
    rep = run.read_lyrdb(write_report(rd / "r.lyrdb", []))
    assert rep.items == 0


@pytest.mark.parametrize("code,n,ok", [(0, 0, True), (1, 2, True), (0, 1, False), (1, 0, False),
                                       (2, 0, False), (2, 3, False)])
def test_exit_code_and_items_must_agree(code, n, ok):
    rep = run.Report([("M1.b", "c")] * n)
    if ok:
        run.check_consistent(code, rep, "x")
    else:
        with pytest.raises(run.DrcInconsistent):
            run.check_consistent(code, rep, "x")


def test_unreadable_report_is_an_error(rd):
    p = rd / "broken.lyrdb"
    p.write_text("<report-database><items><item>")
    with pytest.raises(run.DrcInconsistent, match="cannot read"):
        run.read_lyrdb(p)
