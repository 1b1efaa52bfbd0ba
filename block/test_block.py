"""Gate 9 (block): the inverter chain placed and routed by OpenROAD on the project's own cells, signed off with
the kit's DRC and LVS and with OpenSTA at typ and slow.

The flow runs once per session (about a minute on 2 cores); the limit and damage cases re-run only the step
they probe (STA, DRC, LVS or the netlist check) on copies in the same run folder.
"""
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from block import chain, flow
from common import kit as kitmod, layers, paths, spec
from lef.lefcheck import parse_lef

pytestmark = [pytest.mark.kit, pytest.mark.slow]
STAGES = 8


@pytest.fixture(scope="module")
def block(kit, built):
    run = paths.run_dir("block")
    try:
        s = flow.run_all(run, STAGES)       # committed LEF and Liberty views, built GDS and CDL
    except flow.FlowError as e:
        pytest.fail(f"block flow: {e}", pytrace=False)
    s["run_path"] = run
    return s


def odb(s):
    return Path(s["results"]) / "6_final.odb"


def gds(s):
    return Path(s["results"]) / "6_final.gds"


def sdc_variant(s, name, edit) -> Path:
    src = s["run_path"] / f"{flow.DESIGN}.sdc"
    p = s["run_path"] / f"{name}.sdc"
    p.write_text(edit(src.read_text()))
    return p


def sta_with(s, corner, name, edit):
    return flow.sta(s["run_path"], corner, odb(s), Path(s["files"][f"lib_{corner}"]),
                    sdc_variant(s, name, edit), name)


def pin_max_cap(s, corner, cell="ng_hv_inv_1", pin="Y") -> float:
    """The output pin's max_capacitance (pF) in the corner's Liberty the block was timed with."""
    from char import liberty
    lib = liberty.parse(s["files"][f"lib_{corner}"])
    v = lib.cell(cell).group("pin", pin).attr("max_capacitance") or lib.attr("default_max_capacitance")
    return float(v)


def lib_with_pin_max_cap(s, corner, name, value, cell="ng_hv_inv_1") -> Path:
    """A copy of the corner's Liberty with `cell`'s output pin max_capacitance set to value (pF)."""
    src = Path(s["files"][f"lib_{corner}"])
    text = src.read_text()
    at = text.index(f"cell ({cell})")
    new, n = re.subn(r"(\n\s*max_capacitance : )[^;]*;", rf"\g<1>{value:.6f};", text[at:], count=1)
    assert n == 1, f"no max_capacitance in {cell}"
    p = s["run_path"] / f"{name}_{src.name}"
    p.write_text(text[:at] + new)
    return p


def set_value(cmd, value):
    """Edit the value of one SDC command (`create_clock ... -period`, `set_max_transition` ...)."""
    def edit(text):
        if cmd == "period":
            new, n = re.subn(r"(-period )\S+", rf"\g<1>{value:.6f}", text)
        else:
            new, n = re.subn(rf"^({cmd} )\S+", rf"\g<1>{value:.6f}", text, flags=re.M)
        assert n == 1, f"{cmd} not found once in the SDC"
        return new
    return edit


# ------------------------------------------------------------------------------------------------ the gate
def test_chain_has_at_least_eight_inverters(block):
    assert block["stages"] >= chain.MIN_STAGES == 8
    with pytest.raises(ValueError, match="at least 8"):
        chain.netlist(7)


def test_routed_block_is_the_structural_netlist_with_fill(block):
    assert block["netlist"]["problems"] == []
    cells = block["sta_typ"]["cells"]
    assert sorted(n for n, m in cells.items() if m == "ng_hv_inv_1") == sorted(f"u{i}" for i in range(1, 9))
    # fill cells are physical only (not in the timing netlist): count them in the .odb
    d = flow.dump_block(odb(block), block["run_path"], "dump_fill")
    assert sum(i["master"] == flow.FILL for i in d["insts"].values()) > 0
    assert {i["lib"] for i in d["insts"].values()} == {paths.LIBRARY}


def test_merged_gds_is_drc_clean(block):
    d = block["drc"]
    assert d["problems"] == [] and d["exit"] == 0 and d["items"] == 0, d


def test_merged_gds_matches_its_netlist(block):
    assert block["lvs"]["problems"] == [], block["lvs"]


@pytest.mark.parametrize("corner", flow.STA_CORNERS)
def test_timing_and_limits_met(block, corner):
    t = block[f"sta_{corner}"]
    assert t["problems"] == [], t["problems"]
    assert t["setup_ws"] >= 0 and t["hold_ws"] >= 0
    lim = spec.load()["blocks"]["limits"]
    assert t["max_slew_limit"] == pytest.approx(lim["max_transition"], rel=1e-6)
    # every driver but the input port is an ng_hv_inv_1 Y: STA takes the tighter of the SDC's design limit and
    # the pin's own max_capacitance (the load it drives within default_max_transition), and the worst-slack pin
    # is one of those
    assert t["max_capacitance_limit"] == pytest.approx(min(lim["max_capacitance"], pin_max_cap(block, corner)),
                                                       rel=1e-6)
    assert t["max_fanout_limit"] == pytest.approx(lim["max_fanout"], rel=1e-6)


