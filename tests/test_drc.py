"""Cell DRC gates (signoff/drc.mk): Magic drc(full) and the kit KLayout deck report 0 on each cell, the
cell between kit tap cells and a KLayout-assembled abutment array; a met1 spacing one grid step under the
rule fails both tools while exactly the rule passes both (tests/cases/drc_damage.tsv). Layout limits
(cells/cells.mk layout-limits, tests/cases/<family>/layout_limits.tsv): sizes at a floorplan limit build DRC clean,
one grid step past it stop the build with the limit's message. Pin access (signoff/drc.mk pinaccess): every
signal pin of the LEF has an hd-grid point where an mcon + met1 pad keeps met1 spacing; a met1 ring at the
spacing passes, one grid step closer fails; the cell is an odd number of sites wide with the VDDL met2 pin
centred on a met2 track (one grid step off fails, one site wider fails). Reload (cells/cells.mk layout-reload): the saved .mag reloaded by
a fresh Magic writes the same GDS (implant bands from MASKHINTS included); emptied hints and a 5 nm taller
nsdm are seen as different."""
import pytest

from conftest import BUILD, CASES, CELLS, make, report

CONTEXTS = ["cell", "tapctx", "array"]


@pytest.fixture(scope="module")
def drc_built():
    make("drc", "drc-damage")


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("ctx", CONTEXTS)
@pytest.mark.parametrize("tool", ["magic", "klayout"])
def test_drc_zero(drc_built, cell, ctx, tool):
    d, result = report(BUILD / "signoff" / "drc" / f"{cell}.rpt")
    key = f"{tool}_{ctx}_total"
    assert key in d, f"{key} missing from the DRC report"
    assert int(d[key]) == 0, f"{tool} DRC on {cell} {ctx}: {d[key]} items"
    if tool == "magic":
        assert int(d[f"magic_{ctx}_flat"]) == 0
    assert result == "PASS"


def _tsv(name):
    """The lines of a case table in tests/cases/ (no blank or comment line), each split on tabs."""
    return [line.split("\t") for line in (CASES / name).read_text().splitlines()
            if line.strip() and not line.startswith("#")]


def _cases():
    return [(case, float(gap), expect) for case, gap, expect in _tsv("drc_damage.tsv")]


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("case,gap,expect", _cases())
@pytest.mark.parametrize("tool", ["magic", "klayout"])
def test_drc_damage(drc_built, cell, case, gap, expect, tool):
    d, result = report(BUILD / "signoff" / "drc" / "damage" / f"{cell}.rpt")
    total = int(d[f"{tool}_{case}_total"])
    spacing = int(d[f"{tool}_{case}_met1_spacing"])
    if expect == "fail":
        assert spacing > 0, f"{tool} misses a met1 gap of {gap} um (rule 0.14)"
    else:
        assert total == 0, f"{tool} reports {total} items at a met1 gap of exactly {gap} um"
    assert result == "PASS"


def _limit_cases():
    return [(cell, case, expect) for cell in CELLS
            for case, expect, _ in _tsv(f"{cell.split('_')[0]}/layout_limits.tsv")]


@pytest.fixture(scope="module")
def limits_built():
    make("layout-limits")


@pytest.mark.parametrize("cell,case,expect", _limit_cases())
def test_layout_limits(limits_built, cell, case, expect):
    rpt = BUILD / "cells" / "limits" / f"{cell}.rpt"
    d, result = report(rpt)
    assert case in d, f"case {case} missing from {rpt}"
    got = d[case].split()[3]
    assert got == expect, f"{case}: expected {expect}, got {d[case]}"
    assert result == "PASS"


@pytest.mark.parametrize("cell", CELLS)
def test_pin_access(cell):
    make("pinaccess")
    d, result = report(BUILD / "signoff" / "pinaccess" / f"{cell}.rpt")
    pins = [k[4:-len("_access_points")] for k in d if k.endswith("_access_points")]
    assert set(pins) >= {"A", "X"}, f"signal pins checked: {pins}"
    for p in pins:
        assert int(d[f"pin_{p}_access_points"]) >= 1, f"pin {p} has no router access point"
    assert int(d["cell_sites"]) % 2 == 1, f"cell is {d['cell_sites']} sites wide (must be odd)"
    assert d["vddl_m2_on_track"] == "yes" and d["vddl_m2_centred"] == "yes"
    assert result == "PASS", result


@pytest.mark.parametrize("cell", CELLS)
def test_pin_access_cases(cell):
    make("pinaccess")
    d, result = report(BUILD / "signoff" / "pinaccess" / "cases" / cell / "cases.rpt")
    for p in ("A", "X"):
        assert "expect PASS got PASS" in d[f"{p}_only_ap"]
        assert "expect PASS got PASS" in d[f"{p}_ring_at_rule"]
        assert "expect FAIL got FAIL" in d[f"{p}_ring_one_step"]
    assert "expect FAIL got FAIL" in d["vddl_m2_one_step"]
    assert "expect FAIL got FAIL" in d["size_even_sites"]
    assert result == "PASS", result


@pytest.mark.parametrize("cell", CELLS)
def test_reload_same_gds(cell):
    make("layout-reload")
    d, result = report(BUILD / "cells" / "reload" / f"{cell}.rpt")
    assert d["unchanged"].endswith("expect equal got equal"), d["unchanged"]
    for layer in ("nsdm", "psdm", "hvtp", "lvtn", "npc", "areaid_std"):
        assert float(d[f"unchanged_{layer}"]) == 0.0, f"{layer} differs after a reload"
    assert d["hints_empty"].endswith("expect differ got differ"), d["hints_empty"]
    assert d["grown"].endswith("expect differ got differ"), d["grown"]
    assert result == "PASS", result
