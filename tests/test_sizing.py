"""Sizing of every family (its sweep), each listed cell's sizes and hand CDL, the VDDL driver chain and the
device speeds of each model section. Thin: each test runs a make target and reads the report it wrote
(cells/sizing.mk, char/drivers.mk). The full sweep is `make sizing`, not run here: make check runs the sweep's
verification steps on the committed sizes (check.rpt: the sizing.rpt lines of those steps) and checks that the
committed cells/<family>/sizing.rpt is the sweep's of today's inputs and wrote today's sizes (hash.rpt)."""
import re

import pytest

from conftest import BUILD, CELLS, LOGIC, TOP, cell_spec, make, report

SIZING = BUILD / "sizing"
FAMILIES = sorted({c.split("_")[0] for c in LOGIC})   # the families with devices (a well tap has no sizes)


def _corners_list(name):
    """a list variable of tech/corners.tcl (`variable <name> {...}`)"""
    corners = (TOP / "tech" / "corners.tcl").read_text()
    return re.search(r"^\s*variable\s+%s\s+\{([^}]*)\}" % name, corners, re.M).group(1).split()


def _sections():
    return _corners_list("sizing_sections")


def _vddl():
    return _corners_list("vddl_list")


def _conditions(family):
    """the number of sizing conditions of a family: corners::sizing_sections x the family's sizing
    temperatures (spec sizing_temps) x corners::vddl_list"""
    cells = [c for c in LOGIC if c.startswith(family + "_")]
    temps = cell_spec(cells[0], "sizing_temps").split()
    return len(_sections()) * len(temps) * len(_vddl())


def _family_cell(family):
    return [c for c in LOGIC if c.startswith(family + "_")][0]


def _vddl_output(family):
    """the family's outputs are powered by VDDL (a down-shifter: X drives VDDL cells, not hd inputs)"""
    return cell_spec(_family_cell(family), "output_power").split()[1] == "VDDL"


def _pass(path, target):
    make(target)
    d, result = report(path)
    assert result == "PASS", f"{path}: RESULT {result}"
    return d


def _check(family):
    """the sweep's verification steps on the committed sizes: (dict, result) of build/sizing/<family>/check.rpt"""
    make(str(SIZING / family / "check.rpt"))
    return report(SIZING / family / "check.rpt")


def _committed(family):
    """the committed cells/<family>/sizing.rpt (its search lines), once the hash gate found it fresh"""
    _pass(SIZING / family / "hash.rpt", str(SIZING / family / "hash.rpt"))
    d, _ = report(TOP / "cells" / family / "sizing.rpt")
    return d


@pytest.mark.parametrize("family", FAMILIES)
def test_sizing_sweep_switches_every_corner(family):
    # 5 sections x the family's temperatures x 2 VDDL, each must switch rail to rail within the hold
    d, result = _check(family)
    conds = {k: v for k, v in d.items() if k.startswith("switch_")}
    assert len(conds) == _conditions(family), sorted(conds)
    failed = sorted(k for k, v in conds.items() if not v.startswith("PASS"))
    assert not failed, f"{family} does not switch at {failed}"
    assert result == "PASS", result


def _spec(name):
    """a number of tech/corners.tcl (`variable <name> <value>`)"""
    m = re.search(r"^\s*variable\s+%s\s+(\S+)" % re.escape(name), (TOP / "tech" / "corners.tcl").read_text(), re.M)
    assert m, f"tech/corners.tcl has no {name}"
    return float(m.group(1))


def _fields(v):
    """'PASS nfet slow k1 v1 k2 v2 ...' -> dict k -> v (from the first key on)"""
    w = v.split()
    return dict(zip(w[1::2], w[2::2]))


