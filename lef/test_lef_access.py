"""Gate 5, pin access: every signal pin shape of every cell, in the committed LEF view and in the regenerated
one, holds at least two access points on the block's track lattice (lef/access.py). Limit cases: a shape that
holds exactly two passes, the same shape 5 nm shorter (one point lost) fails; a pin on a half-pitch column fails."""
import klayout.db as kdb
import pytest

from common import paths
from lef import access

@pytest.fixture(scope="module")
def tracks(kit):
    t = access.tech_tracks()
    assert {"Metal1", "Metal2", "Metal3"} <= set(t), t
    return t


@pytest.mark.kit
@pytest.mark.parametrize("cell", paths.CELLS)
def test_committed_pins_hold_two_access_points(tracks, cell):
    assert not access.problems(paths.LEF, cells={cell}, tracks=tracks)


@pytest.mark.kit
@pytest.mark.parametrize("cell", paths.CELLS)
def test_regenerated_pins_hold_two_access_points(tracks, cell):
    lef = paths.BUILD / "lib" / f"{paths.LIBRARY}.lef"
    if not lef.exists():
        pytest.fail(f"{lef} is missing: run `make lef`", pytrace=False)
    assert not access.problems(lef, cells={cell}, tracks=tracks)


@pytest.mark.kit
def test_lattice_is_the_block_tracks(tracks):
    """The block's Metal2 tracks are 0.48 um apart and its Metal1/Metal3 0.42 um, offset 0 (the brief)."""
    assert access.lattice(tracks) == (480, 0, 420, 0)
    assert tracks["Metal3"] == tracks["Metal1"]


def _lef_with(tmp_path, rect):
    lef = tmp_path / "one.lef"
    lef.write_text("MACRO x\n  SIZE 2.88 BY 6.72 ;\n  PIN A\n    PORT\n      LAYER Metal2 ;\n"
                   f"        RECT {rect} ;\n    END\n  END A\nEND x\n")
    return lef


@pytest.mark.kit
@pytest.mark.damage
def test_limit_exactly_two_points_passes_one_less_fails(tracks, tmp_path):
    # a Metal2 wire on column 2 (x 0.96) from row 4 (1.68) to row 5 (2.10): two points with a 0.095 margin
    m = 95
    y0, y1 = (1680 - m) / 1000, (2100 + m) / 1000
    assert not access.problems(_lef_with(tmp_path, f"0.86 {y0:.3f} 1.06 {y1:.3f}"), tracks=tracks, margin=m)
    short = _lef_with(tmp_path, f"0.86 {y0:.3f} 1.06 {y1 - 0.005:.3f}")
    assert access.problems(short, tracks=tracks, margin=m), "a pin with one access point passed"


@pytest.mark.kit
@pytest.mark.damage
def test_pin_off_the_metal2_tracks_fails(tracks, tmp_path):
    # the same wire on the old 0.42 um column grid (x 1.26): no Metal2 track inside it
    assert access.problems(_lef_with(tmp_path, "1.16 0.5 1.36 4.7"), tracks=tracks)


def test_access_point_count():
    lat = (480, 0, 420, 0)
    assert access.access_points(kdb.Box(860, 1585, 1060, 2195), lat, 95) == 2
    assert access.access_points(kdb.Box(860, 1585, 1060, 2190), lat, 95) == 1
    assert access.access_points(kdb.Box(860, 1585, 1540, 1775), lat, 95) == 2  # horizontal over 0.96 and 1.44
