"""The gate audits (tests/gates/<area>.tsv): for every gate and property of the gate rules (past_low, past_high,
inside, single_item, garbled, minmax_first, minmax_second) the case that shows it, in the case report its own
gate writes. A row naming a case: the case report exists and shows that case with the expected verdict. A row
whose case-name column starts `n/a:` or `missing:` names no case (the reason is the row's). The two areas' case
reports write their verdicts in different words: each area has its reader."""
import re
from pathlib import Path

from conftest import BUILD, CELLS, LOGIC, REGION, TAPS, make

GATES = Path(__file__).resolve().parent / "gates"

def _case_verdict(report_path, case_name):
    """The (expected, got) verdict pairs a case report gives case_name, one per line naming it (a line per cell,
    corner or Liberty; `case_<name>`, `<name>`, `<name>@<cell>` or `case_<name>@<corner>`); lines saying the case does not apply (n/a)
    are left out. Formats: `... verdict G expect E`, `... met G expect E`, `... expect E ... got G`,
    `... cmp G cdl G expect E`, `... ref G expect <recross> E`, or tab columns `... <name> ... E G ...`."""
    words = ("PASS", "FAIL", "ok", "ERROR", "NOEDIT", "yes", "no")
    pairs = []
    for line in Path(report_path).read_text().splitlines():
        if not line.strip() or line.startswith(("#", "RESULT")):
            continue
        t = line.split()
        i = next((k for k, w in enumerate(t) if w in (case_name, "case_" + case_name)
                  or w.startswith((case_name + "@", "case_" + case_name + "@"))), None)
        if i is None or "n/a" in t:
            continue
        r = t[i + 1:]

        def after(w, n=1):
            return r[r.index(w) + n] if w in r and r.index(w) + n < len(r) else None
        if "verdict" in r:
            pairs.append((after("expect"), after("verdict")))
        elif "met" in r:
            pairs.append((after("expect"), after("met")))
        elif "got" in r:
            pairs.append((after("expect"), after("got")))
        elif "cmp" in r and "cdl" in r:
            pairs.append((after("expect"), after("cmp") if after("cmp") == after("cdl") else "mixed"))
        elif "ref" in r:
            pairs.append((after("expect", 2), after("ref")))
        else:
            v = [w for w in r if w in words][:2]
            pairs.append(tuple(v) if len(v) == 2 else (None, None))
    return pairs


def _audit_rows(area):
    rows = []
    for line in (GATES / f"{area}.tsv").read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        f = line.split("\t")
        assert len(f) == 6, f"{area}.tsv: not 6 columns: {line!r}"
        rows.append(f)
    return rows


def test_sim_gate_cases():
    props = {"past_low", "past_high", "inside", "single_item", "garbled", "minmax_first", "minmax_second"}
    bad = []
    for gate, rpt, prop, crpt, case, expect in _audit_rows("sim"):
        assert prop in props, f"{gate}: unknown property {prop}"
        if case.startswith(("n/a:", "missing:")):
            continue
        cells = LOGIC if "<cell>" in crpt else [None]
        seen = []
        for c in cells:
            p = BUILD / crpt.replace("<cell>", c or "").removeprefix("build/")
            make(str(p), check=False)
            if not p.exists():
                bad.append(f"{gate} {prop}: no case report {p}")
                continue
            seen += [(p, e, g) for e, g in _case_verdict(p, case)]
        if not seen:
            bad.append(f"{gate} {prop}: case {case} not found in {crpt}")
        for p, e, g in seen:
            if e != expect or g != expect:
                bad.append(f"{gate} {prop}: {p}: case {case} expected {e}, got {g} (audit: {expect})")
    assert not bad, "\n".join(bad)


def _layout_case_verdict(report_path, case_name):
    """The verdict a layout-side case report gives one case, in the report's own words, or None when the case is not there:
    the line `<case_name> ... got <verdict>` (or `got=<verdict>`, or a damage summary's `lvs <verdict>`); a
    spacing-damage report's `<tool>_<case>_total` / `_met1_spacing` lines: fail when both tools report the
    rule, pass when both totals are 0."""
    lines = Path(report_path).read_text().splitlines()
    for line in lines:
        if line.startswith(case_name + " "):
            m = re.search(r"\bgot[= ](\S+)", line) or re.search(r"\blvs (\S+)", line)
            return m.group(1) if m else None
    vals = {}
    for line in lines:
        m = re.match(rf"(magic|klayout)_{re.escape(case_name)}_(total|met1_spacing) (-?\d+)$", line)
        if m:
            vals[m.group(1), m.group(2)] = int(m.group(3))
    if len(vals) != 4:
        return None
    if all(vals[t, "met1_spacing"] > 0 for t in ("magic", "klayout")):
        return "fail"
    if all(vals[t, "total"] == 0 for t in ("magic", "klayout")):
        return "pass"
    return "other"


# the cell sets a per-cell path may name (cells/library.tcl): every cell, the cells with logic, the well taps,
# the cells with tap contacts (all but the VDDL-region cells without taps)
_SETS = {"<cell>": CELLS, "<logic>": LOGIC, "<tap>": TAPS,
         "<tapped>": [c for c in CELLS if c not in REGION or c in TAPS]}


def _expand(text, cell):
    for k in _SETS:
        text = text.replace(k, cell)
    return text


def _layout_rows(area):
    out = []
    for line in (GATES / f"{area}.tsv").read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        f = line.split("\t")
        assert len(f) == 6, f"{area}.tsv: not six columns: {line}"
        if f[4].startswith(("n/a:", "missing:")):
            continue
        keys = [k for k in _SETS if k in f[3] or k in f[4]]
        assert len(keys) <= 1, line
        for c in (_SETS[keys[0]] if keys else [None]):
            out.append((f[0], f[2], _expand(f[3], c) if c else f[3], _expand(f[4], c) if c else f[4], f[5]))
    return out


def test_layout_gate_cases():
    rows = _layout_rows("layout")
    assert rows
    make(*sorted({str(BUILD / r[2][len("build/"):]) for r in rows}), check=False)
    bad = []
    for gate, prop, rpt, case, expect in rows:
        p = BUILD / rpt[len("build/"):]
        if not p.exists():
            bad.append(f"{gate} {prop}: no report {rpt}")
            continue
        got = _layout_case_verdict(p, case)
        if got is None or got.lower() != expect.lower():
            bad.append(f"{gate} {prop}: {rpt} case {case} expected {expect}, got {got}")
    assert not bad, "\n".join(bad)
