"""Every Liberty entry type of every logic cell (a well tap has no entry to check) checked against independent
ngspice decks (signoff/sim/libcheck_run.tcl, written apart from char/): delays, transitions, internal energy, pin
capacitance, leakage per state, timing sense; plus cases just past / inside each tolerance and the damage
kinds it must catch. Each Liberty holds every cell: each cell's own entries are checked. A cell whose spec has a
Liberty figure among its targets (`tclsh signoff/targets.tcl libcells`: slew_energy_ratio) is also measured at the two
entries that figure reads (first and last slew, first load) and its ratio checked at every Liberty corner."""
import subprocess

import pytest

from conftest import BUILD, TOP, make, report
from conftest import LOGIC
from test_liberty import corners


def ratio_cells():
    r = subprocess.run(["tclsh", str(TOP / "signoff/targets.tcl"), "libcells"], capture_output=True, text=True)
    assert r.returncode == 0, f"targets.tcl libcells: {r.stderr}"
    return r.stdout.split()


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


@pytest.mark.parametrize("corner", corners())
@pytest.mark.parametrize("cell", ratio_cells() or ["no-cell-in-targets.tcl-libcells"])
def test_slew_energy_ratio_matches_independent_decks(cell, corner):
    """The report holds the ratio last / first of each power table at load index 0 at this corner, each within its
    tolerance of the independent decks' (the figure of the cell's spec target slew_energy_ratio)."""
    make("libcheck")
    d, _ = report(f"signoff/libcheck/{cell}/libcheck.rpt")
    for t in ("rise_power", "fall_power"):
        line = d.get(f"{corner}.slew_energy_ratio.{t}")
        assert line is not None, f"{cell}: no {corner}.slew_energy_ratio.{t} line"
        assert line.endswith(" ok"), f"{cell} {corner}.slew_energy_ratio.{t} {line}"
