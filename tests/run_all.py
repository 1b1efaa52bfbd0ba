#!/usr/bin/env python3
"""Run every test of the project: the C++ unit tests (ctest) and every gate (pytest), in CI order.

Prints the not-yet-met list (GAPS.md) and ends with one line `N passed, N failed`; exits non-zero when
anything failed. A skipped test counts as failed: nothing may be skipped (GAPS.md is the only list of
what is not yet met).
"""
import os
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
BUILD = Path(os.environ.get("NEGUARD_BUILD", REPO / "build"))


def junit_counts(xml_path: Path):
    passed = failed = 0
    if not xml_path.exists():
        return 0, 1
    root = ET.parse(xml_path).getroot()
    for case in root.iter("testcase"):
        if any(case.find(t) is not None for t in ("failure", "error", "skipped")):
            failed += 1
        else:
            passed += 1
    return passed, failed


def main() -> int:
    results = BUILD / "test-results"
    results.mkdir(parents=True, exist_ok=True)
    (results / "summary.txt").unlink(missing_ok=True)
    totals = [0, 0]

    ctest_xml = results / "ctest.xml"
    ctest_xml.unlink(missing_ok=True)
    subprocess.run(["ctest", "--test-dir", str(BUILD / "cmake"), "--output-on-failure",
                    "--output-junit", str(ctest_xml)], cwd=REPO)
    for i, n in enumerate(junit_counts(ctest_xml)):
        totals[i] += n

    py_xml = results / "pytest.xml"
    py_xml.unlink(missing_ok=True)
    args = [sys.executable, "-m", "pytest", f"--junitxml={py_xml}"] + sys.argv[1:]
    subprocess.run(args, cwd=REPO)
    for i, n in enumerate(junit_counts(py_xml)):
        totals[i] += n

    gaps = REPO / "GAPS.md"
    print("\n==== GAPS.md (figures not yet met) ====")
    print(gaps.read_text() if gaps.exists() else "GAPS.md is missing")
    line = f"{totals[0]} passed, {totals[1]} failed"
    (results / "summary.txt").write_text(line + "\n")
    print(line)
    return 0 if totals[1] == 0 and totals[0] > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
