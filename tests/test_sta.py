"""OpenSTA reads every Liberty of ours with the kit's hd tt Liberty, without an error or a warning, and times
an arc through each logic cell (netlist generated per cell by char/stanet.tcl; SDC numbers from
tech/corners.tcl); the reported arc equals the Liberty table x the late derate."""
import pytest

from conftest import BUILD, built, case_rows
from test_liberty import corners
from conftest import LOGIC


@pytest.mark.parametrize("corner", corners())
@pytest.mark.parametrize("cell", LOGIC)
def test_sta_arc_through_cell(cell, corner):
    rpt = BUILD / "char" / "sta" / f"{cell}_{corner}.rpt"
    d, result = built(rpt)
    assert result == "PASS", result
    assert d["sta_log_warnings"] == "0" and d["sta_log_errors"] == "0"
    log = BUILD / "char" / "sta" / f"{cell}_{corner}.log"
    assert not [l for l in log.read_text().splitlines() if "warning" in l.lower()]
    for e in ("rise", "fall"):
        assert float(d[f"{e}_arc_delay_ns"]) != 0.0
        assert float(d[f"{e}_arc_slew_ns"]) > 0.0


def test_sta_gate_cases():
    """STA on Liberty copies with every delay (or transition) 1.1 % off fails the arc check; 0.9 % passes;
    every logic cell is timed."""
    rpt = BUILD / "char" / "stacases.rpt"
    _, result = built(rpt)
    assert result == "PASS", result
    rows = case_rows(rpt)
    assert {r[2] for r in rows} == {"PASS", "FAIL"} and all(r[2] == r[3] for r in rows), rows
    assert {r[4] for r in rows} == set(LOGIC)
