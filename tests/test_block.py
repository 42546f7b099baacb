"""Block gates (block/block.mk): a small hd counter whose clock and enable enter through the library's
level shifters (the cell of each block role, cells/<family>/spec.tcl block_role), placed and routed by
OpenROAD, timed, streamed out and signed off, every listed cell (cells/library.tcl) read in every step.
Each test builds its report with make and reads it; the edge cases of every gate are in
tests/cases/block_cases.tsv and tests/cases/block_spec_cases.tsv (a {cell} row: one case per cell)."""
import subprocess

import pytest

from conftest import BUILD, CELLS, TOP, cell_spec, make, report

BLK = BUILD / "block"


def gate(rel):
    """Builds one block report and returns (figures, result)."""
    make(str(BLK / rel))
    return report(BLK / rel)


def wrong(rel):
    """Case lines of a cases report that did not give their expected result."""
    return [l for l in (BLK / rel).read_text().splitlines() if l.endswith("WRONG")]


def role_cells(role):
    """The listed cells whose spec block_role is `role` (cells/library.tcl where)."""
    r = subprocess.run(["tclsh", str(TOP / "cells" / "library.tcl"), "where", "block_role", role],
                       capture_output=True, text=True, check=True)
    return r.stdout.split()


def test_block_placement_and_route_drc():
    d, r = gate("pnr/pnr.rpt")
    assert d["check_placement"] == "PASS", d
    assert int(d["ls_moved"]) == 0, d
    assert int(d["ls_instances"]) == 2, d
    assert int(d["route_drc_violations"]) == 0, d
    assert r == "PASS", r


@pytest.mark.parametrize("cell", CELLS)
def test_block_every_cell_placed(cell):
    """Every listed cell is in the block (block.every_cell), placed FIRM in the level-shifter column with
    its VDDL pin under the one VDDL strap."""
    d, r = gate("pnr/pnr.rpt")
    assert int(d[f"ls_instances_{cell}"]) >= 1, d
    insts = [k[len("ls_inst_"):] for k, v in d.items() if k.startswith("ls_inst_") and v.split()[0] == cell]
    assert insts, d
    lo, hi = map(float, d["vddl_strap_span_um"].split())
    for i in insts:
        p0, p1 = map(float, d[f"vddl_pin_x_um_{i}"].split())
        assert lo <= p0 < p1 <= hi, (i, d)
    assert int(d["vddl_pins_outside_strap"]) == 0, d
    assert int(d["ls_moved"]) == 0, d


def test_block_power_grid():
    d, r = gate("pnr/pnr.rpt")
    for net in ("VDDL", "VDDH", "VGND"):
        assert d[f"check_power_grid_{net}"] == "PASS", (net, d)


def test_block_sta():
    d, r = gate("sta/sta.rpt")
    for inst in ("u_ls_clk", "u_ls_en"):
        assert d[f"arc_through_{inst}"] == "A->X", d
    assert int(d["unclocked_register_pins"]) == 0, d
    assert int(d["unconstrained_endpoints"]) == 0, d
    assert int(d["unannotated_drivers"]) == 0, d
    assert r == "PASS", r


def test_block_roles():
    """The clock enters through the listed cell whose block_role is clock (while the list holds none,
    through the enable cell), the enable through the enable cell."""
    d, r = gate("sta/sta.rpt")
    enable = role_cells("enable")
    assert enable, "no listed cell has block_role enable"
    clock = role_cells("clock") or enable
    assert d["clock_instance"] == "u_ls_clk", d
    assert d["clock_cell"] == clock[0], d
    assert d["cell_of_u_ls_clk"] == clock[0], d
    assert d["cell_of_u_ls_en"] == enable[0], d


@pytest.mark.parametrize("cell", CELLS)
def test_block_cell_arcs_and_limits(cell):
    """STA times an arc through every instance of every listed cell, and the cell's Liberty pin limits
    the timer uses are within the spec (tech/corners.tcl)."""
    d, r = gate("sta/sta.rpt")
    insts = [k[len("cell_of_"):] for k, v in d.items() if k.startswith("cell_of_") and v == cell]
    assert insts, d
    for i in insts:
        assert d[f"arc_through_{i}"] == "A->X", (i, d)
    s, sr = gate("spec_check.rpt")
    roles = cell_spec(cell, "roles").split()
    pins = dict(zip(roles[0::2], roles[1::2]))
    for pin, role in pins.items():
        key = {"input": "max_transition_ns", "output": "max_capacitance_pf"}.get(role)
        if key:
            assert s[f"sta_lib_{cell}_{pin}_{key}"].endswith(" ok"), (pin, s)


def test_block_spec_matches_corners():
    """SDC numbers, derates, Liberty limits and the corner-RC pair used == tech/corners.tcl."""
    d, r = gate("spec_check.rpt")
    assert r == "PASS", (r, d)


def test_block_spec_cases():
    """A copy of the SDC / STA report with one figure just past the tolerance must fail, just inside
    must pass (every SDC number, derate, limit, the RC pair, a missing or doubled command)."""
    d, r = gate("cases/spec_cases.rpt")
    assert sum(1 for v in d.values() if "expected=FAIL" in v) >= 30, d
    assert sum(1 for v in d.values() if "expected=PASS" in v) >= 10, d
    for cell in CELLS:
        mine = [k for k in d if k.startswith(f"{cell}_pin_")]
        assert any("expected=FAIL" in d[k] for k in mine), (cell, d)
        assert any("expected=PASS" in d[k] for k in mine), (cell, d)
    assert r == "PASS", (r, wrong("cases/spec_cases.rpt"))


def test_block_gds_merge():
    d, r = gate("gds/merge.rpt")
    assert r == "PASS", (r, d)


def test_block_magic_drc_full():
    d, r = gate("drc_magic/magic_drc.rpt")
    assert d["drc_style"] == "drc(full)"
    assert int(d["drc_errors"]) == 0, d
    assert r == "PASS", r


def test_block_klayout_drc():
    d, r = gate("drc_klayout/klayout_drc.rpt")
    assert int(d["drc_items"]) == 0, d
    assert r == "PASS", r


def test_block_lvs():
    d, r = gate("lvs/lvs.rpt")
    assert d["match_uniquely"] == "1", d
    assert d["property_errors"] == "0", d
    assert r == "PASS", r


def test_block_damaged_cases():
    """Each gate on its damaged copies (DRC one grid step either side, LVS label swap and VDDL via
    cut, power grid via cut, STA without a clock, route-DRC counter)."""
    d, r = gate("cases/cases.rpt")
    assert r == "PASS", (r, wrong("cases/cases.rpt"))


@pytest.mark.parametrize("cell", CELLS)
def test_block_damaged_cases_per_cell(cell):
    """The per-cell cases (an li1 pair inside the cell one step under / at 0.17 for Magic and KLayout, the
    VDDL via stack onto one of its instances cut for LVS and check_power_grid) ran and came out as
    expected."""
    make(str(BLK / "cases" / "cases.rpt"))
    lines = [l for l in (BLK / "cases" / "cases.rpt").read_text().splitlines()
             if l.startswith((f"cell_li_space_{cell}_", f"vddl_via_cut_{cell} "))]
    assert len(lines) >= 6, lines
    assert any("expected=FAIL" in l for l in lines) and any("expected=PASS" in l for l in lines), lines
    assert all(l.endswith(" ok") for l in lines), lines
