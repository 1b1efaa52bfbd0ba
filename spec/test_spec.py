"""Gate 10 (spec): the project's SDC, derates, limits and corner-RC pairs equal ../shared/spec/neguard.yaml.

The files compared are the ones the project uses: the block's SDC and per-corner setRC files as their make
targets write them (block/sdc.py, block/rc.py), the committed Liberty files (views/lib), and the block's ORFS
config. Limit cases: a copy with any one compared number changed by one unit in its last digit fails.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from common import paths
from common import spec as cspec
from spec import compare

REPO = paths.REPO


@pytest.fixture(scope="module")
def spec():
    return cspec.load()


@pytest.fixture(scope="module")
def rundir():
    return paths.run_dir("spec")


@pytest.fixture(scope="module")
def sdc_text(rundir):
    """The SDC as `make block-sdc` writes it."""
    out = rundir / "ng_chain.sdc"
    subprocess.run([sys.executable, str(REPO / "block" / "sdc.py"), "--out", str(out)], check=True,
                   env=dict(os.environ, PYTHONPATH=str(REPO)))
    return out.read_text()


@pytest.fixture(scope="module")
def setrc(rundir):
    """The per-corner RC files as `make block-rc` writes them, and the platform file they scale."""
    if not os.environ.get("FLOW_HOME"):
        pytest.fail("FLOW_HOME is not set: the corner RC pairs scale the ihp-sg13g2 platform's setRC.tcl",
                    pytrace=False)
    subprocess.run([sys.executable, str(REPO / "block" / "rc.py"), "--outdir", str(rundir)], check=True,
                   env=dict(os.environ, PYTHONPATH=str(REPO)), stdout=subprocess.DEVNULL)
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "setRC.tcl"
    return {c: (rundir / f"setRC_{c}.tcl").read_text() for c in cspec.load()["corners"]}, platform.read_text()


def mutations(text: str, line_filter):
    """Every copy of `text` with one number (on a line that line_filter accepts) changed by one unit in the last
    digit of its mantissa. Yields (description, copy)."""
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        code = ln.split("#")[0]
        if not line_filter(code):
            continue
        for m in re.finditer(r"(?<![\w.])([-+]?\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(?![\w.])", code):
            mant = m.group(1)
            d = int(mant[-1])
            new = mant[:-1] + str(d + 1 if d < 9 else d - 1) + (m.group(2) or "")
            copy = lines[:i] + [ln[:m.start()] + new + ln[m.end():]] + lines[i + 1:]
            yield f"line {i + 1}: {m.group(0)} -> {new}", "\n".join(copy) + "\n"


# ------------------------------------------------------------------------------------------------ the spec
def test_fixture_is_byte_identical_to_shared_spec():
    if cspec.SHARED_SPEC.exists():
        assert cspec.FIXTURE_SPEC.read_bytes() == cspec.SHARED_SPEC.read_bytes(), \
            "tests/fixtures/shared/spec/neguard.yaml differs from ../shared/spec/neguard.yaml: copy it over"
    else:
        # A clean clone has no ../shared: the committed fixture is then the spec in force.
        assert cspec.spec_path() in (cspec.FIXTURE_SPEC, Path(os.environ.get("NEGUARD_SPEC", "-")))
        assert cspec.FIXTURE_SPEC.exists()


# ------------------------------------------------------------------------------------------------ SDC
def test_block_sdc_equals_spec(sdc_text, spec):
    assert compare.sdc_problems(sdc_text, spec) == []
    got = compare.parse_sdc(sdc_text)
    assert set(got) == set(compare.sdc_expected(spec)), "SDC constrains something the spec does not, or misses"


@pytest.mark.damage
def test_sdc_one_digit_off_fails(sdc_text, spec):
    muts = list(mutations(sdc_text, lambda c: c.strip() and not c.startswith("#")))
    assert len(muts) >= len(compare.sdc_expected(spec))
    missed = [d for d, t in muts if not compare.sdc_problems(t, spec)]
    assert not missed, f"one-digit changes the comparison let through: {missed}"


# ------------------------------------------------------------------------------------------------ Liberty
LIB_KEYS = ("default_max_transition", "default_max_capacitance", "default_max_fanout", "nom_voltage",
            "nom_temperature")


def committed_liberty(corner) -> Path:
    p = paths.liberty(corner)
    if not p.exists():
        pytest.fail(f"{p.relative_to(REPO)} is missing (the committed {corner} Liberty file)", pytrace=False)
    return p


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_liberty_defaults_equal_spec(corner, spec):
    p = committed_liberty(corner)
    assert compare.liberty_problems(p.read_text(), corner, spec, p.name) == []


@pytest.mark.damage
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_liberty_one_digit_off_fails(corner, spec):
    p = committed_liberty(corner)
    text = p.read_text()
    muts = list(mutations(text, lambda c: re.match(r"\s*(%s)\s*:" % "|".join(LIB_KEYS), c)))
    assert len(muts) == len(LIB_KEYS), [d for d, _ in muts]
    missed = [d for d, t in muts if not compare.liberty_problems(t, corner, spec, p.name)]
    assert not missed, missed


def test_liberty_header_parser_reads_only_the_library_header():
    text = ("library (x) {\n  default_max_fanout : 8 ;\n  nom_voltage : 3.3;\n"
            "  cell (c) {\n    default_max_fanout : 99 ;\n  }\n}\n")
    h = compare.liberty_header(text)
    assert h["default_max_fanout"] == "8" and h["nom_voltage"] == "3.3"


# ------------------------------------------------------------------------------------------------ RC pairs
def test_corner_rc_pairs_equal_spec(setrc, spec):
    files, platform = setrc
    assert set(files) == {"typ", "slow", "fast"}
    for corner, text in files.items():
        assert compare.rc_problems(text, platform, corner, spec, f"setRC_{corner}.tcl") == []


@pytest.mark.damage
def test_rc_one_digit_off_fails(setrc, spec):
    files, platform = setrc
    total = 0
    for corner, text in files.items():
        muts = list(mutations(text, lambda c: re.match(r"\s*set_(layer|wire)_rc\b", c)))
        total += len(muts)
        missed = [d for d, t in muts if not compare.rc_problems(t, platform, corner, spec, corner)]
        assert not missed, (corner, missed)
    assert total >= 3 * 10


def test_block_flow_places_and_routes_at_typ_rc():
    """The P&R run reads the typ RC file and the typ Liberty; STA runs each corner with its own (block gate)."""
    cfg = (REPO / "block" / "orfs" / "config.mk").read_text()
    assert re.search(r"^export LAYER_PARASITICS_FILE\s*:?=\s*\$\(NG_RUN\)/setRC_typ\.tcl\s*$", cfg, re.M)
    assert re.search(r"^export LIB_FILES\s*:?=\s*\$\(NG_LIB_TYP\)\s*$", cfg, re.M)
