"""Re-sim gate (issue 2 item 8), every logic cell: cell_rise at the middle table point of each Liberty corner
re-simulated lies within 5 % or 2 ps of the table; scaled copies (1.06 / 0.94 fail, 1.04 / 0.96 pass),
the limit itself, and a copy with that delay halved (item 9) must fail."""
import pytest

from conftest import BUILD, make, report
from conftest import LOGIC


@pytest.mark.parametrize("cell", LOGIC)
def test_resim_within_5pct_or_2ps(cell):
    make("resim")
    _, result = report(f"signoff/resim/{cell}/resim.rpt")
    assert result.startswith("PASS"), (BUILD / f"signoff/resim/{cell}/resim.rpt").read_text()


@pytest.mark.parametrize("cell", LOGIC)
def test_resim_cases_and_halved_delay(cell):
    make("resim")
    text = (BUILD / f"signoff/resim/{cell}/cases/cases.rpt").read_text()
    halved = [l for l in text.splitlines() if l.startswith("case damage_halved")]
    assert halved and all(l.endswith("right") for l in halved), "\n".join(halved)
    wrong = [l for l in text.splitlines() if l.endswith("WRONG")]
    _, result = report(f"signoff/resim/{cell}/cases/cases.rpt")
    assert result.startswith("PASS"), "\n".join(wrong)
