"""What the characteriser must know about each cell that its netlist does not say: pin directions.
Function, timing sense, capacitances, tables and leakage are all measured, never written here."""
from common import paths

POWER, GROUND = "VDD", "VSS"

CELLS = {
    "ng_hv_inv_1": {"inputs": ["A"], "outputs": ["Y"]},
    "ng_hv_fill_1": {"inputs": [], "outputs": []},
}

assert set(CELLS) == set(paths.CELLS), "char/cells.py must describe exactly the cells of common/paths.py"


def is_filler(cell: str) -> bool:
    return not CELLS[cell]["inputs"] and not CELLS[cell]["outputs"]
