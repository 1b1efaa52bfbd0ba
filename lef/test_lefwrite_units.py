"""Unit tests of the LEF writer's rules that need no kit and no build."""
import pytest

from lef import lefwrite


def test_direction_and_use_rules():
    cdl = {"devices": [("MN1", "Y", "A", "VSS", "VSS", "sg13_hv_nmos", {"w": 0.6, "l": 0.6}),
                       ("MP1", "Y", "A", "VDD", "VDD", "sg13_hv_pmos", {"w": 1.2, "l": 0.5, "m": 2})]}
    tpl = {"rails": [{"net": "VSS", "y0": -240, "y1": 240}, {"net": "VDD", "y0": 6480, "y1": 6960}],
           "nwell": {"y0": 3080, "y1": 7520}}
    assert lefwrite.pin_use_and_direction("c", "A", cdl, tpl) == ("SIGNAL", "INPUT", pytest.approx(0.36 + 1.2))
    assert lefwrite.pin_use_and_direction("c", "Y", cdl, tpl)[:2] == ("SIGNAL", "OUTPUT")
    assert lefwrite.pin_use_and_direction("c", "VDD", cdl, tpl) == ("POWER", "INOUT")
    assert lefwrite.pin_use_and_direction("c", "VSS", cdl, tpl) == ("GROUND", "INOUT")
    with pytest.raises(lefwrite.LefError, match="touches no device"):
        lefwrite.pin_use_and_direction("c", "Z", cdl, tpl)
