"""LEF gates of every listed cell: committed LEF equals the regenerated one; pins on their own metal; VDDL inside
the cell and off the rails, in the LEF and in the layout; limit cases on each side, on the pins the cell's spec
gives the input, output and vddl roles (thin: make + reports)."""
import pytest

from conftest import CELLS, cell_spec, make, report


def case_pins(cell):
    roles = cell_spec(cell, "roles").split()
    return [p for p, r in zip(roles[::2], roles[1::2]) if r in ("input", "output", "vddl")]


@pytest.mark.parametrize("cell", CELLS)
def test_lef_gates(cell):
    make("lefcheck")
    d, result = report(f"signoff/lef/{cell}.rpt")
    assert result == "PASS", result
    assert d["lef_equal"] == "yes"
    assert int(d["pin_rects"]) > 0 and d["pin_rects_off_metal"] == "0"
    assert float(d["vddl_lef_gap_to_rail_um"]) > 0 and float(d["vddl_layout_gap_to_rail_um"]) > 0


@pytest.mark.parametrize("cell", CELLS)
def test_lef_cases(cell):
    make("lefcheck")
    d, result = report(f"signoff/lef/cases/{cell}/cases.rpt")
    assert result == "PASS", result
    assert "expect PASS got PASS" in d["lef_eq_whitespace"]
    assert "expect FAIL got FAIL" in d["lef_eq_onestep"]
    pins = case_pins(cell)
    assert len(pins) >= 3, pins
    for pin in pins:
        for side in ("px", "mx", "py", "my"):
            assert "expect PASS got PASS" in d[f"pin_{pin}_{side}_0nm"]
            assert "expect PASS got PASS" in d[f"pin_{pin}_{side}_edge"]
            assert "expect FAIL got FAIL" in d[f"pin_{pin}_{side}_edge+1"]
        assert "expect FAIL got FAIL" in d[f"pin_{pin}_off1um"]
    assert "expect PASS got PASS" in d["vddl_lef_at_edge"]
    assert "expect FAIL got FAIL" in d["vddl_lef_past_edge"]
    for where in ("lef", "gds"):
        assert "expect PASS got PASS" in d[f"vddl_{where}_gap1"]
        assert "expect FAIL got FAIL" in d[f"vddl_{where}_touch"]
        assert "expect FAIL got FAIL" in d[f"vddl_{where}_overlap"]
