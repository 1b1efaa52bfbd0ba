"""Kit-free unit tests of char/: the Liberty reader, interpolation, gate 6's two judging functions at their
limits (1.1 % fails / 0.9 % passes; 5.1 % fails / 4.9 % passes; the absolute limits likewise), the netlist
reader's rc scaling and errors, and the damage helpers.
"""
import shutil

import pytest

from char import characterise as charz, checks, damage, liberty as L, netlist, write_verilog
from common import paths, spec

INV = "ng_hv_inv_1"


@pytest.fixture(scope="module")
def committed_typ():
    p = paths.liberty("typ")
    if not p.exists():
        pytest.fail(f"{p} is missing (the committed Liberty view)", pytrace=False)
    return p


@pytest.fixture
def rundir(request):
    return paths.run_dir("char-units", request.node.name.replace("[", "_").replace("]", ""))


def test_reads_committed_liberty(committed_typ):
    lib = L.parse(committed_typ)
    a = L.arc(lib, INV, "Y", "A")
    t = L.table(a.group("cell_rise"), lib)
    n1, n2 = spec.load()["liberty"]["table_size"]
    assert (len(t.index_1), len(t.index_2)) == (n1, n2)
    assert t.index_1[-1] == spec.load()["liberty"]["default_max_transition"]
    assert t.index_2[-1] == spec.load()["liberty"]["default_max_capacitance"]


def test_reader_errors_name_file_and_line(rundir):
    bad = rundir / "bad.lib"
    bad.write_text('library (x) {\n  cell (a) {\n    area : 1;\n    pin (A) { direction : input; \n  }\n')
    with pytest.raises(L.LibertyError, match=r"bad\.lib:\d+"):
        L.parse(bad)


def test_bilinear_on_grid_and_between():
    i1, i2 = [1.0, 2.0, 4.0], [10.0, 20.0]
    v = [[1.0, 2.0], [3.0, 4.0], [7.0, 8.0]]
    assert L.bilinear(i1, i2, v, 2.0, 20.0) == 4.0
    assert L.bilinear(i1, i2, v, 1.5, 15.0) == pytest.approx(2.5)
    assert L.bilinear(i1, i2, v, 3.0, 10.0) == pytest.approx(5.0)


# ---- gate 6: committed vs regenerated, at the limit ----------------------------------------------------------
def _damaged_copy(src, rundir, name, fn):
    dst = rundir / name
    dst.write_text(fn(src.read_text()))
    return dst


@pytest.mark.damage
@pytest.mark.parametrize("factor,ok", [(1.011, False), (1.009, True), (0.989, False), (0.991, True)])
def test_regen_compare_relative_limit(committed_typ, rundir, factor, ok):
    """A committed copy with one large delay figure 1.1 % off fails, 0.9 % off passes (either sign)."""
    lib = L.parse(committed_typ)
    v = L.table(L.arc(lib, INV, "Y", "A").group("cell_rise"), lib).values[6][6]
    assert v * 0.009 > 0.0005, "the chosen figure must be large enough that 1 % exceeds 0.5 ps"
    copy = _damaged_copy(committed_typ, rundir, "committed.lib",
                         lambda t: damage.scale_value(t, INV, "cell_rise", 6, 6, factor))
    probs = checks.compare(copy, committed_typ)
    assert (probs == []) == ok, probs
    if not ok:
        assert len(probs) == 1 and "cell_rise" in probs[0]


@pytest.mark.damage
@pytest.mark.parametrize("delta_ps,ok", [(0.6, False), (0.4, True), (-0.6, False), (-0.4, True)])
def test_regen_compare_absolute_limit(committed_typ, rundir, delta_ps, ok):
    """A small time figure (20 ps, where 0.5 ps is 2.5 %) off by 0.6 ps fails, by 0.4 ps passes. Our extracted
    cell has no figure that small, so both files get fall_transition[0][0] = 20 ps first."""
    lib = L.parse(committed_typ)
    v = L.table(L.arc(lib, INV, "Y", "A").group("fall_transition"), lib).values[0][0]
    small = 0.020
    base = _damaged_copy(committed_typ, rundir, "regenerated.lib",
                         lambda s: damage.scale_value(s, INV, "fall_transition", 0, 0, small / v))
    copy = _damaged_copy(base, rundir, "committed.lib",
                         lambda s: damage.scale_value(s, INV, "fall_transition", 0, 0,
                                                      (small + delta_ps * 1e-3) / small))
    probs = checks.compare(copy, base)
    assert (probs == []) == ok, probs


