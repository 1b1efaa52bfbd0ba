"""Golden cases of ngcell's input errors, kept as OpenROAD keeps its .ok files: tests/cases/ngcell/ holds one input
per case (a cell's .sticks, planned in the repo's template, or a .tmpl) and <case>.ok, the exact message ngcell
must print (id, file:line, text). ngcell runs from the repo root on repo-relative paths, so each message is the
same on every machine. Each case must stop with exit code 1, print exactly its .ok on stderr, and write nothing.

Reader errors (STK) need no kit: they run with PDK_ROOT pointing at an empty folder, which also shows that the
inputs are read before the kit's rules. The template's derived edges (RLZ) need the kit's rule values, given with
--rules from the kit (`kit` mark). ngcell runs under a 4 GiB address-space limit and a time limit, so a case that
would grow without bound or hang fails here instead of eating the machine.

A new case: add its input, run `python -m sticks.test_ngcell_golden CASE` (prints the message and writes
CASE.ok), read the message, and commit both. Only named cases are written; a changed message fails the test
until its .ok is rewritten by hand or by name.
"""
import os
import resource
import subprocess
import sys
from pathlib import Path

import pytest

from common import kit as kitmod, paths

REPO = paths.REPO
NGCELL = paths.BUILD / "bin" / "ngcell"
CASES = REPO / "tests" / "cases" / "ngcell"
TEMPLATE = "template/neguard_hv.tmpl"
INPUT_SUFFIXES = (".sticks", ".tmpl")
MEMORY_LIMIT = 4 << 30  # bytes of address space for one run
TIME_LIMIT = 60         # seconds


def inputs():
    return sorted(p for p in CASES.iterdir() if p.suffix in INPUT_SUFFIXES)


def ok_file(case: Path) -> Path:
    return case.with_suffix(".ok")


def needs_kit(case: Path) -> bool:
    """A case whose message is not a reader's (STK) needs the kit's rule values."""
    ok = ok_file(case)
    return not (ok.exists() and ok.read_text().startswith("[ERROR STK-"))


def _limits():
    resource.setrlimit(resource.RLIMIT_AS, (MEMORY_LIMIT, MEMORY_LIMIT))


def run_case(case: Path, out: Path, rules=None, env=None):
    """ngcell on one case from the repo root, its outputs into the empty folder `out`."""
    if not NGCELL.exists():
        pytest.fail(f"{NGCELL} is missing: run `make core`", pytrace=False)
    rel = case.relative_to(REPO).as_posix()
    if case.suffix == ".tmpl":
        cmd = [str(NGCELL), "template", rel, "-o", str(out / "template.json")]
    else:
        cmd = [str(NGCELL), "plan", rel, "--template", TEMPLATE, "-o", str(out / "plan.json"),
               "--rings", str(out / "plan.rings")]
    if rules:
        cmd += ["--rules", str(rules)]
    return subprocess.run(cmd, cwd=REPO, env=env, capture_output=True, text=True, timeout=TIME_LIMIT,
                          preexec_fn=_limits)


def check_case(case: Path, out: Path, r):
    want = ok_file(case).read_text() if ok_file(case).exists() else None
    assert want is not None, f"{ok_file(case).relative_to(REPO)} is missing"
    assert r.returncode == 1, f"exit {r.returncode}, stderr: {r.stderr}"
    assert r.stderr == want, f"stderr differs from {ok_file(case).name}:\n got: {r.stderr!r}\nwant: {want!r}"
    assert r.stdout == ""
    assert not any(out.iterdir()), f"a failed run wrote {[p.name for p in out.iterdir()]}"


READER = [pytest.param(c, id=c.name) for c in inputs() if not needs_kit(c)]
DERIVED = [pytest.param(c, id=c.name) for c in inputs() if needs_kit(c)]


@pytest.mark.parametrize("case", READER)
def test_reader_error_is_golden(case, tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    (tmp_path / "pdk").mkdir()
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "pdk"))
    check_case(case, out, run_case(case, out, env=env))


@pytest.mark.kit
@pytest.mark.parametrize("case", DERIVED)
def test_template_error_is_golden(kit, case, tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    check_case(case, out, run_case(case, out, rules=kitmod.drc_rules_json()))


def test_every_case_has_its_ok_and_every_ok_its_case():
    names = sorted(p.name for p in CASES.iterdir())
    stray = [n for n in names if Path(n).suffix not in INPUT_SUFFIXES + (".ok",)]
    assert not stray, f"files of no case in {CASES.relative_to(REPO)}: {stray}"
    cases = {Path(n).stem for n in names if Path(n).suffix in INPUT_SUFFIXES}
    oks = {Path(n).stem for n in names if n.endswith(".ok")}
    assert len(cases) == len([n for n in names if Path(n).suffix in INPUT_SUFFIXES]), "two inputs of one case"
    assert sorted(cases - oks) == [], "inputs without their .ok"
    assert sorted(oks - cases) == [], ".ok files without their input"


def test_each_message_names_the_case_file():
    """Every .ok is one error line naming its own input (file:line, or the file alone for what no line gives)."""
    for case in inputs():
        ok = ok_file(case)
        if not ok.exists():
            continue  # reported by the pairing test
        text = ok.read_text()
        rel = case.relative_to(REPO).as_posix()
        assert text.count("\n") == 1 and text.endswith("\n"), f"{ok.name}: one line expected"
        assert text.startswith("[ERROR ") and f"] {rel}:" in text, f"{ok.name}: {text!r} does not name {rel}"


def main(argv) -> int:
    """Writes the .ok of each named case from ngcell's output, printing it for review."""
    if not argv:
        print("usage: python -m sticks.test_ngcell_golden CASE [CASE ...]  (case names, without suffix)")
        return 2
    import tempfile
    for name in argv:
        case = next((p for p in inputs() if p.stem == name), None)
        if case is None:
            print(f"no case {name} in {CASES}")
            return 1
        with tempfile.TemporaryDirectory() as d:
            r = run_case(case, Path(d), rules=kitmod.drc_rules_json())  # the inputs are read before the rules
        print(f"{case.name} (exit {r.returncode}): {r.stderr}", end="")
        ok_file(case).write_text(r.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