def _xtran_limit(d, family):
    """schematic-level X transition limit of sizing.rpt: the receivers' limit / the sweep's extraction margin (EXT_RATIO
    >= 2.81, the extracted/schematic ratio measured on the 3-stage extraction). The receivers: hd inputs
    (corners::hd_max_transition_ns) for an output on VDDH, VDDL cells (corners::max_transition_ns, the library's
    max_transition) for an output on VDDL (spec output_power)"""
    w = d["worst_x_transition_ns"].split()
    f = dict(zip(w[1::2], w[2::2]))
    key, ref = ("vddl_limit", _spec("max_transition_ns")) if _vddl_output(family) else ("hd_limit", _spec("hd_max_transition_ns"))
    assert float(f[key]) == ref, f"the sweep did not use the receivers' limit {ref} ns ({key})"
    assert float(f["ext_ratio"]) >= 2.81, f"extraction margin {f['ext_ratio']} below the measured ratio 2.81"
    assert abs(float(f["limit"]) - ref / float(f["ext_ratio"])) <= 1e-3 * float(f["limit"]), d["worst_x_transition_ns"]
    return float(f["limit"])


def _cold_xtran_limit(d, family):
    """a VDDL-output family's X transition limit at its cold temperature (worst_x_transition_cold_ns: the receivers'
    limit is a sign-off-temperature figure; X's edge must end within the cold hold's quarter, as its delay), None for
    the others (their cold conditions keep the limit of every other condition)"""
    if not _vddl_output(family):
        return None
    w = d["worst_x_transition_cold_ns"].split()
    f = dict(zip(w[1::2], w[2::2]))
    assert float(w[0]) <= float(f["limit"]), d["worst_x_transition_cold_ns"]
    return float(f["limit"])


@pytest.mark.parametrize("family", FAMILIES)
def test_sizing_x_transition_and_energy_every_corner(family):
    # at every condition X's 20-80 % transition, at 5 fF and at corners::max_capacitance_pf, is within the hd
    # inputs' max_transition (corners::hd_max_transition_ns) less the extraction margin, and the energy per
    # cycle was measured at both loads
    d, result = _check(family)
    lim = _xtran_limit(d, family)
    cmax_ff = _spec("max_capacitance_pf") * 1000
    conds = {k: _fields(v) for k, v in d.items() if k.startswith("switch_")}
    assert len(conds) == _conditions(family), sorted(conds)
    cold = _cold_xtran_limit(d, family)
    _check_transitions_and_energy({k: f for k, f in conds.items() if cold is None or "_m40C_" not in k}, lim, cmax_ff)
    if cold is not None:
        _check_transitions_and_energy({k: f for k, f in conds.items() if "_m40C_" in k}, cold, cmax_ff)
    assert float(d["worst_x_transition_ns"].split()[0]) <= lim
    assert d["layout_limits_met"] == "yes"
    assert result == "PASS", result


@pytest.mark.parametrize("family", FAMILIES)
def test_sizing_slowest_input_edge(family):
    # with the slowest input edge the Liberty allows (corners::max_transition_ns, 20-80 %) at every section,
    # 27 C, both VDDL: X switches, its transitions at 5 fF and max_capacitance_pf are within the schematic limit,
    # each X edge was measured inside its breakpoint window (resolved) and the energy per cycle was measured
    d, result = _check(family)
    lim = _xtran_limit(d, family)
    assert float(d["slowslew_input_transition_ns"]) == _spec("max_transition_ns")
    cmax_ff = _spec("max_capacitance_pf") * 1000
    conds = {k: _fields(v) for k, v in d.items() if k.startswith("slowslew_") and k != "slowslew_input_transition_ns"}
    assert len(conds) == 10, sorted(conds)
    failed = sorted(k for k, v in d.items() if k in conds and not v.startswith("PASS"))
    assert not failed, f"{family} fails with the slowest input edge at {failed}"
    for k, f in conds.items():
        assert f["edges_in_window"] == "yes", k
    _check_transitions_and_energy(conds, lim, cmax_ff)
    assert float(d["worst_x_transition_slowslew_ns"].split()[0]) <= lim
    assert result == "PASS", result