@pytest.mark.damage
@pytest.mark.parametrize("factor,ok", [(1.011, False), (1.009, True), (0.989, False), (0.991, True)])
def test_regen_compare_non_time_figure(committed_typ, rundir, factor, ok):
    """Capacitance, leakage and the output pin's max_capacitance have no absolute allowance: 1.1 % fails,
    0.9 % passes (either sign)."""
    for name in ("rise_capacitance", "cell_leakage_power", "max_capacitance"):
        copy = _damaged_copy(committed_typ, rundir, f"{name}.lib",
                             lambda s: damage.scale_attr(s, name, factor, after=f"cell ({INV})"))
        probs = checks.compare(copy, committed_typ)
        assert (probs == []) == ok, (name, probs)
        if not ok:
            assert len(probs) == 1 and f"/{name} " in probs[0], (name, probs)


def test_regen_compare_catches_text_and_structure(committed_typ, rundir):
    copy = _damaged_copy(committed_typ, rundir, "sense.lib",
                         lambda s: s.replace("timing_sense : negative_unate", "timing_sense : positive_unate"))
    assert any("timing_sense" in p for p in checks.compare(copy, committed_typ))
    copy = _damaged_copy(committed_typ, rundir, "drop.lib",
                         lambda s: s.replace('      when : "A";\n', "", 1))
    assert checks.compare(copy, committed_typ)


@pytest.mark.damage
def test_opensta_judge_sees_a_warning(committed_typ):
    """The STA reader judge must fail on a file OpenSTA reads with a warning (an unknown timing_sense; OpenSTA
    still loads it, so only the warning tells)."""
    run = paths.run_dir("lib-check", "sta-warn")
    bad = run / "bad.lib"
    bad.write_text(committed_typ.read_text().replace("timing_sense : negative_unate", "timing_sense : sideways"))
    probs = checks.sta_problems(bad, run)
    assert probs and "timing_sense" in probs[0], probs
    assert not checks.sta_problems(committed_typ, paths.run_dir("lib-check", "sta-clean"))


# ---- the output pin's max_capacitance (characterise.max_output_load, write_liberty.fmt_floor) ------------------
def test_max_output_load_interpolates_the_first_crossing():
    i1, i2 = [0.1, 3.0], [0.0, 0.1, 0.2, 0.3]
    rise = [[0.1, 1.0, 2.0, 3.5], [0.5, 1.5, 2.5, 4.0]]      # row 3.0 ns crosses 3.0 at 0.2 + 0.5/1.5 * 0.1
    fall = [[0.1, 0.8, 1.6, 2.4], [0.4, 1.0, 1.8, 2.6]]      # never crosses: the rise table decides
    got = charz.max_output_load([(i1, i2, rise), (i1, i2, fall)], 3.0, 0.3)
    assert got == pytest.approx(0.2 + 0.1 / 3)
    # the worse table decides whichever it is, and every row counts (here the FIRST row is the worst)
    fall2 = [[0.5, 2.0, 4.0, 5.0], [0.5, 1.0, 2.0, 2.5]]
    assert charz.max_output_load([(i1, i2, rise), (i1, i2, fall2)], 3.0, 0.3) == pytest.approx(0.15)
    # a limit reached exactly at a table point is that point; a row that never crosses allows the cap
    assert charz.max_output_load([(i1, i2, [[0.1, 1.0, 3.0, 3.5], [0.1, 1.0, 2.0, 2.5]])], 3.0, 0.3) == \
        pytest.approx(0.2)
    assert charz.max_output_load([(i1, i2, fall)], 3.0, 0.3) == 0.3
    assert charz.max_output_load([(i1, i2, fall)], 3.0, 0.25) == 0.25
    with pytest.raises(ValueError, match="smallest load"):
        charz.max_output_load([(i1, i2, [[3.1, 4, 5, 6], [3.2, 4, 5, 6]])], 3.0, 0.3)


def test_limits_are_rounded_down_to_the_printed_precision():
    from char.write_liberty import fmt_floor
    assert fmt_floor(0.26981299) == "0.269812"
    assert fmt_floor(0.269812) == "0.269812"
    assert fmt_floor(0.3) == "0.3"
    assert fmt_floor(1234567.9) == "1.23456e+06"
    assert float(fmt_floor(0.16869499999)) <= 0.16869499999
    with pytest.raises(ValueError):
        fmt_floor(0.0)


# ---- gate 6: the arc re-simulation judge at its limit ----------------------------------------------------------
@pytest.mark.damage
@pytest.mark.parametrize("off,ok", [(1.051, False), (1.049, True), (0.949, False), (0.951, True)])
def test_resim_relative_limit(off, ok):
    table = 0.8          # ns: 5 % is 40 ps, far above the 2 ps absolute allowance
    assert (checks.resim_problem("arc", table, table * off) is None) == ok


