"""KLayout XOR (diff, poly, met1) of every listed cell against every kit hd cell: our cell equals none; a renamed
or mirrored kit cell copy is caught; a copy with one shape moved one grid step is not equal (thin: make + reports)."""
import pytest

from conftest import CELLS, make, report


@pytest.mark.parametrize("cell", CELLS)
def test_xor_no_kit_cell_equal(cell):
    make("xor")
    d, result = report(f"signoff/xor/{cell}.rpt")
    assert result == "PASS", result
    assert d["equal_cells"] == "0"
    assert int(d["kit_cells"]) > 400
    assert float(d["nearest_xor_area_um2"]) > 0


def test_xor_cases():
    make("xor")
    d, result = report("signoff/xor/cases/cases.rpt")
    assert result == "PASS", result
    kinds = {k.split("_")[0] for k in d}
    assert {"copy", "shift", "mirror"} <= kinds, d
    for k, v in d.items():
        if k.startswith(("copy", "mirror")):
            assert "got FAIL equal to kit cell" in v, (k, v)
        if k.startswith("shift"):
            assert "got PASS" in v, (k, v)
