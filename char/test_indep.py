"""Gate 7 (indep): every Liberty entry type of ng_hv_inv_1 at both corners against the independent bench
(char/indep.py) at every grid point of the tables: cell_rise, cell_fall, rise/fall_transition, timing_sense,
function, input capacitance (rise, fall, pin = the larger), internal power, per-state and cell leakage, and the
output pin's max_capacitance (the bench at the stated load and the largest input transition: the worse output
transition within 3 % of default_max_transition and not above it; above it at 1.1 x the load).

Damage (each on a copy in a run folder, judged against the same measurements): a factor of 2 in every entry
type, each rise/fall pair swapped, the timing_sense swapped, and min for max (slow-corner tables taken from the
typ corner, leakage min over states reported as the cell's, the smaller capacitance as the pin's), and the
Liberty delay halved that gate 6 also catches; max_capacitance doubled, set to the library default, halved
(and its judge just inside / just past each of its limits).
"""
import pytest

from char import checks, damage, liberty as L
from common import paths

pytestmark = [pytest.mark.kit, pytest.mark.slow]
CORNERS = ["typ", "slow"]
INV = "ng_hv_inv_1"


@pytest.fixture(scope="module")
def meas(kit):
    for c in CORNERS:
        if not paths.liberty(c).exists():
            pytest.fail(f"{paths.liberty(c)} is missing: the committed Liberty view", pytrace=False)
    return {c: checks.measure(c) for c in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_agrees_with_independent_bench(corner, meas):
    probs = checks.compare_indep(paths.liberty(corner), corner, meas[corner])
    assert not probs, "\n".join(probs[:30])


def test_rise_and_fall_are_told_apart(meas):
    """The swapped-edge check only bites where the two differ: there must be such points for every pair."""
    for corner in CORNERS:
        for kr, kf in checks.PAIRS:
            rel, ab = checks.TOL7[checks.KIND[kr]]
            apart = [ij for ij, r in meas[corner]["points"].items()
                     if abs(r[kr] - r[kf]) > 2 * max(rel * max(abs(r[kr]), abs(r[kf])), ab)]
            assert len(apart) >= 10, (corner, kr, kf, len(apart))


# ---- damage ------------------------------------------------------------------------------------------------
def judged(meas, corner, name, fn):
    run = paths.run_dir("indep", "damage", name)
    copy = run / paths.liberty(corner).name
    copy.write_text(fn(paths.liberty(corner).read_text()))
    assert copy.read_text() != paths.liberty(corner).read_text(), "the damage changed nothing"
    return checks.compare_indep(copy, corner, meas[corner])


TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"]


@pytest.mark.damage
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind", TABLES)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_2_in_a_table(meas, corner, kind, factor):
    probs = judged(meas, corner, f"x{factor}-{kind}-{corner}", lambda s: damage.scale_table(s, INV, kind, factor))
    assert any(kind in p for p in probs), probs


@pytest.mark.damage
@pytest.mark.parametrize("name", ["capacitance", "rise_capacitance", "fall_capacitance", "cell_leakage_power",
                                  "value"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_2_in_a_figure(meas, name, factor):
    probs = judged(meas, "typ", f"x{factor}-{name}", lambda s: damage.scale_attr(s, name, factor,
                                                                                 after=f"cell ({INV})"))
    assert probs


@pytest.mark.damage
@pytest.mark.parametrize("corner", CORNERS)
def test_halved_delay_caught(meas, corner):
    """The same damage gate 6 catches (char/test_lib_check.py): one delay figure halved."""
    probs = judged(meas, corner, f"halved-{corner}", lambda s: damage.scale_value(s, INV, "cell_rise", 3, 3, 0.5))
    assert any("cell_rise[3][3]" in p for p in probs), probs


@pytest.mark.damage
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pair", checks.PAIRS)
def test_swapped_rise_fall_tables(meas, corner, pair):
    probs = judged(meas, corner, f"swap-{pair[0]}-{corner}", lambda s: damage.swap_tables(s, INV, *pair))
    assert any("order" in p for p in probs), probs


@pytest.mark.damage
def test_swapped_rise_fall_capacitance(meas):
    def swap(s):
        r = damage.get_attr(s, "rise_capacitance", f"cell ({INV})")
        f = damage.get_attr(s, "fall_capacitance", f"cell ({INV})")
        s = damage.set_attr(s, "rise_capacitance", f, f"cell ({INV})")
        return damage.set_attr(s, "fall_capacitance", r, f"cell ({INV})")
    probs = judged(meas, "typ", "swap-capacitance", swap)
    assert any("rise_capacitance" in p for p in probs) and any("fall_capacitance" in p for p in probs), probs


@pytest.mark.damage
@pytest.mark.parametrize("corner", CORNERS)
def test_swapped_timing_sense(meas, corner):
    probs = judged(meas, corner, f"unate-{corner}",
                   lambda s: s.replace("timing_sense : negative_unate", "timing_sense : positive_unate"))
    assert any("timing_sense" in p for p in probs), probs


@pytest.mark.damage
def test_min_for_max_slow_tables_from_typ(meas):
    """The slow file carrying the typ corner's (faster) tables."""
    typ = paths.liberty("typ").read_text()

    def take_typ(s):
        for kind in TABLES:
            s = damage.set_table_values(s, INV, kind, damage.table_values(typ, INV, kind))
        return s
    probs = judged(meas, "slow", "slow-from-typ", take_typ)
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert any(f"{kind}[" in p for p in probs), (kind, probs)


@pytest.mark.damage
def test_min_for_max_slow_header_from_typ(meas):
    typ = paths.liberty("typ").read_text()
    probs = judged(meas, "slow", "slow-header-typ",
                   lambda s: damage.set_attr(damage.set_attr(s, "nom_voltage", damage.get_attr(typ, "nom_voltage")),
                                             "nom_temperature", damage.get_attr(typ, "nom_temperature")))
    assert any("nom_voltage" in p for p in probs) and any("nom_temperature" in p for p in probs), probs


@pytest.mark.damage
@pytest.mark.parametrize("corner", CORNERS)
def test_min_for_max_leakage(meas, corner):
    def smallest(s):
        lib = L.parse_text(s)
        low = min(float(g.attr("value")) for g in lib.cell(INV).groups("leakage_power"))
        return damage.set_attr(s, "cell_leakage_power", f"{low:.6g}", f"cell ({INV})")
    probs = judged(meas, corner, f"leak-min-{corner}", smallest)
    assert any("cell_leakage_power" in p for p in probs), probs


@pytest.mark.damage
@pytest.mark.parametrize("corner", CORNERS)
def test_min_for_max_capacitance(meas, corner):
    def smaller(s):
        r = float(damage.get_attr(s, "rise_capacitance", f"cell ({INV})"))
        f = float(damage.get_attr(s, "fall_capacitance", f"cell ({INV})"))
        return damage.set_attr(s, "capacitance", f"{min(r, f):.6g}", f"cell ({INV})")
    probs = judged(meas, corner, f"cap-min-{corner}", smaller)
    assert any(" capacitance " in p for p in probs), probs


@pytest.mark.damage
def test_wrong_function_and_filler_leakage(meas):
    probs = judged(meas, "typ", "function", lambda s: s.replace('function : "!A"', 'function : "A"'))
    assert any("function" in p for p in probs), probs
    probs = judged(meas, "typ", "filler", lambda s: damage.set_attr(s, "cell_leakage_power", "1",
                                                                    "cell (ng_hv_fill_1)"))
    assert any("ng_hv_fill_1" in p for p in probs), probs


# ---- the output pin's max_capacitance ----------------------------------------------------------------------
# Judged in compare_indep (test_liberty_agrees_with_independent_bench): the bench at the stated load and the
# largest input transition gives a worse output transition within 3 % of default_max_transition and not above
# it, and above it at 1.1 x the load. Damage: the limit doubled, set to the library default (the fault this
# entry fixed), halved; each must be caught by that check alone.
def _max_cap(s):
    return float(damage.get_attr(s, "max_capacitance", f"cell ({INV})"))


MAXCAP_DAMAGE = {
    "doubled": (lambda s: damage.set_attr(s, "max_capacitance", f"{2 * _max_cap(s):.6g}", f"cell ({INV})"),
                "above default_max_transition"),
    "default": (lambda s: damage.set_attr(s, "max_capacitance",
                                          damage.get_attr(s, "default_max_capacitance"), f"cell ({INV})"),
                "above default_max_transition"),
    "halved": (lambda s: damage.set_attr(s, "max_capacitance", f"{0.5 * _max_cap(s):.6g}", f"cell ({INV})"),
               "below default_max_transition"),
}


@pytest.mark.damage
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", sorted(MAXCAP_DAMAGE))
def test_max_capacitance_damage(meas, corner, name):
    edit, says = MAXCAP_DAMAGE[name]
    probs = judged(meas, corner, f"maxcap-{name}-{corner}", edit)
    assert probs and all(f"{INV}.Y: max_capacitance" in p for p in probs), probs
    assert any(says in p for p in probs), probs
