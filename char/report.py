"""reports/ng_hv_inv_1_vs_sg13g2_inv_1.md: our thick-oxide inverter against the kit's sg13g2_inv_1.

    python -m char.report [--out FILE] [--gds GDS]

Figures from the committed Liberty (views/lib, typ), the library GDS, the kit's Liberty, LEF and spice files,
and one direct ngspice bench per cell (FO4 delay of a driven chain). Never edit the output by hand: gate 7
(char/test_report.py) regenerates it and checks every figure against an independent ngspice measurement.
"""
import argparse
import re
import sys
from pathlib import Path

from common import kit, paths, spec

from . import characterise as charz
from . import liberty as L
from . import netlist as netlist_mod
from common import ngspice

OURS, KITS = "ng_hv_inv_1", "sg13g2_inv_1"
KIT_LIB = "sg13g2_stdcell_typ_1p20V_25C.lib"
REPORT = paths.REPO / "reports" / f"{OURS}_vs_{KITS}.md"
# Matched table points: (index_1, index_2) positions in the KIT's tables; ours is interpolated there.
KIT_POINTS = [(2, 1), (3, 3)]


def kit_lib() -> L.Group:
    return L.parse(kit.stdcell("lib", KIT_LIB))


def kit_header(lib: L.Group) -> dict:
    return {"vdd": lib.num("nom_voltage"), "temp": lib.num("nom_temperature")}


def lef_site_and_pitch():
    """(CoreSite height, Metal1 pitch) from the kit's LEF files, um."""
    cells = kit.stdcell("lef", "sg13g2_stdcell.lef").read_text()
    tech = kit.stdcell("lef", "sg13g2_tech.lef").read_text()
    m = re.search(r"SITE\s+CoreSite\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", cells, flags=re.S)
    p = re.search(r"LAYER\s+Metal1\b.*?PITCH\s+([\d.]+)", tech, flags=re.S)
    if not m or not p:
        raise ValueError("kit LEF: CoreSite SIZE or Metal1 PITCH not found")
    return float(m.group(2)), float(p.group(1))


def gds_height_um(cell: str, gds: Path) -> float:
    import klayout.db as db
    from common import layers
    ly = db.Layout()
    ly.read(str(gds))
    li = ly.find_layer(*layers.gds("prBoundary.boundary"))
    return ly.cell(cell).dbbox_per_layer(li).height()


def leakage_worst(lib: L.Group, cell: str) -> float:
    vals = [float(g.attr("value")) for g in lib.cell(cell).groups("leakage_power")]
    if not vals:
        raise L.LibertyError(f"{cell}: no leakage_power groups")
    return max(vals)


def cin_max(lib: L.Group, cell: str) -> float:
    """The larger of rise_capacitance and fall_capacitance of pin A (the kit's `capacitance` is their mean,
    ours their maximum: the report compares like with like)."""
    p = lib.cell(cell).group("pin", "A")
    return max(float(p.attr("rise_capacitance")), float(p.attr("fall_capacitance")))


