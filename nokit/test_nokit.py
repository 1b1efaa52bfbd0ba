"""Gate 12: with PDK_ROOT pointing at an empty folder, every kit-dependent test says `nokit` and fails, the
run fails, and every kit-dependent make target fails with `nokit`.

Kit-dependent tests are the ones marked `kit`. They must fail AT SETUP (the `kit` fixture), which keeps this
gate fast and proves the test asked for the fixture before touching the kit. The tests not marked `kit` are
run too: none of them may fail with `nokit` (that would be a kit test without the mark)."""
import configparser
import os
import subprocess
import sys
import xml.etree.ElementTree as ET

import pytest

from common import paths

# Make targets that need the kit though their own recipe does not start with $(NEED_KIT) (their prerequisites'
# recipes do). Every phony target whose recipe starts with $(NEED_KIT) is found in make's database.
ALWAYS = ["cells", "lib"]


GUARD = "NEGUARD_NOKIT_CHILD"


def suite_paths() -> list:
    """pytest.ini's testpaths without nokit/ (given explicitly: --ignore does not apply to initial paths)."""
    ini = configparser.ConfigParser()
    ini.read(paths.REPO / "pytest.ini")
    return [p for p in ini["pytest"]["testpaths"].split() if p != "nokit" and (paths.REPO / p).is_dir()]


@pytest.fixture(scope="module")
def env():
    if os.environ.get(GUARD):
        pytest.fail("nokit's tests were collected inside their own child run", pytrace=False)
    empty = paths.run_dir("nokit", "pdk")
    e = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "KLAYOUT_PATH")}
    e["PDK_ROOT"] = str(empty)
    e["PYTHONDONTWRITEBYTECODE"] = "1"
    e[GUARD] = "1"
    return e


def pytest_run(env, *args, xml=None, where=None):
    cmd = [sys.executable, "-m", "pytest", "-p", "no:cacheprovider", *args, *(where or suite_paths())]
    if xml:
        cmd.append(f"--junitxml={xml}")
    return subprocess.run(cmd, cwd=paths.REPO, env=env, capture_output=True, text=True)


def junit(xml):
    """[(nodeid, outcome, phase, message)] of a junit file: outcome passed/failed/skipped."""
    out = []
    for case in ET.parse(xml).getroot().iter("testcase"):
        nid = f"{case.get('classname')}::{case.get('name')}"
        for tag, outcome in (("error", "failed"), ("failure", "failed"), ("skipped", "skipped")):
            el = case.find(tag)
            if el is not None:
                phase = "setup" if tag == "error" and "setup" in (el.get("message") or "") else \
                    ("call" if tag == "failure" else tag)
                out.append((nid, outcome, phase, (el.get("message") or "") + (el.text or "")))
                break
        else:
            out.append((nid, "passed", "", ""))
    return out


def kit_problems(ids, returncode, cases) -> list:
    """Why a `-m kit` run without the kit does not pass gate 12, as [(test or '', why)]; empty: it passes."""
    out = []
    if returncode == 0:
        out.append(("", "the run without a kit passed"))
    if len(cases) != len(ids):
        out.append(("", f"{len(ids)} collected, {len(cases)} reported"))
    for n, o, ph, m in cases:
        if o != "failed" or "nokit" not in m or ph != "setup":
            out.append((n, f"{o} at {ph or 'call'}, not a `nokit` failure at setup: {m[:160]!r}"))
    return out


def unmarked_problems(cases) -> list:
    """Tests run with `-m 'not kit'` that fail with `nokit`: kit tests without their mark."""
    return [(n, "needs the kit but is not marked `kit`") for n, o, ph, m in cases if o == "failed" and "nokit" in m]


def show(problems) -> str:
    return "\n".join(f"{n}: {why}" if n else why for n, why in problems)


def run_kit_tests(env, rd, where=()):
    col = pytest_run(env, "-m", "kit", "--collect-only", "-q", where=where)
    ids = [l.strip() for l in col.stdout.splitlines() if "::" in l]
    res = pytest_run(env, "-m", "kit", "-q", xml=rd / "kit.xml", where=where)
    (rd / "pytest.out").write_text(res.stdout + res.stderr)
    return ids, res, junit(rd / "kit.xml") if (rd / "kit.xml").exists() else []


@pytest.fixture(scope="module")
def kit_run(env):
    return run_kit_tests(env, paths.run_dir("nokit", "kit_tests"))


def test_kit_tests_are_collected(kit_run):
    ids, _, _ = kit_run
    assert len(ids) >= 10, f"only {len(ids)} kit tests collected"


def test_every_kit_test_fails_with_nokit_at_setup(kit_run):
    ids, res, cases = kit_run
    probs = kit_problems(ids, res.returncode, cases)
    assert not probs, show(probs)


