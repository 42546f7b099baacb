"""Extraction, netgen LVS against the hand CDL, schematic property cases, and damaged copies, for every listed
cell (conftest.CELLS); damage kinds from each cell's spec (thin: make + reports)."""
import re

import pytest

from conftest import BUILD, CELLS, cell_spec, make, report

DAMAGES = [(c, k) for c in CELLS for k in cell_spec(c, "damages").split()]


def subckt_line(cell):
    """The .subckt line the extraction must write: pins in the spec's (the hand CDL's) order."""
    return rf"^\.subckt {cell} {' '.join(cell_spec(cell, 'pins').split())}$"


@pytest.mark.parametrize("cell", CELLS)
def test_ext_netlists(cell):
    make("ext")
    lvs = (BUILD / "signoff/ext" / f"{cell}.lvs.spice").read_text()
    pex = (BUILD / "signoff/ext" / f"{cell}.spice").read_text()
    # pins in the hand CDL's order, kit devices as X instances, parasitic C present
    for t in (lvs, pex):
        assert re.search(subckt_line(cell), t, re.M), t[:400]
        assert re.search(r"^X\S+ .* sky130_fd_pr__\w+ ", t, re.M)
    assert re.search(r"^C\d+ \S+ \S+ [0-9.e+-]+f?$", pex, re.M), "no capacitance in the parasitic netlist"


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_clean(cell):
    make("lvs")
    d, result = report(f"signoff/lvs/{cell}.rpt")
    assert result == "PASS", result
    assert d["final"] == "Circuits match uniquely."
    assert d["property_errors"] == "0" and d["badnets"] == "0" and d["badelements"] == "0"
    assert sorted(d["pins_layout"].split()) == sorted(d["pins_expected"].split())


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_property_cases(cell):
    """A W or L one grid step (5 nm) off on any device fails; the unchanged CDL and a sub-grid change pass."""
    make("lvs-cases")
    d, result = report(f"signoff/lvs/cases/{cell}/cases.rpt")
    assert result == "PASS", result
    fails = [k for k, v in d.items() if "expect FAIL" in v]
    passes = [k for k, v in d.items() if "expect PASS" in v]
    assert len(fails) >= 6 and len(passes) >= 2, d
    for k in fails:
        assert "got FAIL property errors" in d[k], (k, d[k])


@pytest.mark.parametrize("cell,kind", DAMAGES)
def test_damage_fails_lvs(cell, kind):
    make("damage")
    d, made = report(f"signoff/damage/{cell}/{kind}/damage.txt")
    if kind == "only_contact_mcon" and made.startswith("FAIL no mcon is a node's only contact"):
        s, _ = report(f"signoff/damage/{cell}/damage.rpt")
        assert s[kind].startswith("none"), s[kind]
        return
    assert made == "PASS", f"{cell} {kind}: damaged copy not made: {made}"
    assert int(d["changed_lines"]) > 0, f"{cell} {kind}: the damage did not change the layout"
    _, lvs = report(f"signoff/damage/{cell}/{kind}/lvs.rpt")
    assert lvs.startswith("FAIL"), f"{cell} {kind}: damaged copy passed LVS"
    assert "extraction" not in lvs, lvs


@pytest.mark.parametrize("cell", CELLS)
def test_damage_summary(cell):
    make("damage")
    d, result = report(f"signoff/damage/{cell}/damage.rpt")
    assert result == "PASS", result
    assert d["undamaged_lvs"] == "PASS"
    if "feedback_cut" in cell_spec(cell, "damages").split():
        # the sim gate's input: the feedback-cut netlist with parasitics, same pins as the real one
        t = (BUILD / "signoff/damage" / cell / "feedback_cut" / f"{cell}.spice").read_text()
        assert re.search(subckt_line(cell), t, re.M)
        # the cut is on the fet the spec's feedback names: its gate net and one of its drain/source nets
        fb = dict(zip(*[iter(cell_spec(cell, "feedback").split())] * 2))
        txt = (BUILD / "signoff/damage" / cell / "feedback_cut" / "damage.txt").read_text()
        assert re.search(rf"^feedback_fet \S+ at .* gate {fb['gate']} terms .*\b{fb['drain']}\b", txt, re.M), txt