@pytest.mark.parametrize("corner", flow.STA_CORNERS)
def test_fanout_is_counted(block, corner):
    """Each driver of the chain has one load: a Liberty without fanout_load would make every fanout 0 and the
    max_fanout check blind."""
    assert block[f"sta_{corner}"]["worst_fanout"] == pytest.approx(1.0)


def test_slow_corner_uses_its_rc_pair(block):
    """Wire capacitance of every routed net scales by the slow/typ c factors of the spec's RC pairs."""
    ratio = spec.corner("slow")["c"] / spec.corner("typ")["c"]
    typ, slow = block["sta_typ"]["wire_cap_F"], block["sta_slow"]["wire_cap_F"]
    nets = [n for n in typ if typ[n] > 0]
    assert len(nets) >= STAGES - 1
    for n in nets:
        assert slow[n] / typ[n] == pytest.approx(ratio, rel=1e-4), n


def test_derates_are_applied(block):
    """Without the spec's derates the slow setup slack grows by (late - 1) x the data path delay."""
    t = block["sta_slow"]
    nod = sta_with(block, "slow", "sta_slow_noderate",
                   lambda x: "\n".join(ln for ln in x.splitlines() if not ln.startswith("set_timing_derate")))
    d = spec.load()["derates"]
    sd = spec.load()["blocks"]["shift_register"]["sdc"]
    # data path = arrival - input delay; required side: clock and output delay are not derated (ideal clock)
    arrival = sd["clock_period"] - sd["clock_uncertainty"] - sd["output_delay"] - t["setup_ws"]
    path = (arrival - sd["input_delay"]) / d["late"]
    assert nod["setup_ws"] - t["setup_ws"] == pytest.approx(path * (d["late"] - 1), rel=0.05)


# ------------------------------------------------------------------------------------------------ limits
@pytest.mark.damage
def test_clock_period_just_too_short_at_slow_fails_and_just_long_enough_passes(block):
    period = spec.load()["blocks"]["shift_register"]["sdc"]["clock_period"]
    shortest = period - block["sta_slow"]["setup_ws"]          # measured, not assumed
    short = sta_with(block, "slow", "sta_period_short", set_value("period", shortest - 0.001))
    ok = sta_with(block, "slow", "sta_period_ok", set_value("period", shortest + 0.001))
    assert any("setup slack" in p for p in short["problems"]), short["problems"]
    assert ok["problems"] == [], ok["problems"]


@pytest.mark.damage
@pytest.mark.parametrize("check,cmd,step", [("slew", "set_max_transition", 0.001),
                                            ("capacitance", "set_max_capacitance", 0.0001),
                                            ("fanout", "set_max_fanout", 1.0)])
def test_limit_just_below_the_worst_value_fails_and_at_or_above_passes(block, check, cmd, step):
    worst = block["sta_slow"][f"worst_{check}"]
    inside = worst if check == "fanout" else worst + step    # fanout is a count: the limit equal to it passes
    past = sta_with(block, "slow", f"sta_{check}_past", set_value(cmd, worst - step))
    ok = sta_with(block, "slow", f"sta_{check}_inside", set_value(cmd, inside))
    assert any(f"max {check} violations" in p for p in past["problems"]), past["problems"]
    assert ok["problems"] == [], ok["problems"]


@pytest.mark.damage
def test_pin_max_capacitance_just_below_the_worst_load_fails_and_above_passes(block):
    """STA reads the cell pin's own limit, not only the SDC's: a Liberty copy whose ng_hv_inv_1.Y
    max_capacitance is 0.1 fF below the worst driven load fails, 0.1 fF above passes (SDC unchanged)."""
    worst = block["sta_slow"]["worst_capacitance"]
    sdc = block["run_path"] / f"{flow.DESIGN}.sdc"          # the spec's SDC, its design limit unchanged
    runs, written = {}, {}
    for name, value in (("past", worst - 0.0001), ("inside", worst + 0.0001)):
        lib = lib_with_pin_max_cap(block, "slow", f"pin_maxcap_{name}", value)
        written[name] = pin_max_cap({"files": {"lib_slow": lib}}, "slow")
        runs[name] = flow.sta(block["run_path"], "slow", odb(block), lib, sdc, f"sta_pin_maxcap_{name}")
    assert any("max capacitance violations" in p for p in runs["past"]["problems"]), runs["past"]["problems"]
    assert runs["past"]["max_capacitance_limit"] == pytest.approx(written["past"], rel=1e-6)
    assert runs["inside"]["problems"] == [], runs["inside"]["problems"]