def _check_transitions_and_energy(conds, lim, cmax_ff):
    """Every condition has X's rise and fall transitions within lim (ns) and an energy per cycle, at 5 fF
    and at max_capacitance_pf."""
    for k, f in conds.items():
        for load in ("5", "%g" % cmax_ff):
            for edge in ("rise", "fall"):
                x = f.get(f"xtran_{edge}_{load}fF_ns", "NA")
                assert x != "NA" and float(x) <= lim, f"{k}: X {edge} transition {x} ns at {load} fF > {lim} ns"
            e = f.get(f"energy_cycle_{load}fF_fJ", "NA")
            assert e != "NA" and float(e) > 0, f"{k}: no energy per cycle at {load} fF"

@pytest.mark.parametrize("family", FAMILIES)
def test_sizing_charge_meter_verified(family):
    # every deck's charge meter read the 10 fF reference capacitor within 0.1 %: one reading per run, at least
    # one per section and sizing temperature and one per section with the slowest edge
    d, _ = _check(family)
    w = d["meter_reference_fF"].split()
    f = dict(zip(w[1::2], w[2::2]))
    runs = _conditions(family) // len(_vddl()) + len(_sections())
    assert int(f["meter_readings"]) >= runs and int(f["meter_failures"]) == 0, d["meter_reference_fF"]


@pytest.mark.parametrize("family", FAMILIES)
def test_sizing_buffer_candidates_judged_on_transition(family):
    # simulated buffer sizings past the transition limit (e.g. a weaker drive at 1.6 ns) are never passed,
    # at least one real candidate lies past it, and the pick is one that passed (the search's lines: the committed
    # report, fresh by the hash gate)
    d = _committed(family)
    cells = [c for c in LOGIC if c.startswith(family + "_")]
    if _vddl_output(family):
        _candidates_judged_on_delay(d, cells[0])
        return
    lim = _xtran_limit(d, family)
    cands = {k: v.split() for k, v in d.items() if k.startswith("buffer_candidate_")}
    assert len(cands) >= int(cell_spec(cells[0], "sizing_buffer_candidates")), sorted(cands)
    past = 0
    for k, w in cands.items():
        f = dict(zip(w[0::2], w[1::2]))
        if float(f["worst_x_transition_ns"]) > lim:
            past += 1
            assert f["pass"] == "0", f"{k} passed with a {f['worst_x_transition_ns']} ns transition"
    assert past >= 1, "no simulated candidate past the transition limit"
    picks = [k for k in d if k.endswith("_stage_pick") or k == "drive_pick"]
    assert "first_stage_pick" in picks and "drive_pick" in picks, picks
    for key in picks:
        assert cands["buffer_candidate_" + d[key]][1] == "1", f"{key} {d[key]} did not pass"


def _candidates_judged_on_delay(d, cell):
    """a VDDL-output family (no VDDH buffer): its simulated candidates (candidate_ lines, at least the spec's
    sizing_candidates) are judged on the issue's targets less the schematic margin; one whose delay at the target
    condition lies past the schematic delay limit never passes, at least one real candidate lies past it, and both
    picks (output_stage_pick, input_stage_pick) are candidates that passed"""
    w = d["target_delay_us"].split()
    lim = float(w[w.index("schematic_limit") + 1])
    cands = {k: dict(zip(v.split()[0::2], v.split()[1::2])) for k, v in d.items() if k.startswith("candidate_")}
    assert len(cands) >= int(cell_spec(cell, "sizing_candidates")), sorted(cands)
    past = 0
    for k, f in cands.items():
        if f["delay_us"] == "NA" or float(f["delay_us"]) > lim:
            past += 1
            assert f["pass"] == "0", f"{k} passed with a delay of {f['delay_us']} us (schematic limit {lim})"
    assert past >= 1, "no simulated candidate past the delay limit"
    for key in ("output_stage_pick", "input_stage_pick"):
        assert cands["candidate_" + d[key]]["pass"] == "1", f"{key} {d[key]} did not pass"


