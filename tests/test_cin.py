"""Clock Cin gate (thin: make targets + their reports; signoff/cin.mk says what each holds). The Liberty
capacitance of each logic cell's input (a well tap has none), at every Liberty corner, against an ngspice
charge measurement written apart from the characterizer (a ramp and an in-circuit charge meter calibrated on a
reference capacitor in the same run), limit 5 %; Liberty copies with it halved, doubled or 6 % off fail, 4 %
off pass."""
import pytest

from conftest import BUILD, CASES, built, case_rows
from test_liberty import corners
from conftest import LOGIC

CIN = BUILD / "signoff" / "cin"


@pytest.mark.parametrize("cell", LOGIC)
def test_cin_liberty_equals_measured(cell):
    d, result = built(CIN / f"{cell}.rpt")
    assert result == "PASS", result
    assert float(d["tolerance_pct"]) == 5.0
    assert int(d["corners"]) == len(corners())
    for k in corners():
        for r in d[f"{k}.cref_read_ff"].split(","):
            assert abs(float(r) - 10.0) <= 0.1, d[f"{k}.cref_read_ff"]
        for e in ("rise", "fall"):
            assert float(d[f"{k}.cin_{e}_ff"]) > 0
        for n in ("rise_capacitance", "fall_capacitance", "capacitance"):
            assert abs(float(d[f"{k}.dev_{n}_pct"])) <= 5.0


@pytest.mark.parametrize("cell", LOGIC)
def test_cin_gate_cases(cell):
    rpt = CIN / "cases" / f"{cell}.rpt"
    _, result = built(rpt)
    assert result == "PASS", result
    rows = case_rows(rpt)
    assert all(r[3] == r[4] for r in rows), rows
    got = {r[1]: r[4] for r in rows}
    for case, want in (("halved", "FAIL"), ("doubled", "FAIL"), ("lib_p6", "FAIL"), ("lib_m6", "FAIL"),
                       ("lib_p4", "PASS"), ("lib_m4", "PASS"), ("unedited", "PASS")):
        assert got.get(case) == want, f"case {case}: {got.get(case)}, expected {want}"
    assert (CASES / "cin_cases.tsv").exists()
