"""Cell DRC gates (signoff/drc.mk): Magic drc(full) and the kit KLayout deck report 0 on each cell, the
cell between kit tap cells and a KLayout-assembled abutment array; a met1 spacing one grid step under the
rule fails both tools while exactly the rule passes both (tests/cases/drc_damage.tsv). Layout limits
(cells/cells.mk layout-limits, tests/cases/layout_limits.tsv): sizes at a floorplan limit build DRC clean,
one grid step past it stop the build with the limit's message."""
import pytest

from conftest import BUILD, CASES, make, report

CELLS = ["lsup_1"]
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


def _cases():
    rows = []
    for line in (CASES / "drc_damage.tsv").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            case, gap, expect = line.split("\t")
            rows.append((case, float(gap), expect))
    return rows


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
    rows = []
    for line in (CASES / "layout_limits.tsv").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            case, expect, _ = line.split("\t")
            rows.append((case, expect))
    return rows


@pytest.fixture(scope="module")
def limits_built():
    make("layout-limits")


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("case,expect", _limit_cases())
def test_layout_limits(limits_built, cell, case, expect):
    rpt = BUILD / "cells" / "limits" / f"{cell}.rpt"
    d, result = report(rpt)
    assert case in d, f"case {case} missing from {rpt}"
    got = d[case].split()[3]
    assert got == expect, f"{case}: expected {expect}, got {d[case]}"
    assert result == "PASS"
