"""Block gates (block/block.mk): a small hd counter with lsup_1 level shifters on clock and enable,
placed and routed by OpenROAD, timed, streamed out and signed off. Each test builds its report with
make and reads it; the edge cases of every gate are in tests/cases/block_cases.tsv and
tests/cases/block_spec_cases.tsv."""
from conftest import BUILD, make, report

BLK = BUILD / "block"


def gate(rel):
    """Builds one block report and returns (figures, result)."""
    make(str(BLK / rel))
    return report(BLK / rel)


def wrong(rel):
    """Case lines of a cases report that did not give their expected result."""
    return [l for l in (BLK / rel).read_text().splitlines() if l.endswith("WRONG")]


def test_block_placement_and_route_drc():
    d, r = gate("pnr/pnr.rpt")
    assert d["check_placement"] == "PASS", d
    assert int(d["ls_moved"]) == 0, d
    assert int(d["ls_instances"]) == 2, d
    assert int(d["route_drc_violations"]) == 0, d
    assert r == "PASS", r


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