@pytest.mark.damage
@pytest.mark.parametrize("off_ps,ok", [(2.1, False), (1.9, True), (-2.1, False), (-1.9, True)])
def test_resim_absolute_limit(off_ps, ok):
    table = 0.02         # ns: 5 % is 1 ps, so the 2 ps allowance is the larger one
    assert (checks.resim_problem("arc", table, table + off_ps * 1e-3) is None) == ok


def test_offgrid_point_is_off_both_grids(committed_typ):
    lib = L.parse(committed_typ)
    t = L.table(L.arc(lib, INV, "Y", "A").group("cell_rise"), lib)
    x, y = checks.offgrid_point(t)
    assert x not in t.index_1 and y not in t.index_2
    assert t.index_1[0] < x < t.index_1[-1] and t.index_2[0] < y < t.index_2[-1]


# ---- netlist reader ----------------------------------------------------------------------------------------
def test_netlist_rc_scaling_and_port_order(rundir, monkeypatch):
    src = rundir / "x.pex.spice"
    src.write_text("* test\n.subckt cellx VSS A Y VDD\nX0 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.6u\n"
                   "R0 A A.t0 100\nC0 A VSS 0.5f\nC1 Y VSS\n+ 2fF\n.ends\n")
    monkeypatch.setattr(netlist, "source_path", lambda cell, source="": src)
    n = netlist.load("cellx", r=1.15, c=1.1)
    assert n.ports == ["VSS", "A", "Y", "VDD"] and n.devices == 1 and n.parasitics == 3
    vals = {ln.split()[0]: float(ln.split()[3]) for ln in n.text.splitlines() if ln[:1] in "RC"}
    assert vals == pytest.approx({"R0": 115.0, "C0": 0.55e-15, "C1": 2.2e-15})
    assert n.instance("1", {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "0"}) == "X1 0 a y vdd cellx"
    src.write_text(".subckt cellx A Y\nR0 A Y abc\n.ends\n")
    with pytest.raises(netlist.NetlistError, match=r"x\.pex\.spice:2"):
        netlist.load("cellx")


def test_cdl_mos_become_subcircuit_calls():
    n = netlist.load(INV, source="cdl")
    dev = [ln for ln in n.text.splitlines() if "sg13_hv" in ln]
    assert dev and all(ln.startswith("XM") for ln in dev)


def test_damage_helpers_refuse_to_damage_nothing(committed_typ):
    text = committed_typ.read_text()
    with pytest.raises(damage.NotFound):
        damage.scale_value(text, "no_such_cell", "cell_rise", 0, 0, 2)
    with pytest.raises(damage.NotFound):
        damage.set_attr(text, "no_such_attribute", 1)


def test_verilog_expressions():
    assert write_verilog.verilog_expr("!A") == "~A"
    assert write_verilog.verilog_expr("A*B") == "A & B"
    assert write_verilog.verilog_expr("!(A B)") == "~(A & B)"
    assert write_verilog.verilog_expr("A+B") == "A | B"
    with pytest.raises(ValueError):
        write_verilog.verilog_expr("A ? B")


# The max_capacitance judge of gate 7 on its limits (kit-free: the judge alone).
LIM, CAP, SLEW = 3.0, 0.3, 3.0


@pytest.mark.damage
@pytest.mark.parametrize("at_stated,at_over,ok", [
    (LIM, LIM + 1e-4, True),                    # exactly at the limit, just above it at 1.1 x: passes
    (LIM + 1e-4, LIM + 0.2, False),             # just above the limit at the stated load
    (LIM * (1 - 0.029), LIM + 0.2, True),       # 2.9 % below: inside the 3 % tolerance
    (LIM * (1 - 0.031), LIM + 0.2, False),      # 3.1 % below: the pin claims less than it drives
    (LIM * 0.995, LIM, False),                  # at 1.1 x the load still within the limit (not above it)
    (LIM * 0.995, None, False),                 # no measurement at 1.1 x
])
def test_max_capacitance_judge_limits(at_stated, at_over, ok):
    probs = checks.max_capacitance_problems("pin", 0.27, CAP, LIM, SLEW, at_stated, at_over)
    assert (probs == []) == ok, probs


@pytest.mark.damage
@pytest.mark.parametrize("stated,at_stated,ok", [
    (CAP, 2.0, True),                  # a strong pin at the library default: no lower side, no 1.1 x point
    (CAP, LIM + 1e-4, False),          # at the default but over the transition limit there
    (CAP * 1.001, 2.0, False),         # above the library default
])
def test_max_capacitance_judge_at_the_default(stated, at_stated, ok):
    probs = checks.max_capacitance_problems("pin", stated, CAP, LIM, SLEW, at_stated, None)
    assert (probs == []) == ok, probs
