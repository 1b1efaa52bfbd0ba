"""The Verilog model (part of gate 6): the committed views/verilog/neguard_hv.v is exactly what
char/write_verilog.py makes from the committed typ Liberty, and RUN in iverilog (-gspecify) it gives the
Liberty's function and, at its output, the Liberty delays of the stated table point.
"""
import re
import subprocess

import pytest

from char import liberty as L, write_verilog
from common import paths

INV = "ng_hv_inv_1"


@pytest.fixture(scope="module")
def model():
    if not paths.VERILOG.exists():
        pytest.fail(f"{paths.VERILOG} is missing (make verilog && make views-verilog)", pytrace=False)
    return paths.VERILOG


def test_committed_model_is_generated_from_committed_liberty(model):
    assert model.read_text() == write_verilog.render(paths.liberty("typ")), \
        "views/verilog/neguard_hv.v differs from char/write_verilog.py on views/lib (typ): regenerate it"


def run_model(model, rundir, tb_body):
    tb = rundir / "tb.v"
    tb.write_text("`timescale 1ns/1ps\nmodule tb;\n" + tb_body + "\nendmodule\n")
    exe = rundir / "tb.vvp"
    c = subprocess.run(["iverilog", "-gspecify", "-o", str(exe), str(tb), str(model)], capture_output=True,
                       text=True)
    assert c.returncode == 0, c.stderr
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return r.stdout


TB = """  reg a = 0; wire y; real t0;
  ng_hv_inv_1 u (.Y(y), .A(a));
  ng_hv_fill_1 f ();
  initial begin
    #5 $display("state a=%b y=%b", a, y);
    a = 1; t0 = $realtime; @(y); $display("edge in_rise y=%b %0.4f", y, $realtime - t0);
    #5 $display("state a=%b y=%b", a, y);
    a = 0; t0 = $realtime; @(y); $display("edge in_fall y=%b %0.4f", y, $realtime - t0);
    #5 $finish;
  end"""


def measured(out):
    states = {m.group(1): m.group(2) for m in re.finditer(r"state a=(\d) y=(\w)", out)}
    edges = {m.group(1): (m.group(2), float(m.group(3))) for m in re.finditer(r"edge (\w+) y=(\w) ([\d.]+)", out)}
    return states, edges


def expected(lib_path):
    lib = L.parse(lib_path)
    rise, fall, _, _ = write_verilog.delays(lib, INV, "Y", "A")
    return lib.cell(INV).group("pin", "Y").attr("function"), rise, fall


def judge(out, lib_path):
    """Problems of a model run against the Liberty: function per input state, delay per edge (1 ps print)."""
    func, rise, fall = expected(lib_path)
    if func != "!A":
        return [f"this bench knows the inverter only; Liberty function {func!r}"]
    states, edges = measured(out)
    probs = []
    if states != {"0": "1", "1": "0"}:
        probs.append(f"model states {states}, Liberty function {func}")
    for edge, want_y, want_t in (("in_rise", "0", fall), ("in_fall", "1", rise)):
        got = edges.get(edge)
        if not got or got[0] != want_y or abs(got[1] - want_t) > 0.0006:
            probs.append(f"{edge}: model gives {got}, Liberty y={want_y} after {want_t:.4f} ns")
    return probs


def test_model_runs_with_liberty_function_and_delays(model):
    out = run_model(model, paths.run_dir("verilog", "run"), TB)
    assert not judge(out, paths.liberty("typ")), out


@pytest.mark.damage
def test_judge_catches_wrong_delay_and_function(model):
    run = paths.run_dir("verilog", "damage")
    text = model.read_text()
    m = re.search(r"\(A => Y\) = \(([\d.]+), ([\d.]+)\)", text)
    slow = text.replace(m.group(0), f"(A => Y) = ({float(m.group(1)) + 0.002:.3f}, {m.group(2)})")
    (run / "slow.v").write_text(slow)
    assert judge(run_model(run / "slow.v", run, TB), paths.liberty("typ"))
    buf = text.replace("  not (Y, A);", "  buf (Y, A);")
    (run / "buf.v").write_text(buf)
    assert judge(run_model(run / "buf.v", run, TB), paths.liberty("typ"))