@pytest.mark.parametrize("cell", LOGIC)
def test_committed_sizes_are_the_sweeps(cell):
    # the committed sizes file is the one the sweep of the committed report wrote (its sha256 there; make sizing's
    # reproduce.rpt compares the files themselves)
    family = cell.split("_")[0]
    d = _pass(SIZING / family / "hash.rpt", str(SIZING / family / "hash.rpt"))
    assert d["sizes_equal_run_" + cell] == "yes"


@pytest.mark.parametrize("family", FAMILIES)
def test_sizing_report_fresh(family):
    # the committed cells/<family>/sizing.rpt carries the sha256 of the sweep's inputs now (stale: make sizing)
    d = _pass(SIZING / family / "hash.rpt", str(SIZING / family / "hash.rpt"))
    assert d["inputs_fresh"] == "yes" and d["inputs_sha256"] == d["committed_inputs_sha256"]
    names = [l.split()[2] for l in (SIZING / family / "hash.rpt").read_text().splitlines() if l.startswith("input ")]
    # its own sweep and spec, the engine and what it reads, what the sweep names itself (lsclk: the Liberty set-up
    # and the VDDL chain); never another family's sweep (adding a family leaves the others' stamps fresh)
    own = [f"cells/{family}/sweep.tcl", f"cells/{family}/spec.tcl", "cells/sizing.tcl", "cells/library.tcl",
           "tech/corners.tcl", "tech/spiceinit"] + (["char/vddl_chain.sp", "char/config.tcl"] if family == "lsclk" else [])
    for f in own:
        assert f in names, f"{f} not among the hashed inputs"
    others = [n for n in names if n.startswith("cells/") and n.endswith("/sweep.tcl") and n != f"cells/{family}/sweep.tcl"]
    assert not others, f"another family's sweep hashed: {others}"
    assert any(n.startswith("PDK_ROOT/") and "models_fet" in n for n in names), "the kit's models not hashed"
    # the cell list line of cells/library.tcl is the one line hashed out (no sweep reads it)
    assert d["input_mask"].startswith("cells/library.tcl lines matching {^\\s*variable cells }"), d.get("input_mask")


@pytest.mark.parametrize("family", FAMILIES)
def test_sizing_hash_cases(family):
    # one changed byte of any input (or of the sizes) is stale, a moved time stamp is not; a report without its
    # hash lines fails
    d = _pass(SIZING / family / "hash_cases.rpt", str(SIZING / family / "hash_cases.rpt"))
    cases = {k: v for k, v in d.items() if k.startswith("case_")}
    assert all(v.startswith(("ok", "n/a")) for v in cases.values()), cases
    # n/a: an input of another family's run only (another family's sweep; the lsclk sweep's Liberty set-up)
    for k, v in cases.items():
        if v.startswith("n/a"):
            assert re.match(r"n/a \((cells/(?!%s/)\w+/sweep\.tcl|char/config\.tcl|char/vddl_chain\.sp) is not an input" % family, v), (k, v)
    for c, want in (("unchanged", "PASS"), ("touched_sweep", "PASS"), ("byte_family_sweep", "FAIL"), ("byte_sizing_engine", "FAIL"),
                    ("byte_library", "FAIL"), ("list_line_edited", "PASS"),
                    ("byte_family_spec", "FAIL"), ("byte_corners", "FAIL"), ("byte_kit_models", "FAIL"),
                    ("byte_sizes", "FAIL"), ("no_inputs_hash_line", "FAIL"), ("no_sizes_hash_line", "FAIL")):
        assert re.match(r"ok verdict %s expect %s\b" % (want, want), cases["case_" + c]), (c, cases["case_" + c])


