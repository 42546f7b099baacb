"""OpenSTA reads every Liberty of ours with the kit's hd tt Liberty and times an arc through lsup_1
(SDC numbers from tech/corners.tcl); the reported arc equals the Liberty table x the late derate."""
import pytest

from conftest import BUILD, built, case_rows
from test_liberty import corners


@pytest.mark.parametrize("corner", corners())
def test_sta_arc_through_lsup_1(corner):
    rpt = BUILD / "char" / f"sta_{corner}.rpt"
    d, result = built(rpt)
    assert result == "PASS", result
    for e in ("rise", "fall"):
        assert float(d[f"{e}_arc_delay_ns"]) != 0.0
        assert float(d[f"{e}_arc_slew_ns"]) > 0.0


def test_sta_gate_cases():
    """STA on Liberty copies with every delay (or transition) 1.1 % off fails the arc check; 0.9 % passes."""
    rpt = BUILD / "char" / "stacases.rpt"
    _, result = built(rpt)
    assert result == "PASS", result
    rows = case_rows(rpt)
    assert {r[2] for r in rows} == {"PASS", "FAIL"} and all(r[2] == r[3] for r in rows), rows
