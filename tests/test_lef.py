"""LEF gates of every listed cell: committed LEF equals the regenerated one; pins on their own metal; VDDL inside
the cell and off the rails, in the LEF and in the layout; limit cases on each side, on the pins the cell's spec
gives the input, output and vddl roles (thin: make + reports). The LEF CLASS (CORE WELLTAP on a well tap) and
a VDDL-region cell's body pins (VPB on nwell, VNB on pwell) as the spec says, each with a failing case; a
region tap's VDDL n-well band may reach the region's well overhang past the cell and not one grid step more."""
import pytest

from conftest import CELLS, cell_spec, make, report


def is_tap(cell):
    try:
        return cell_spec(cell, "kind") == "welltap"
    except Exception:
        return False


def body_pins(cell):
    roles = cell_spec(cell, "roles").split()
    return [p for p, r in zip(roles[::2], roles[1::2]) if r in ("nwell", "pwell")]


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
    # every cell has VDDL; a cell with logic also its input(s) and output(s) (a well tap has none)
    assert "VDDL" in pins and (len(pins) >= 3 or is_tap(cell)), pins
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


@pytest.mark.parametrize("cell", CELLS)
def test_lef_class_and_body(cell):
    """A well tap's LEF says CLASS CORE WELLTAP (every other cell CORE); a region cell's body pins VPB (nwell) and
    VNB (pwell) are LEF pins; swapping the class, removing a body pin or putting it on the other well fails."""
    make("lefcheck")
    d, result = report(f"signoff/lef/{cell}.rpt")
    assert d["lef_class"] == ("CORE_WELLTAP" if is_tap(cell) else "CORE"), d["lef_class"]
    want = {"VPB": "nwell", "VNB": "pwell"}
    got = set(d["body_pins"].split()) - {"none"}
    assert got == {f"{p}:{want[p]}" for p in body_pins(cell)}, d["body_pins"]
    assert result == "PASS", result
    c, result = report(f"signoff/lef/cases/{cell}/cases.rpt")
    assert "expect FAIL got FAIL" in c["class_swapped"]
    for p in body_pins(cell):
        assert "expect FAIL got FAIL" in c[f"body_{p}_missing"]
        assert "expect FAIL got FAIL" in c[f"body_{p}_layer"]
    if is_tap(cell):
        assert "expect PASS got PASS" in c["vddl_band_at_ovh"]
        assert "expect FAIL got FAIL" in c["vddl_band_past_ovh"]
    assert result == "PASS", result
