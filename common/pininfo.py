"""Pin directions of a cell, from the `*.PININFO` line of its hand-written CDL (the kit's convention, as in
sg13g2_stdcell.cdl: `*.PININFO A:I B:I Y:O VDD:B VSS:B`). The one place a cell says which pins are inputs and
outputs; everything else about a pin (function, capacitance, timing) is measured."""
import re
from pathlib import Path

from . import paths

POWER, GROUND = "VDD", "VSS"
_KINDS = {"I": "input", "O": "output", "B": "inout"}


class PinInfoError(ValueError):
    pass


def read(cell: str, cdl: Path = None) -> dict:
    """{'inputs': [...], 'outputs': [...], 'supplies': [...], 'ports': [...]} of `cell`, in .SUBCKT port order.
    Errors name the CDL file and line."""
    path = Path(cdl or paths.cell_source(cell, "cdl"))
    ports, info, sub_line = None, None, 0
    for n, line in enumerate(path.read_text().splitlines(), 1):
        w = line.split()
        if len(w) >= 2 and w[0].upper() == ".SUBCKT" and w[1] == cell:
            ports, sub_line = [p for p in w[2:] if "=" not in p], n
        elif ports is not None and info is None and line.upper().startswith("*.PININFO"):
            info = {}
            for tok in w[1:]:
                m = re.fullmatch(r"([A-Za-z_]\w*):([IOB])", tok)
                if not m:
                    raise PinInfoError(f"{path}:{n}: *.PININFO entry {tok!r} is not NAME:I|O|B")
                if m.group(1) in info:
                    raise PinInfoError(f"{path}:{n}: pin {m.group(1)} listed twice in *.PININFO")
                info[m.group(1)] = m.group(2)
            if set(info) != set(ports):
                raise PinInfoError(f"{path}:{n}: *.PININFO lists {sorted(info)} but .SUBCKT {cell} (line {sub_line}) "
                                   f"has ports {sorted(ports)}")
        elif ports is not None and w and w[0].upper().startswith(".ENDS"):
            break
    if ports is None:
        raise PinInfoError(f"{path}: no .SUBCKT {cell}")
    if info is None:
        raise PinInfoError(f"{path}:{sub_line}: .SUBCKT {cell} has no *.PININFO line after it (e.g. "
                           f"'*.PININFO A:I Y:O VDD:B VSS:B')")
    for s in (POWER, GROUND):
        if s not in info:
            raise PinInfoError(f"{path}:{sub_line}: {cell} has no {s} port")
        if info[s] != "B":
            raise PinInfoError(f"{path}:{sub_line}: supply {s} must be B (bidirectional) in *.PININFO, as the kit's")
    return {"ports": ports,
            "inputs": [p for p in ports if info[p] == "I"],
            "outputs": [p for p in ports if info[p] == "O"],
            "supplies": [p for p in ports if p in (POWER, GROUND)],
            "inout": [p for p in ports if info[p] == "B" and p not in (POWER, GROUND)]}