def test_unmarked_tests_do_not_need_the_kit(env):
    """A test that is not marked `kit` but fails with `nokit` is a kit test without its mark."""
    rd = paths.run_dir("nokit", "other_tests")
    res = pytest_run(env, "-m", "not kit", "-q", xml=rd / "other.xml")
    (rd / "pytest.out").write_text(res.stdout + res.stderr)
    probs = unmarked_problems(junit(rd / "other.xml"))
    assert not probs, show(probs)


PROBE = '''"""Written by nokit/test_nokit.py in its run folder: each way a kit test can dodge gate 12."""
import pytest
from common import kit as _kit


@pytest.mark.kit
def test_good(kit):
    pass


@pytest.mark.kit
def test_marked_without_the_fixture():
    pass


@pytest.mark.kit
def test_marked_reaching_the_kit_in_its_body():
    _kit.kit_root()


def test_unmarked_with_the_fixture(kit):
    pass
'''


@pytest.mark.damage
def test_gate_catches_each_way_to_dodge_it(env):
    """Probe tests in a run folder: the good one passes the gate's judgement, each dodge is named."""
    rd = paths.run_dir("nokit", "probe")
    (rd / "test_probe.py").write_text(PROBE)
    (rd / "k").mkdir()
    ids, res, cases = run_kit_tests(env, rd / "k", where=[str(rd / "test_probe.py")])
    probs = kit_problems(ids, res.returncode, cases)
    named = sorted(n.rsplit("::", 1)[-1] for n, _ in probs)
    assert named == ["test_marked_reaching_the_kit_in_its_body", "test_marked_without_the_fixture"], show(probs)
    good = [c for c in cases if c[0].endswith("test_good")]
    assert good and not kit_problems([good[0][0]], 1, good)
    other = pytest_run(env, "-m", "not kit", "-q", xml=rd / "other.xml", where=[str(rd / "test_probe.py")])
    assert other.returncode != 0
    assert [n.rsplit("::", 1)[-1] for n, _ in unmarked_problems(junit(rd / "other.xml"))] == \
        ["test_unmarked_with_the_fixture"]


def make_targets(env) -> list:
    """ALWAYS, plus every phony make target whose own recipe starts with $(NEED_KIT), read from make's
    database (`make -pq`), so that a stage's new kit target is checked without being listed here."""
    res = subprocess.run(["make", "-pq", "--no-print-directory", "nokit-no-such-target"], cwd=paths.REPO, env=env,
                         capture_output=True, text=True)
    if "# Files" not in res.stdout:
        raise AssertionError(f"make -pq printed no database: {res.stderr[-300:]}")
    found = []
    for block in res.stdout.split("# Files", 1)[1].split("\n\n"):
        lines = block.splitlines()
        head = next((l for l in lines if l and not l.startswith(("#", "\t")) and ":" in l), None)
        recipe = [l.strip() for l in lines if l.startswith("\t")]
        if head and recipe and recipe[0] == "$(NEED_KIT)" and any("Phony target" in l for l in lines):
            found.append(head.split(":", 1)[0].strip())
    return list(dict.fromkeys(ALWAYS + sorted(found)))


def test_kit_make_targets_fail_with_nokit(env):
    targets = make_targets(env)
    print("kit-dependent make targets:", " ".join(targets))
    assert {"drc", "lvs", "sim", "xor", "pex", "array"} <= set(targets), targets
    bad = []
    for t in targets:
        res = subprocess.run(["make", "--no-print-directory", t, f"PDK_ROOT={env['PDK_ROOT']}"], cwd=paths.REPO,
                             env=env, capture_output=True, text=True)
        text = res.stdout + res.stderr
        if res.returncode == 0 or "nokit" not in text:
            bad.append(f"make {t}: exit {res.returncode}: {text.strip()[-300:]}")
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("cell", paths.CELLS)
def test_each_cells_build_steps_fail_with_nokit(env, cell):
    """The files `make lib` builds for one cell (its plan and ring declarations, its extracted netlist) are
    make targets of their own: without the kit each stops with `nokit`, even when it is up to date (the kit's
    files are its prerequisites), and nothing is written."""
    for target in (paths.cell_build(cell, "plan.json"), paths.cell_build(cell, "rings"),
                   paths.BUILD / "pex" / cell / f"{cell}.pex.spice"):
        before = target.stat().st_mtime_ns if target.exists() else None
        res = subprocess.run(["make", "--no-print-directory", str(target), f"PDK_ROOT={env['PDK_ROOT']}"],
                             cwd=paths.REPO, env=env, capture_output=True, text=True)
        text = res.stdout + res.stderr
        assert res.returncode != 0 and "nokit" in text, f"make {target}: exit {res.returncode}: {text[-300:]}"
        assert (target.stat().st_mtime_ns if target.exists() else None) == before, f"make {target} wrote it"
