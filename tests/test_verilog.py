"""Verilog view: specify delays generated from the Liberty (thin: make targets + reports), every listed cell
(a well tap: a module with no signal port)."""
import pytest

from conftest import BUILD, CELLS, built, case_rows
from conftest import LOGIC, TAPS


def test_verilog_delays_are_liberty():
    rpt = BUILD / "char" / "verilog.rpt"
    d, result = built(rpt)
    assert result == "PASS", result
    assert d["iverilog_compiles"] == "yes"


@pytest.mark.parametrize("cell", CELLS)
def test_verilog_delays_of_cell(cell):
    """Each logic cell's six specify delays (rise/fall x min/typ/max) were compared with its Liberty, its module
    has its input and output; a well tap's module has no signal port (power pins only, under USE_POWER_PINS)."""
    rpt = BUILD / "char" / "verilog.rpt"
    _, result = built(rpt)
    assert result == "PASS", result
    rows = [r for r in case_rows(rpt) if r[0] == cell and r[1] in ("rise", "fall")]
    ports = [r for r in case_rows(rpt) if r[0] == cell and r[1] == "ports"]
    assert len(ports) == 1, ports
    if cell in TAPS:
        assert rows == [] and ports[0][2] == "", (rows, ports)
    else:
        assert len(rows) == 6, rows
        assert len(ports[0][2].split(",")) == 2, ports


def test_committed_verilog_delays_are_committed_liberty():
    rpt = BUILD / "char" / "verilog_views.rpt"
    _, result = built(rpt)
    assert result == "PASS", result


def test_verilog_gate_cases():
    """One delay +-0.11 % off fails, +-0.09 % passes (rise/fall, min/max); a halved or doubled delay fails;
    every logic cell; a signal port added to a well tap's module or dropped from a logic cell's fails; the
    specify path's polarity (+=> for a positive-unate arc, as the kit writes it) other or missing fails."""
    rpt = BUILD / "char" / "vcases" / "cases.rpt"
    _, result = built(rpt)
    assert result == "PASS", result
    rows = case_rows(rpt)
    assert {r[1] for r in rows} == {"PASS", "FAIL"}
    assert all(r[1] == r[2] for r in rows), rows
    assert sum(r[1] == "FAIL" for r in rows) >= 8 and sum(r[1] == "PASS" for r in rows) >= 8
    assert {r[0].split("@")[-1] for r in rows} == set(CELLS)
    # a well tap's module given a signal port, a logic cell's without its input: each fails
    for cell in TAPS:
        assert any(r[0] == f"tap_port_added@{cell}" and r[2] == "FAIL" for r in rows), cell
    # a specify path of the other polarity (a positive-unate arc written -=>) or of none fails, every logic cell
    for cell in LOGIC:
        for case in ("input_port_dropped", "polarity_other", "polarity_none"):
            assert any(r[0] == f"{case}@{cell}" and r[2] == "FAIL" for r in rows), (case, cell)
