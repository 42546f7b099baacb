"""Verilog view: specify delays generated from the Liberty (thin: make targets + reports)."""
from conftest import BUILD, built, case_rows


def test_verilog_delays_are_liberty():
    rpt = BUILD / "char" / "verilog.rpt"
    d, result = built(rpt)
    assert result == "PASS", result
    assert d["iverilog_compiles"] == "yes"


def test_committed_verilog_delays_are_committed_liberty():
    rpt = BUILD / "char" / "verilog_views.rpt"
    _, result = built(rpt)
    assert result == "PASS", result


def test_verilog_gate_cases():
    """One delay +-0.11 % off fails, +-0.09 % passes (rise/fall, min/max); a halved or doubled delay fails."""
    rpt = BUILD / "char" / "vcases" / "cases.rpt"
    _, result = built(rpt)
    assert result == "PASS", result
    rows = case_rows(rpt)
    assert {r[1] for r in rows} == {"PASS", "FAIL"}
    assert all(r[1] == r[2] for r in rows), rows
    assert sum(r[1] == "FAIL" for r in rows) >= 8 and sum(r[1] == "PASS" for r in rows) >= 8