@pytest.mark.parametrize("family", FAMILIES)
def test_sizing_check_matches_committed(family):
    # the check's figures are the full sweep's (the same decks): every verification line of the committed report,
    # the same words, each number within one unit of its last printed digit (equal on this machine); pass 2's
    # breakpoints where the sweep put them
    d = _pass(SIZING / family / "match.rpt", str(SIZING / family / "match.rpt"))
    assert int(d["lines"]) >= _conditions(family) + 10, d["lines"]
    c, _ = _check(family)
    assert c["breakpoints_from"] == "committed pass1_edges", c["breakpoints_from"]


@pytest.mark.parametrize("family", FAMILIES)
def test_sizing_match_cases(family):
    # a figure one unit of its last printed digit off passes, two units fail; a flipped verdict word, a missing line
    # or field fail
    d = _pass(SIZING / family / "match_cases.rpt", str(SIZING / family / "match_cases.rpt"))
    cases = {k: v for k, v in d.items() if k.startswith("case_")}
    assert len(cases) >= 10 and all(v.startswith("ok") for v in cases.values()), cases
    for c, want in (("unchanged", "PASS"), ("switch_last_digit_up", "PASS"), ("switch_two_digits_up", "FAIL"),
                    ("switch_verdict_flipped", "FAIL"), ("slowslew_line_missing", "FAIL")):
        assert cases["case_" + c].endswith("expect " + want), c


@pytest.mark.parametrize("cell", LOGIC)
def test_hand_cdl_equals_sizes(cell):
    d = _pass(SIZING / cell / "cdl.rpt", str(SIZING / cell / "cdl.rpt"))
    assert d["cdl_equals_sizes"] == "yes"


@pytest.mark.parametrize("cell", LOGIC)
def test_sizes_gate_cases(cell):
    # one 5 nm step (w, l), nf +1, a swapped flavour or net must fail both gates; the unchanged copy passes
    d = _pass(SIZING / cell / "cases.rpt", str(SIZING / cell / "cases.rpt"))
    cases = {k: v for k, v in d.items() if k.startswith("case_")}
    assert len(cases) >= 9 and all(v.startswith("ok") for v in cases.values()), cases
    assert any(v.endswith("expect PASS") for v in cases.values())
    assert any(v.endswith("expect FAIL") for v in cases.values())


@pytest.mark.parametrize("family", FAMILIES)
def test_switch_judge_cases(family):
    # X swing thresholds (20/80 % of VDDH), the delay limit and X's transition limit (hd max_transition less
    # the extraction margin), for the 1 us and the slowest input edge: just inside passes, just past fails
    # (a 1.6 ns transition fails, and so does 1.0 ns: inside the hd limit, past the schematic one)
    # (a VDDL-output family: its receivers' limit instead of the hd one, its cold judge, the VDDH-off judge and the
    # issue's targets with their schematic margins)
    d = _pass(SIZING / family / "switch_cases.rpt", str(SIZING / family / "switch_cases.rpt"))
    cases = {k: v for k, v in d.items() if k.startswith("case_")}
    assert len(cases) >= 20 and all(v.startswith("ok") for v in cases.values()), cases
    common = ("xtran_rise_just_inside", "xtran_rise_just_past", "xtran_fall_just_inside", "xtran_fall_just_past",
              "slow_nominal", "slow_xtran_rise_just_inside", "slow_xtran_rise_just_past", "slow_xtran_fall_just_past")
    own = (("xtran_rise_past_receiver_limit", "xtran_rise_inside_receiver_past_schematic", "cold_delay_just_inside",
            "cold_delay_just_past", "cold_xtran_just_inside", "cold_xtran_just_past", "off_x_just_inside", "off_x_just_past",
            "off_i_just_inside", "off_i_just_past", "target_delay_us_just_inside", "target_delay_us_just_past",
            "target_dcd_us_just_past", "target_static_pA_just_past", "target_cin_fF_just_past")
           if _vddl_output(family) else ("xtran_rise_1p6ns", "xtran_rise_inside_hd_past_schematic", "slow_unresolved_282ns"))
    for c in common + own:
        assert "case_" + c in cases, c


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