def arc_tables(lib: L.Group, cell: str) -> dict:
    a = L.arc(lib, cell, "Y", "A")
    p = L.internal_power(lib, cell, "Y", "A")
    out = {k: L.table(a.group(k), lib) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    out.update({k: L.table(p.group(k), lib) for k in ("rise_power", "fall_power")})
    return out


def liberty_fo4(lib: L.Group, cell: str) -> float:
    """A rough FO4 delay from the tables (only to size the benches' simulated time)."""
    t = arc_tables(lib, cell)
    cin = float(lib.cell(cell).group("pin", "A").attr("capacitance"))
    s = t["rise_transition"].index_1[1]
    for _ in range(5):
        s = 0.5 * (t["rise_transition"].at(s, 4 * cin) + t["fall_transition"].at(s, 4 * cin))
    return 0.5 * (t["cell_rise"].at(s, 4 * cin) + t["cell_fall"].at(s, 4 * cin))


def chain_fo4(text: str, cell: str, ports: list, models: str, vdd: float, folder: Path, est_ns: float) -> dict:
    """FO4 delay from a chain of five stages, each driving the next stage and three open-output copies; the
    third stage is measured (tpHL, tpLH, 50 % to 50 %) after a ramp input."""
    def inst(name, a, y):
        m = {"A": a, "Y": y, "VDD": "vdd", "VSS": "0"}
        return f"X{name} " + " ".join(m[p.upper()] for p in ports) + f" {cell}"
    ramp = 2 * est_ns
    gap = 40 * est_ns
    lines = [f"* FO4 chain: {cell}", models,
             ".options method=gear reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-17", text, f"Vdd vdd 0 {vdd}",
             f"Vin c0 0 PWL(0 0 {gap:.4g}n 0 {gap + ramp:.4g}n {vdd} {2 * gap:.4g}n {vdd} "
             f"{2 * gap + ramp:.4g}n 0)"]
    for k in range(5):
        lines.append(inst(f"s{k}", f"c{k}", f"c{k + 1}"))
        for j in range(3):
            lines.append(inst(f"l{k}_{j}", f"c{k + 1}", f"o{k}_{j}"))
    lines += [f".tran 1p {3 * gap:.4g}n 0 {min(5.0, 1000 * est_ns / 20):.4g}p",
              # c3 rises on the first input edge (two inversions), so stage 3 (c3 -> c4) falls there
              f".meas tran tphl TRIG v(c3) VAL={vdd / 2} RISE=1 TARG v(c4) VAL={vdd / 2} FALL=1",
              f".meas tran tplh TRIG v(c3) VAL={vdd / 2} FALL=1 TARG v(c4) VAL={vdd / 2} RISE=1", ".end"]
    m = ngspice.measures(ngspice.run("\n".join(lines) + "\n", folder))
    return {"tphl": m["tphl"] * 1e9, "tplh": m["tplh"] * 1e9, "fo4": 0.5 * (m["tphl"] + m["tplh"]) * 1e9}


def figures(gds: Path, run: Path, ours_lib_path: Path = None) -> dict:
    """Every figure of the report, with the table points used; ns, pF, pJ, pW, um2."""
    kit.kit_root()
    ours_lib_path = Path(ours_lib_path or paths.liberty("typ"))
    ol, kl = L.parse(ours_lib_path), kit_lib()
    ot, kt = arc_tables(ol, OURS), arc_tables(kl, KITS)
    kh = kit_header(kl)
    site_h, kit_pitch = lef_site_and_pitch()
    pitch = float(spec.load()["template"]["track_pitch"])
    f = {"ours_lib": ours_lib_path.name, "kit_lib": KIT_LIB, "kit_vdd": kh["vdd"], "kit_temp": kh["temp"],
         "ours_corner": spec.corner("typ"), "source": netlist_mod.SOURCE,
         "area": (ol.cell(OURS).num("area"), kl.cell(KITS).num("area")),
         "tracks": (gds_height_um(OURS, gds) / pitch, site_h / kit_pitch),
         "cin": (cin_max(ol, OURS), cin_max(kl, KITS)),
         "leakage": (leakage_worst(ol, OURS), leakage_worst(kl, KITS)), "points": []}
    for i, j in KIT_POINTS:
        x, y = kt["cell_rise"].index_1[i], kt["cell_rise"].index_2[j]
        p = {"slew": x, "load": y, "kit_index": (i, j)}
        for k in ("cell_rise", "cell_fall"):
            p[k] = (ot[k].at(x, y), kt[k].values[i][j])
        p["energy"] = (ot["rise_power"].at(x, y) + ot["fall_power"].at(x, y),
                       kt["rise_power"].values[i][j] + kt["fall_power"].values[i][j])
        f["points"].append(p)
    # direct FO4 benches
    c = spec.corner("typ")
    net = netlist_mod.load(OURS, c["r"], c["c"])
    ours_fo4 = chain_fo4(net.text, OURS, net.ports, charz.preamble(c), float(c["vdd"]), run / "fo4_ours",
                         liberty_fo4(ol, OURS))
    kpath = kit.stdcell("spice", "sg13g2_stdcell.spice")
    ktext = re.search(r"^\.subckt sg13g2_inv_1 .*?^\.ends", kpath.read_text(), flags=re.S | re.M | re.I).group(0)
    kports = ktext.splitlines()[0].split()[2:]
    kit_fo4 = chain_fo4(ktext + "\n", KITS, kports, f".lib cornerMOSlv.lib mos_tt\n.temp {kh['temp']:g}",
                        kh["vdd"], run / "fo4_kit", liberty_fo4(kl, KITS))
    f["fo4"] = (ours_fo4["fo4"], kit_fo4["fo4"])
    return f


def g(x, n=4):
    return f"{x:.{n}g}"


# Row labels: gate 7 finds each figure by its label (char/test_report.py).
def render(f: dict) -> str:
    oc = f["ours_corner"]
    rows = [("cell area (um2)", g(f["area"][0], 6), g(f["area"][1], 6)),
            ("row height (tracks)", g(f["tracks"][0]), g(f["tracks"][1])),
            ("input capacitance A, larger of rise/fall (fF)", g(f["cin"][0] * 1e3), g(f["cin"][1] * 1e3))]
    for n, p in enumerate(f["points"], 1):
        at = f"P{n}: {g(p['slew'])} ns, {g(p['load'] * 1e3)} fF"
        rows += [(f"cell_rise at {at} (ps)", g(p["cell_rise"][0] * 1e3), g(p["cell_rise"][1] * 1e3)),
                 (f"cell_fall at {at} (ps)", g(p["cell_fall"][0] * 1e3), g(p["cell_fall"][1] * 1e3)),
                 (f"internal energy per output cycle at {at} (fJ)", g(p["energy"][0] * 1e3),
                  g(p["energy"][1] * 1e3))]
    rows += [("leakage, worst input state (pW)", g(f["leakage"][0]), g(f["leakage"][1])),
             ("FO4 delay, ngspice chain (ps)", g(f["fo4"][0] * 1e3), g(f["fo4"][1] * 1e3))]
    pts = ", ".join(f"P{n} = index_1[{p['kit_index'][0]}], index_2[{p['kit_index'][1]}]"
                    for n, p in enumerate(f["points"], 1))
    out = [f"# {OURS} against {KITS}", "",
           "Generated by `make reports` (char/report.py); never edited by hand. Gate 7 (`make indep`) checks every",
           "figure against an independent ngspice measurement.", "",
           f"| figure | {OURS} | {KITS} |", "|---|---|---|",
           f"| corner | typ: {oc['mos']}, {g(oc['vdd'], 3)} V, {g(oc['temp'], 3)} C | typ: mos_tt, "
           f"{g(f['kit_vdd'], 3)} V, {g(f['kit_temp'], 3)} C |"]
    out += [f"| {a} | {b} | {c} |" for a, b, c in rows]
    out += ["", "Sources and definitions:",
            f"- {OURS}: {f['ours_lib']} (committed Liberty) and the prBoundary of the library GDS;",
            f"  {KITS}: the kit's {f['kit_lib']}, sg13g2_stdcell.lef (CoreSite), sg13g2_tech.lef (Metal1 pitch).",
            "- Row height: cell height over the horizontal track pitch (ours: the spec's 0.42 um; the kit's: its",
            "  Metal1 PITCH).",
            f"- Table points are the kit's own index values ({pts});",
            f"  {OURS}'s value there is interpolated bilinearly in its 7x7 table (its indices differ).",
            "- Internal energy per output cycle = rise_power + fall_power: the two libraries split it between the",
            "  edges differently, the sum means the same in both.",
            "- Leakage: the larger of the per-state leakage_power values of each Liberty file.",
            f"- FO4: mean of tpHL and tpLH of the third of five stages, each driving four copies, after a ramp;",
            f"  {OURS} from its {f['source']} netlist at typ, {KITS} from the kit's schematic spice netlist",
            "  (libs.ref/sg13g2_stdcell/spice) with cornerMOSlv.lib mos_tt.", ""]
    return "\n".join(out)


def parse(text: str) -> dict:
    """{row label: (ours, kit)} of a report's table (numeric rows only)."""
    out = {}
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 3:
            try:
                out[cells[0]] = (float(cells[1]), float(cells[2]))
            except ValueError:
                pass
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=REPORT)
    ap.add_argument("--gds", type=Path, default=paths.LIB_GDS)
    a = ap.parse_args(argv)
    f = figures(a.gds, paths.run_dir("char", "report"))
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(render(f))
    print(f"char: wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
