"""The abutment array's rows (abut/neguard_hv_array.rows, listed by hand) exercise every cell of the library at
its edges: placed with a cell on both sides in an upright and in a mirrored row, next to itself, and next to a
different cell on each side. Needs no kit: it reads the rows and the cell list only."""
import pytest

from abut import array
from common import paths


def problems_of(cell, rows, cells=None):
    return [p for p in array.coverage_problems(rows, cells or paths.CELLS) if p.startswith(f"{cell}:")]


@pytest.mark.parametrize("cell", paths.CELLS)
def test_rows_exercise_the_cell(cell):
    problems = problems_of(cell, array.read_rows(array.ROWS))
    assert not problems, f"{array.ROWS.name}: " + "; ".join(problems)


def test_rows_name_only_library_cells():
    problems = [p for p in array.coverage_problems(array.read_rows(array.ROWS), paths.CELLS)
                if "not a library cell" in p]
    assert not problems, problems


# ------------------------------------------------------------------------------------- the check's own cases
CELLS = ["a_1", "b_1", "c_1"]


def good_row(cells):
    """last, each cell twice, first: every cell inside, next to itself and to others on both sides."""
    return cells[-1:] + [c for c in cells for _ in (0, 1)] + cells[:1]


def rows_of(*rows):
    return [(n + 1, list(r)) for n, r in enumerate(rows)]


def test_a_good_pair_of_rows_passes():
    assert array.coverage_problems(rows_of(good_row(CELLS), good_row(CELLS)), CELLS) == []


@pytest.mark.damage
def test_a_missing_cell_is_named():
    rows = rows_of(good_row(CELLS[:2]), good_row(CELLS[:2]))
    assert array.coverage_problems(rows, CELLS) == ["c_1: not in the rows"]


@pytest.mark.damage
def test_a_cell_only_at_the_row_ends_is_named():
    """c_1 at both ends of a row has a neighbour on one side only: just past; one step inward: passes."""
    ab = [c for c in CELLS[:2] for _ in (0, 1)]
    past = rows_of(["c_1"] + ab + ["c_1"], good_row(CELLS))
    assert problems_of("c_1", past, CELLS) == ["c_1: never placed with a cell on both sides in an upright row"]
    inside = rows_of(["c_1", "c_1"] + ab + ["c_1"], good_row(CELLS))
    assert problems_of("c_1", inside, CELLS) == []


@pytest.mark.damage
def test_a_cell_never_mirrored_is_named():
    rows = rows_of(good_row(CELLS), good_row(CELLS[:2]))
    assert problems_of("c_1", rows, CELLS) == ["c_1: never placed with a cell on both sides in a mirrored row"]


@pytest.mark.damage
def test_a_cell_never_beside_itself_is_named():
    row = CELLS[-1:] + CELLS + CELLS[:1]
    probs = array.coverage_problems(rows_of(row, row), CELLS)
    assert sorted(probs) == sorted(f"{c}: never placed next to itself" for c in CELLS), probs


@pytest.mark.damage
def test_a_cell_only_beside_itself_is_named():
    """b_1 only in rows of its own: its neighbours are all b_1, so no different cell on either side. The same
    b_1 b_1 b_1 between other cells: passes."""
    rows = rows_of(good_row(["a_1", "c_1"]) + ["b_1", "b_1", "b_1"] + good_row(["a_1", "c_1"]),
                   ["a_1", "b_1", "b_1", "b_1", "a_1"])
    probs = problems_of("b_1", rows, CELLS)
    assert probs == [], probs
    lonely = rows_of(good_row(["a_1", "c_1"]), good_row(["a_1", "c_1"]), ["b_1", "b_1", "b_1"], ["b_1", "b_1", "b_1"])
    assert problems_of("b_1", lonely, CELLS) == ["b_1: never has a different cell on its left",
                                                 "b_1: never has a different cell on its right"]


@pytest.mark.damage
def test_a_name_outside_the_library_is_named():
    rows = rows_of(good_row(CELLS) + ["z_9"], good_row(CELLS))
    assert array.coverage_problems(rows, CELLS) == ["z_9: line 1 places it, but it is not a library cell"]
