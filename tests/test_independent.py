"""Every Liberty entry type checked against independent ngspice decks (signoff/sim/libcheck_run.tcl,
written apart from char/): delays, transitions, internal energy, pin capacitance, leakage per state,
timing sense; plus cases just past / inside each tolerance and the damage kinds it must catch."""
from conftest import BUILD, make, report


def test_liberty_matches_independent_decks():
    make("libcheck")
    d, result = report("signoff/libcheck/libcheck.rpt")
    bad = [k for k, v in d.items() if v.endswith("FAIL")]
    assert result.startswith("PASS"), f"Liberty entries off the independent decks: {bad}"


def test_liberty_check_cases():
    make("libcheck")
    text = (BUILD / "signoff/libcheck/cases/cases.rpt").read_text()
    wrong = [l for l in text.splitlines() if l.endswith("WRONG")]
    _, result = report("signoff/libcheck/cases/cases.rpt")
    assert result.startswith("PASS"), "\n".join(wrong)
