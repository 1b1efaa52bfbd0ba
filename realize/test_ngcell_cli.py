"""ngcell's command line: a bad one is the usage and exit 2 before anything is read; a file it cannot write is a
numbered error and exit 1, leaving nothing half-written (and never removing what is not a regular file)."""
import os
import stat
import subprocess

import pytest

from common import kit as kitmod, paths

NGCELL = paths.BUILD / "bin" / "ngcell"
TMPL = "template/neguard_hv.tmpl"
CELL = "cells/ng_hv_inv_1/ng_hv_inv_1.sticks"


def ngcell(*args, env=None):
    if not NGCELL.exists():
        pytest.fail(f"{NGCELL} is missing: run `make core`", pytrace=False)
    return subprocess.run([str(NGCELL), *map(str, args)], cwd=paths.REPO, capture_output=True, text=True, env=env,
                          timeout=60)


@pytest.mark.parametrize("args,why", [
    ([], "no command"),
    (["frobnicate", TMPL], "unknown command 'frobnicate' (template, plan)"),
    (["template"], "ngcell template needs its input file first"),
    (["plan", "--template", TMPL, "-o", "p.json"], "ngcell plan needs its input file first"),
    (["template", TMPL, "--rings", "x.rings"], "unknown argument '--rings' for ngcell template"),
    (["template", TMPL, "--verbose"], "unknown argument '--verbose' for ngcell template"),
    (["template", TMPL, "-o"], "-o needs a value"),
    (["template", TMPL, "-o", "a.json", "-o", "b.json"], "-o given twice"),
    (["plan", "missing.sticks", "-o", "p.json"], "ngcell plan needs --template"),
    (["plan", CELL, "--template", TMPL], "ngcell plan needs -o"),
])
def test_bad_command_line_is_usage_and_exit_2(args, why, tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path))  # no kit: the command line is checked before anything is read
    r = ngcell(*args, env=env)
    assert r.returncode == 2, r.stderr
    assert r.stderr.startswith(f"[ERROR RLZ-0065] {why}\nusage: ngcell template "), r.stderr
    assert r.stdout == ""
    assert not (paths.REPO / "p.json").exists() and not (paths.REPO / "a.json").exists()


def test_help_is_usage_and_exit_0():
    r = ngcell("--help")
    assert r.returncode == 0 and r.stdout.startswith("usage: ngcell template ") and r.stderr == ""


@pytest.mark.kit
def test_unwritable_output_is_an_error(kit, tmp_path):
    out = tmp_path / "no_such_folder" / "t.json"
    r = ngcell("template", TMPL, "--rules", kitmod.drc_rules_json(), "-o", out)
    assert r.returncode == 1
    assert r.stderr == f"[ERROR RLZ-0060] {out}: cannot write\n"


@pytest.mark.kit
def test_failed_write_is_an_error_and_keeps_the_device(kit):
    """/dev/full takes the open and fails the write: an error, and the device is still there afterwards."""
    if not os.path.exists("/dev/full"):
        pytest.fail("/dev/full is missing on this machine", pytrace=False)
    r = ngcell("template", TMPL, "--rules", kitmod.drc_rules_json(), "-o", "/dev/full")
    assert r.returncode == 1
    assert r.stderr == "[ERROR RLZ-0066] /dev/full: writing failed\n"
    assert stat.S_ISCHR(os.stat("/dev/full").st_mode)
