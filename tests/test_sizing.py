"""lsup_1 sizing, its hand CDL, the VDDL driver chain and the device speeds of each model section.
Thin: each test runs a make target and reads the report it wrote (cells/lsup/sizing.mk, char/drivers.mk)."""
from conftest import BUILD, make, report

SIZING = BUILD / "sizing"


def _pass(path, target):
    make(target)
    d, result = report(path)
    assert result == "PASS", f"{path}: RESULT {result}"
    return d


def test_sizing_sweep_switches_every_corner():
    # 5 sections x 2 temperatures x 2 VDDL, each must switch rail to rail within the hold
    make(str(SIZING / "sizing.rpt"))
    d, result = report(SIZING / "sizing.rpt")
    conds = {k: v for k, v in d.items() if k.startswith("switch_")}
    assert len(conds) == 20, sorted(conds)
    failed = sorted(k for k, v in conds.items() if not v.startswith("PASS"))
    assert not failed, f"lsup_1 does not switch at {failed}"
    assert result == "PASS", result


def test_committed_sizes_are_the_sweeps():
    d = _pass(SIZING / "reproduce.rpt", str(SIZING / "reproduce.rpt"))
    assert d["sizes_equal"] == "yes"


def test_hand_cdl_equals_sizes():
    d = _pass(SIZING / "cdl.rpt", str(SIZING / "cdl.rpt"))
    assert d["cdl_equals_sizes"] == "yes"


def test_sizes_gate_cases():
    # one 5 nm step (w, l), nf +1, a swapped flavour or net must fail both gates; the unchanged copy passes
    d = _pass(SIZING / "cases" / "cases.rpt", str(SIZING / "cases" / "cases.rpt"))
    cases = {k: v for k, v in d.items() if k.startswith("case_")}
    assert len(cases) >= 9 and all(v.startswith("ok") for v in cases.values()), cases
    assert any(v.endswith("expect PASS") for v in cases.values())
    assert any(v.endswith("expect FAIL") for v in cases.values())


def test_switch_judge_cases():
    # X swing thresholds (20/80 % of VDDH) and the delay limit: just inside passes, just past fails
    d = _pass(SIZING / "switch_cases.rpt", str(SIZING / "switch_cases.rpt"))
    cases = {k: v for k, v in d.items() if k.startswith("case_")}
    assert len(cases) >= 10 and all(v.startswith("ok") for v in cases.values()), cases


def test_vddl_chain_switches_at_every_signoff_condition():
    d = _pass(BUILD / "char" / "vddl_chain" / "chain.rpt", "vddl-chain")
    conds = {k: v for k, v in d.items() if k.startswith("chain_")}
    assert len(conds) == 8 and all(v.startswith("PASS") for v in conds.values()), conds
    assert d["inv_matches_lsup_1_MNA_MPA"] == "yes"


def test_vddl_chain_judge_cases():
    # stage levels (10 % of VDDL), edge limit (max_transition) and X swing: just inside passes, just past fails
    d = _pass(BUILD / "char" / "vddl_chain_cases" / "chain_cases.rpt", "vddl-chain")
    cases = {k: v for k, v in d.items() if k.startswith("case_")}
    assert len(cases) >= 9 and all(v.startswith("ok") for v in cases.values()), cases


def test_device_speeds_match_corners_spec():
    d = _pass(BUILD / "char" / "speeds.rpt", "speeds")
    speeds = {k: v for k, v in d.items() if k.startswith("speed_")}
    assert len(speeds) == 10 and all(v.startswith("ok") for v in speeds.values()), speeds


def test_device_speed_classifier_cases():
    # each threshold (slow < 0.9, fast > 1.1 x tt) just inside passes and just past fails
    d = _pass(BUILD / "char" / "speeds_cases" / "speeds_cases.rpt", "speeds")
    cases = {k: v for k, v in d.items() if k.startswith("case_")}
    assert len(cases) >= 8 and all(v.startswith("ok") for v in cases.values()), cases
