"""Extraction, netgen LVS against the hand CDL, schematic property cases, and damaged copies (thin: make + reports)."""
import re

import pytest

from conftest import BUILD, make, report

CELL = "lsup_1"
DAMAGES = ["only_contact_poly", "only_contact_diff", "only_contact_mcon", "tap_vddl", "pin_swap", "feedback_cut"]


def test_ext_netlists():
    make("ext")
    lvs = (BUILD / "signoff/ext" / f"{CELL}.lvs.spice").read_text()
    pex = (BUILD / "signoff/ext" / f"{CELL}.spice").read_text()
    # pins in the hand CDL's order, kit devices as X instances, parasitic C present
    for t in (lvs, pex):
        assert re.search(rf"^\.subckt {CELL} A VDDL VDDH VGND X$", t, re.M), t[:400]
        assert re.search(r"^X\S+ .* sky130_fd_pr__\w+ ", t, re.M)
    assert re.search(r"^C\d+ \S+ \S+ [0-9.e+-]+f?$", pex, re.M), "no capacitance in the parasitic netlist"


def test_lvs_clean():
    make("lvs")
    d, result = report(f"signoff/lvs/{CELL}.rpt")
    assert result == "PASS", result
    assert d["final"] == "Circuits match uniquely."
    assert d["property_errors"] == "0" and d["badnets"] == "0" and d["badelements"] == "0"
    assert sorted(d["pins_layout"].split()) == sorted(d["pins_expected"].split())


def test_lvs_property_cases():
    """A W or L one grid step (5 nm) off on any device fails; the unchanged CDL and a sub-grid change pass."""
    make("lvs-cases")
    d, result = report(f"signoff/lvs/cases/{CELL}/cases.rpt")
    assert result == "PASS", result
    fails = [k for k, v in d.items() if "expect FAIL" in v]
    passes = [k for k, v in d.items() if "expect PASS" in v]
    assert len(fails) >= 6 and len(passes) >= 2, d
    for k in fails:
        assert "got FAIL property errors" in d[k], (k, d[k])


@pytest.mark.parametrize("kind", DAMAGES)
def test_damage_fails_lvs(kind):
    make("damage")
    d, made = report(f"signoff/damage/{kind}/damage.txt")
    if kind == "only_contact_mcon" and made.startswith("FAIL no mcon is a node's only contact"):
        s, _ = report("signoff/damage/damage.rpt")
        assert s[kind].startswith("none"), s[kind]
        return
    assert made == "PASS", f"{kind}: damaged copy not made: {made}"
    assert int(d["changed_lines"]) > 0, f"{kind}: the damage did not change the layout"
    _, lvs = report(f"signoff/damage/{kind}/lvs.rpt")
    assert lvs.startswith("FAIL"), f"{kind}: damaged copy passed LVS"
    assert "extraction" not in lvs, lvs


def test_damage_summary():
    make("damage")
    d, result = report("signoff/damage/damage.rpt")
    assert result == "PASS", result
    assert d["undamaged_lvs"] == "PASS"
    # the sim gate's input: the feedback-cut netlist with parasitics, same pins as the real one
    t = (BUILD / "signoff/damage/feedback_cut" / f"{CELL}.spice").read_text()
    assert re.search(rf"^\.subckt {CELL} A VDDL VDDH VGND X$", t, re.M)
