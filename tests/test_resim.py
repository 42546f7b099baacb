"""Re-sim gate (issue 2 item 8): cell_rise at the middle table point of each Liberty corner
re-simulated lies within 5 % or 2 ps of the table; scaled copies (1.06 / 0.94 fail, 1.04 / 0.96 pass),
the limit itself, and a copy with that delay halved (item 9) must fail."""
from conftest import BUILD, make, report


def test_resim_within_5pct_or_2ps():
    make("resim")
    _, result = report("signoff/resim/resim.rpt")
    assert result.startswith("PASS"), (BUILD / "signoff/resim/resim.rpt").read_text()


def test_resim_cases_and_halved_delay():
    make("resim")
    text = (BUILD / "signoff/resim/cases/cases.rpt").read_text()
    halved = [l for l in text.splitlines() if l.startswith("case damage_halved")]
    assert halved and all(l.endswith("right") for l in halved), "\n".join(halved)
    wrong = [l for l in text.splitlines() if l.endswith("WRONG")]
    _, result = report("signoff/resim/cases/cases.rpt")
    assert result.startswith("PASS"), "\n".join(wrong)
