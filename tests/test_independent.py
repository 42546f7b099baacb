"""Every Liberty entry type of every logic cell (a well tap has no entry to check) checked against independent
ngspice decks (signoff/sim/libcheck_run.tcl, written apart from char/): delays, transitions, internal energy, pin
capacitance, leakage per state, timing sense; plus cases just past / inside each tolerance and the damage
kinds it must catch. Each Liberty holds every cell: each cell's own entries are checked."""
import pytest

from conftest import BUILD, make, report
from conftest import LOGIC


@pytest.mark.parametrize("cell", LOGIC)
def test_liberty_matches_independent_decks(cell):
    make("libcheck")
    d, result = report(f"signoff/libcheck/{cell}/libcheck.rpt")
    bad = [k for k, v in d.items() if v.endswith("FAIL")]
    assert result.startswith("PASS"), f"{cell}: Liberty entries off the independent decks: {bad}"


@pytest.mark.parametrize("cell", LOGIC)
def test_liberty_check_cases(cell):
    make("libcheck")
    text = (BUILD / f"signoff/libcheck/{cell}/cases/cases.rpt").read_text()
    wrong = [l for l in text.splitlines() if l.endswith("WRONG")]
    _, result = report(f"signoff/libcheck/{cell}/cases/cases.rpt")
    assert result.startswith("PASS"), "\n".join(wrong)