# ------------------------------------------------------------------------------------------------ damage
@pytest.mark.damage
def test_kit_cell_in_the_routed_block_fails(block, kit):
    """A copy of the routed .odb with one sg13g2_inv_1 added: the netlist check must name it."""
    run = block["run_path"]
    bad = run / "with_kit_cell.odb"
    tcl = run / "add_kit_cell.tcl"
    kit_lef = kitmod.stdcell("lef", "sg13g2_stdcell.lef")
    tcl.write_text(f"read_db {{{odb(block)}}}\nread_lef {{{kit_lef}}}\n"
                   "set m [[ord::get_db] findMaster sg13g2_inv_1]\n"
                   "odb::dbInst_create [ord::get_db_block] $m kit_u0\n"
                   f"write_db {{{bad}}}\n")
    flow.openroad(tcl, run / "add_kit_cell.log", run)
    ours = set(parse_lef(Path(block["files"]["lef"]))["macros"])
    probs = flow.netlist_problems(flow.dump_block(bad, run, "dump_kit"), STAGES, ours)
    assert any("kit_u0 is a sg13g2_inv_1" in p for p in probs), probs


@pytest.mark.damage
def test_kit_cell_in_the_structural_netlist_fails(block):
    run = block["run_path"]
    bad = run / "ng_chain_kit.v"
    bad.write_text(chain.netlist(STAGES).replace("ng_hv_inv_1 u4 ", "sg13g2_inv_1 u4 "))
    ours = set(parse_lef(Path(block["files"]["lef"]))["macros"])
    probs = flow.check_structural_netlist(bad, ours)
    assert len(probs) == 1 and "sg13g2_inv_1" in probs[0]
    assert flow.check_structural_netlist(run / f"{flow.DESIGN}.v", ours) == []


def kit_rule(name: str) -> float:
    """A rule value from the kit's DRC deck defaults (never retyped)."""
    return kitmod.drc_rule(name)


@pytest.mark.damage
def test_drc_of_the_merged_gds_at_and_one_step_below_the_metal2_space(block):
    """A copy of the merged GDS with two Metal2 pairs in the empty die margin: one spaced exactly at Mn.b
    (must pass) and one a grid step (5 nm) closer (must be flagged M2.b, and be the only marker)."""
    ly = kdb.Layout()
    ly.read(str(gds(block)))
    top = ly.cell(flow.DESIGN)
    m2 = ly.find_layer(*layers.gds("Metal2"))
    space = round(kit_rule("Mn_b") * 1000)
    grid = round(kit_rule("grid") * 1000)
    w, h = 300, 1000                        # narrower than Mn_e_w, area above Mn_d: only Mn_b applies
    pairs = {"at": (space, kdb.Point(5000, 2000)), "past": (space - grid, kdb.Point(10000, 2000))}
    everything = kdb.Region()
    boundary = layers.gds("prBoundary.boundary")[0]
    for li in ly.layer_indexes():
        if ly.get_info(li).layer != boundary:     # the die's prBoundary covers all
            everything += kdb.Region(top.begin_shapes_rec(li))
    zones = {}
    for name, (sp, o) in pairs.items():
        a = kdb.Box(o.x, o.y, o.x + w, o.y + h)
        b = kdb.Box(o.x + w + sp, o.y, o.x + 2 * w + sp, o.y + h)
        zones[name] = kdb.Box(a.left, a.bottom, b.right, b.top)
        assert (everything & kdb.Region(zones[name].enlarged(2000, 2000))).is_empty(), f"{name} zone not empty"
        top.shapes(m2).insert(a)
        top.shapes(m2).insert(b)
    bad = block["run_path"] / "metal2_space_limits.gds"
    ly.write(str(bad))
    d = flow.drc(bad, block["run_path"])
    assert d["exit"] == 1 and d["by_rule"] == {"M2.b": d["items"]} and d["items"] >= 1, d
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("")
    db.load(d["lyrdb"])
    where = {"at": 0, "past": 0}
    for item in db.each_item():
        for v in item.each_value():
            bb = v.edge_pair().bbox() if v.is_edge_pair() else v.box()
            c = kdb.Point(round(bb.center().x * 1000), round(bb.center().y * 1000))
            for name, z in zones.items():
                where[name] += z.contains(c)
    assert where["past"] >= 1 and where["at"] == 0, where


@pytest.mark.damage
def test_lvs_catches_a_wrong_connection(block):
    """The block's CDL with u4's input and output swapped: the .lvsdb must show the mismatch."""
    run = block["run_path"]
    good = run / "lvs" / f"{flow.DESIGN}.cdl"
    bad = run / "lvs" / "swapped.cdl"
    text, n = re.subn(r"^(Xu4) (\S+) (\S+) ", r"\1 \3 \2 ", good.read_text(), flags=re.M)
    assert n == 1
    bad.write_text(text)
    r = flow.lvs(gds(block), bad, run, name="lvs_damaged")
    assert r["problems"], r


@pytest.mark.parametrize("corner", flow.STA_CORNERS)
def test_timing_met_with_extracted_routes(block, corner):
    """Cross-check on OpenRCX's extraction of the detailed routes, scaled by the same rc pair."""
    t = block[f"sta_{corner}_rcx"]
    assert t["problems"] == [], t["problems"]
    k = spec.corner(corner)
    base = block["sta_typ_rcx"]["wire_cap_F"]
    ratio = k["c"] / spec.corner("typ")["c"]
    for n, v in t["wire_cap_F"].items():
        if base.get(n, 0) > 0:
            assert v / base[n] == pytest.approx(ratio, rel=1e-4), n
