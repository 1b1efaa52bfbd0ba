"""Gate 7, the report: every figure of reports/ng_hv_inv_1_vs_sg13g2_inv_1.md is what `make reports` writes
(so it was not edited by hand) and agrees with an independent measurement: our Liberty figures and the kit's
with char/indep.py's benches (our extracted netlist, the kit's schematic netlist), FO4 with a ring oscillator
where the report uses a driven chain, area and row height with the LEF views and the kit's GDS.

Damage: a factor of 2, a swapped rise/fall and min for max planted in copies of the report are caught.
"""
import re

import pytest

from char import checks, report
from common import paths

pytestmark = [pytest.mark.kit, pytest.mark.slow]


@pytest.fixture(scope="module")
def committed(kit):
    if not report.REPORT.exists():
        pytest.fail(f"{report.REPORT} is missing: run `make reports`", pytrace=False)
    return report.REPORT.read_text()


@pytest.fixture(scope="module")
def meas(kit):
    try:
        return checks.measure_report()
    except FileNotFoundError as e:
        pytest.fail(str(e), pytrace=False)


def test_report_is_regenerated_not_edited(committed, built):
    run = paths.run_dir("indep", "report-regen")
    text = report.render(report.figures(paths.LIB_GDS, run))
    (run / report.REPORT.name).write_text(text)
    probs = checks.compare_report_regen(committed, text)
    assert not probs, "\n".join(probs)


def test_report_figures_agree_with_independent_benches(committed, meas):
    probs = checks.compare_report(committed, meas)
    assert not probs, "\n".join(probs)


def _edit(text, label_prefix, col, fn):
    """Apply fn to column col (0 ours, 1 kit) of the row whose label starts with label_prefix."""
    lines = text.splitlines()
    for k, ln in enumerate(lines):
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(cells) == 3 and cells[0].startswith(label_prefix):
            cells[1 + col] = fn(cells[1 + col], cells)
            lines[k] = "| " + " | ".join(cells) + " |"
            return "\n".join(lines) + "\n"
    raise AssertionError(f"no row {label_prefix!r}")


@pytest.mark.damage
@pytest.mark.parametrize("prefix", ["input capacitance", "cell_rise at P1:", "cell_fall at P2:",
                                    "internal energy per output cycle at P1:", "leakage", "FO4 delay", "cell area",
                                    "row height"])
@pytest.mark.parametrize("col", [0, 1])
def test_factor_2_caught(committed, meas, prefix, col):
    bad = _edit(committed, prefix, col, lambda v, _: f"{float(v) * 2:.4g}")
    assert checks.compare_report(bad, meas)


@pytest.mark.damage
@pytest.mark.parametrize("point", [1, 2])
@pytest.mark.parametrize("col", [0, 1])
def test_swapped_rise_fall_caught(committed, meas, point, col):
    rows = report.parse(committed)
    r = next(v for k, v in rows.items() if k.startswith(f"cell_rise at P{point}:"))
    f = next(v for k, v in rows.items() if k.startswith(f"cell_fall at P{point}:"))
    bad = _edit(committed, f"cell_rise at P{point}:", col, lambda v, _: f"{f[col]:g}")
    bad = _edit(bad, f"cell_fall at P{point}:", col, lambda v, _: f"{r[col]:g}")
    probs = checks.compare_report(bad, meas)
    assert any("order" in p for p in probs), probs


@pytest.mark.damage
@pytest.mark.parametrize("col", [0, 1])
def test_min_for_max_caught(committed, meas, col):
    """The best input state's leakage, and the smaller of rise/fall capacitance, in place of the larger."""
    from char import liberty as L
    lib = L.parse(paths.liberty("typ")) if col == 0 else report.kit_lib()
    cell = report.OURS if col == 0 else report.KITS
    low_leak = min(float(g.attr("value")) for g in lib.cell(cell).groups("leakage_power"))
    pin = lib.cell(cell).group("pin", "A")
    low_cap = min(float(pin.attr("rise_capacitance")), float(pin.attr("fall_capacitance")))
    bad = _edit(committed, "leakage", col, lambda v, _: f"{low_leak:.4g}")
    assert any("leakage" in p for p in checks.compare_report(bad, meas))
    bad = _edit(committed, "input capacitance", col, lambda v, _: f"{low_cap * 1e3:.4g}")
    probs = checks.compare_report(bad, meas)
    assert any("input capacitance" in p for p in probs), probs


@pytest.mark.damage
def test_hand_edit_caught(committed):
    bad = _edit(committed, "FO4 delay", 0, lambda v, _: f"{float(v) * 1.02:.4g}")
    assert checks.compare_report_regen(committed, bad)
