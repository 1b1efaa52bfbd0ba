"""Run the ring and well checks on one top cell of a GDS: export the layers, expand the declarations, call
`ngrings` (build/bin, from `make core`) with the kit's rule values. Used by the gate's tests and by hand:

    python -m rings.run GDS TOP [--decl FILE] [--rings-dir DIR ...]     (writes into build/run/rings/<top>/)
"""
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from common import kit, paths

from . import declarations, export_layers

_PROBLEM = re.compile(r"^\[ERROR RNG-(\d{4})\] (.*)$")
_SUMMARY = re.compile(r"^ngrings: (\S+): (\d+) loop\(s\), (\d+) well\(s\)")


def ngrings() -> Path:
    exe = paths.BUILD / "bin" / "ngrings"
    if not exe.exists():
        raise FileNotFoundError(f"{exe} is missing: run `make core` first")
    return exe


def rules_json() -> Path:
    """The kit's rule values (NW_b1, grid, ...), which ngrings reads NW.b1 from."""
    return kit.drc_rules_json()


def rule_um(name: str) -> float:
    """A value of the kit's drc_rules, e.g. rule_um('NW_b1'), rule_um('grid')."""
    return kit.drc_rule(name)


def nm(um: float) -> int:
    return int(round(um * 1000))


@dataclass
class Result:
    rc: int
    output: str
    problems: list = field(default_factory=list)  # (id, message)
    loops: int = -1
    wells: int = -1
    seconds: float = 0.0

    def ids(self) -> list:
        return [i for i, _ in self.problems]

    def messages(self, pid: int) -> list:
        return [m for i, m in self.problems if i == pid]


def check(gds: Path, top: str, run_dir: Path, decl: Path = None, dirs=()) -> Result:
    """Export `top`, expand its declarations (unless `decl` is given) and run ngrings in `run_dir`."""
    t0 = time.monotonic()
    run_dir = Path(run_dir)
    layers = export_layers.export(Path(gds), top, run_dir / f"{top}.layers")
    if decl is None:
        decl = declarations.write_expanded(Path(gds), top, run_dir / f"{top}.rings", dirs)
    p = subprocess.run([str(ngrings()), "--layers", str(layers), "--decl", str(decl), "--rules", str(rules_json())],
                       capture_output=True, text=True, cwd=run_dir)
    out = p.stdout + p.stderr
    (run_dir / f"{top}.ngrings.log").write_text(out)
    r = Result(p.returncode, out, seconds=time.monotonic() - t0)
    for line in p.stdout.splitlines():
        m = _PROBLEM.match(line)
        if m:
            r.problems.append((int(m.group(1)), m.group(2)))
        m = _SUMMARY.match(line)
        if m:
            r.loops, r.wells = int(m.group(2)), int(m.group(3))
    return r


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    dirs, decl = [], None
    while "--rings-dir" in argv:
        i = argv.index("--rings-dir")
        dirs.append(argv[i + 1])
        del argv[i:i + 2]
    if "--decl" in argv:
        i = argv.index("--decl")
        decl = Path(argv[i + 1])
        del argv[i:i + 2]
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    r = check(Path(argv[0]), argv[1], paths.run_dir("rings", argv[1]), decl, dirs)
    print(r.output, end="")
    return r.rc


if __name__ == "__main__":
    sys.exit(main())
