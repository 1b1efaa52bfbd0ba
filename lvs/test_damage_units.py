"""lvs/damage.py's schematic edit on a multi-cell CDL (no kit): only the named cell's device changes."""
import pytest

from lvs import damage

CDL = """* two cells with a device of the same name
.SUBCKT cell_a A Y VDD VSS
MN1 Y A VSS VSS sg13_hv_nmos W=0.60u L=0.45u
.ENDS cell_a
.SUBCKT cell_b A Y VDD VSS
MN1 Y A VSS VSS sg13_hv_nmos W=0.85u L=0.45u
.ENDS cell_b
"""


def test_only_the_named_cells_device_changes():
    out = damage.with_w(CDL, "cell_b", "MN1", 0.005)
    assert "W=0.855u" in out and "W=0.60u" in out and "W=0.85u" not in out
    assert damage.with_w(CDL, "cell_a", "MN1", -0.005).count("W=0.595u") == 1


@pytest.mark.parametrize("cell,dev,msg", [("cell_c", "MN1", "no .SUBCKT cell_c"),
                                          ("cell_a", "MP1", "no device MP1 with W=...u in .SUBCKT cell_a")])
def test_a_missing_cell_or_device_is_an_error(cell, dev, msg):
    with pytest.raises(ValueError, match=msg.replace(".", r"\.")):
        damage.with_w(CDL, cell, dev, 0.005)
