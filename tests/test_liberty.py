"""Liberty views of the cells (thin: make targets + their reports; char/lib.mk says what each report holds).
Characterization of the extracted netlists at every Liberty corner of tech/corners.tcl, the content of each
regenerated Liberty, committed views/*.lib against regenerated (1 % or 0.5 ps) and the perturbed cases."""
import subprocess

import pytest

from conftest import BUILD, CASES, TOP, built, case_rows

CELLS = ["lsup_1"]
TYPES = ["delay", "transition", "capacitance", "power", "leakage"]


def corners():
    r = subprocess.run(["tclsh", str(TOP / "char/config.tcl"), "corners"], capture_output=True, text=True)
    return r.stdout.split() or ["no-corners-in-tech/corners.tcl"]


@pytest.mark.parametrize("corner", corners())
@pytest.mark.parametrize("cell", CELLS)
def test_characterization(cell, corner):
    """Every measurement exists, the charge meter reads its 10 fF reference, outputs reach the rails,
    one output crossing per edge, leakage settled."""
    rpt = BUILD / "char" / cell / corner / "char.rpt"
    d, result = built(rpt)
    assert result == "PASS", result
    assert d["netlist"].endswith(f"build/signoff/ext/{cell}.spice"), f"characterized {d['netlist']}, not the extracted netlist"
    for r in d["cref_read_ff"].split(","):
        assert abs(float(r) - 10.0) <= 0.01, d["cref_read_ff"]
    assert float(d["cap_A_rise_pf"]) > 0 and float(d["cap_A_fall_pf"]) > 0
    assert float(d["leak_A0_nw"]) > 0 and float(d["leak_A1_nw"]) > 0


def test_characterization_cases():
    """Edited copies of the ngspice outputs: a rail 1.1 % short, a second or opposite output crossing, the
    charge meter 0.11 % off, leakage still moving 0.6 %, a missing measure or an ngspice warning fail the
    reader; 0.9 % / 0.09 % / 0.4 % pass."""
    rpt = BUILD / "char" / "readcases" / "cases.rpt"
    _, result = built(rpt)
    assert result == "PASS", result
    rows = case_rows(rpt)
    assert all(r[2] == r[3] for r in rows), rows
    assert sum(r[2] == "PASS" for r in rows) >= 8 and sum(r[2] == "FAIL" for r in rows) >= 12
    assert len({r[0] for r in rows}) == len(corners())


@pytest.mark.parametrize("corner", corners())
def test_liberty_content(corner):
    """Level-shifter attributes, pg pins, thresholds/units/limits from tech/corners.tcl, device speeds named."""
    rpt = BUILD / "char" / f"libcheck_{corner}.rpt"
    d, result = built(rpt)
    assert result == "PASS", result
    assert d["lsup_1_is_level_shifter"] == "true" and d["lsup_1_level_shifter_type"] == "LH"
    assert d["lsup_1_A_input_signal_level"] == "VDDL" and d["lsup_1_A_related_power_pin"] == "VDDL"


def test_committed_liberty_equals_regenerated():
    rpt = BUILD / "char" / "libcmp.rpt"
    _, result = built(rpt)
    assert result == "PASS", result


def test_liberty_gate_cases():
    """+-1.1 % fails and +-0.9 % passes for every entry type; the 0.5 ps floor likewise (+-0.6 / +-0.4 ps)."""
    rpt = BUILD / "char" / "libcases" / "cases.rpt"
    _, result = built(rpt)
    assert result == "PASS", result
    rows = case_rows(rpt)
    seen = {(r[1], r[3], r[4]) for r in rows}
    for t in TYPES:
        for case, want in ((f"{t}_p1.1", "FAIL"), (f"{t}_m1.1", "FAIL"), (f"{t}_p0.9", "PASS"), (f"{t}_m0.9", "PASS")):
            assert (case, want, want) in seen, f"case {case} missing or not {want}"
    for r in rows:
        assert r[3] == r[4], r
    # every Liberty corner was perturbed
    assert len({r[0] for r in rows}) == len(corners())
    assert (CASES / "liberty_perturb.tsv").exists()


def test_liberty_content_cases():
    """Each edited copy (an attribute removed or wrong) fails the content gate; the unedited copy passes."""
    rpt = BUILD / "char" / "libcheck_cases" / "cases.rpt"
    _, result = built(rpt)
    assert result == "PASS", result
    rows = case_rows(rpt)
    assert all(r[2] == r[3] for r in rows), rows
    assert sum(r[2] == "PASS" for r in rows) >= 1 and sum(r[2] == "FAIL" for r in rows) >= 10
