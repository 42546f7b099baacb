"""The one list of what is not met (tests/UNMET.tsv) against the requirements (../shared/requirements.tsv, committed
copy in tests/fixtures/requirements.tsv), the list of what is met (tests/met.tsv) and the cells' figure targets
(build/signoff/targets/<cell>.rpt, signoff/targets.mk: figures of the sign-off sim, the LEF and the Liberty, e.g.
slew_energy_ratio per Liberty corner; every `target` line met no is a row here alike). Thin: reads files and reports."""
import ast
import re

import pytest

from conftest import BUILD, CELLS, FIXTURES, TOP, built

REQ_SHARED = TOP.parent / "shared" / "requirements.tsv"


def _rows(path, ncols):
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        f = line.split("\t")
        assert len(f) == ncols, f"{path.name}: {len(f)} fields, expected {ncols}: {line!r}"
        rows.append(f)
    return rows


def _req_ids():
    return [f[0] for f in _rows(FIXTURES / "requirements.tsv", 3)]


def _unmet():
    return _rows(TOP / "tests" / "UNMET.tsv", 4)


def _met():
    return {i: t.split() for i, t in _rows(TOP / "tests" / "met.tsv", 2)}


def test_requirements_fixture_is_the_shared_one():
    # the committed copy is the project's requirements (compared whenever ../shared is beside the clone)
    if REQ_SHARED.exists():
        assert REQ_SHARED.read_text() == (FIXTURES / "requirements.tsv").read_text(), \
            "tests/fixtures/requirements.tsv differs from ../shared/requirements.tsv: copy it again"
    assert len(_req_ids()) >= 60


def test_every_requirement_id_in_unmet_or_met():
    ids = _req_ids()
    unmet = {r[0] for r in _unmet()}
    met = set(_met())
    missing = [i for i in ids + sorted(f"cell.{c}" for c in CELLS) if i not in unmet and i not in met]
    assert not missing, f"ids of the requirements in neither tests/UNMET.tsv nor tests/met.tsv: {missing}"
    both = sorted(unmet & met)
    assert not both, f"ids both met and unmet: {both}"
    # a listed cell the requirements do not name (tapledge_1: the VDDL region's edge tap, issue 7) is met like any cell
    listed = {f"cell.{c}" for c in CELLS}
    unknown = sorted(set(met) - set(ids) - listed)
    assert not unknown, f"tests/met.tsv names ids the requirements do not have: {unknown}"


def test_unmet_rows_are_req_ids_or_target_misses():
    ids = set(_req_ids())
    for fig, target, measured, issue in _unmet():
        assert target and measured and issue, fig
        if fig in ids or fig in {f"cell.{c}" for c in CELLS}:
            continue
        w = fig.split()
        assert len(w) == 3 and w[0] in CELLS, f"UNMET row {fig!r} is neither a requirement id nor '<cell> <figure> <cond>'"


def _test_exists(node):
    path, _, name = node.partition("::")
    p = TOP / path
    if not p.exists() or not name.startswith("test_"):
        return False
    tree = ast.parse(p.read_text())
    return any(isinstance(n, ast.FunctionDef) and n.name == name for n in tree.body)


def test_met_ids_have_existing_tests():
    # an id is met only with the test(s) that prove it; they run in this same suite (a failure fails CI)
    for i, tests in _met().items():
        assert tests, f"{i} has no proving test"
        for t in tests:
            assert _test_exists(t), f"{i}: proving test {t} does not exist"


def test_cell_ids_follow_the_library_list():
    # a listed cell may be met; a cell of the requirements that is not listed is not built (in UNMET.tsv)
    met = _met()
    for i in _req_ids():
        if i.startswith("cell.") and i in met:
            assert i[5:] in CELLS, f"{i} is in tests/met.tsv but not in the library list (cells/library.tcl)"


@pytest.mark.parametrize("cell", CELLS)
def test_target_misses_are_in_unmet(cell):
    # every figure target of the cell's spec that the build misses is a row of UNMET.tsv with the measured
    # value (within 1 %); a target met has no row (the list shrinks by building)
    d, result = built(BUILD / "signoff" / "targets" / f"{cell}.rpt")
    assert result == "PASS", result
    rows = {r[0]: r for r in _unmet()}
    rpt = (BUILD / "signoff" / "targets" / f"{cell}.rpt").read_text().splitlines()
    targets = [l.split() for l in rpt if l.startswith("target ")]
    assert targets, f"{cell}: no target lines (its spec names no target)"
    seen = set()
    for t in targets:
        _, c, fig, cond, op, limit, _, val, _, met = t
        key = f"{c} {fig} {cond}"
        seen.add(key)
        if met == "yes":
            assert key not in rows, f"{key} is met ({val} {op} {limit}) but still listed in UNMET.tsv"
            continue
        assert key in rows, f"{key}: measured {val}, target {op} {limit}: missing from tests/UNMET.tsv"
        _, target, measured, _ = rows[key]
        assert target == f"{op} {limit}", f"{key}: UNMET target {target!r} != spec {op} {limit}"
        if re.fullmatch(r"[-+0-9.eE]+", val) and re.fullmatch(r"[-+0-9.eE]+", measured.split()[0]):
            assert abs(float(measured.split()[0]) - float(val)) <= 0.01 * abs(float(val)), \
                f"{key}: UNMET says {measured}, the build measured {val}"
        else:
            assert measured.split()[0] == val, f"{key}: UNMET says {measured}, the build measured {val}"
    stale = [k for k in rows if k.split()[0] == cell and k not in seen]
    assert not stale, f"UNMET rows of {cell} that no target of its spec names: {stale}"


def test_target_judge_cases():
    # each kind of figure just inside its limit is met and just past it missed (tests/cases/targets_cases.tsv)
    d, result = built(BUILD / "signoff" / "targets" / "cases.rpt")
    cases = {k: v for k, v in d.items() if k.startswith("case_")}
    assert len(cases) >= 16 and all(v.startswith("ok") for v in cases.values()), cases
    assert result == "PASS", result
