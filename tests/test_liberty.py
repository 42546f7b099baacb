"""Liberty views of the cells (thin: make targets + their reports; char/lib.mk says what each report holds).
Characterization of the extracted netlists at every Liberty corner of tech/corners.tcl (the logic cells), the
content of each regenerated Liberty (a well tap: area and pg_pins only), committed views/*.lib against
regenerated (1 % or 0.5 ps) and the perturbed cases."""
import subprocess

import pytest

from conftest import BUILD, CASES, CELLS, TOP, built, case_rows, cell_spec

TYPES = ["delay", "transition", "capacitance", "power", "leakage"]


def pin_of(cell, role):
    """The cell's pin of a role (its spec's roles: pin role pin role ...)."""
    r = cell_spec(cell, "roles").split()
    return next(p for p, rl in zip(r[0::2], r[1::2]) if rl == role)


def library_subset(which):
    """A subset of the library list (cells/library.tcl logic | taps)."""
    r = subprocess.run(["tclsh", str(TOP / "cells" / "library.tcl"), which], capture_output=True, text=True, check=True)
    return r.stdout.split()


LOGIC = library_subset("logic")   # the cells with logic: characterized, with arcs
TAPS = library_subset("taps")     # the well taps: no logic, nothing to characterize


def corners():
    r = subprocess.run(["tclsh", str(TOP / "char/config.tcl"), "corners"], capture_output=True, text=True)
    return r.stdout.split() or ["no-corners-in-tech/corners.tcl"]


@pytest.mark.parametrize("corner", corners())
@pytest.mark.parametrize("cell", LOGIC)
def test_characterization(cell, corner):
    """Every measurement exists, the charge meter reads its 10 fF reference, outputs reach the rails,
    one output crossing per edge, leakage and the input's charge settled."""
    rpt = BUILD / "char" / cell / corner / "char.rpt"
    d, result = built(rpt)
    assert result == "PASS", result
    assert d["netlist"].endswith(f"build/signoff/ext/{cell}.spice"), f"characterized {d['netlist']}, not the extracted netlist"
    for r in d["cref_read_ff"].split(","):
        assert abs(float(r) - 10.0) <= 0.01, d["cref_read_ff"]
    assert float(d["cap_A_rise_pf"]) > 0 and float(d["cap_A_fall_pf"]) > 0
    # the pin capacitance is a settled edge's charge (cap_r.out, cap_f.out): under 0.2 % of it moved over the hold's second half
    assert all(float(r) <= 0.002 for r in d["cap_A_settle_rel"].split(",")), d["cap_A_settle_rel"]
    assert float(d["leak_A0_nw"]) > 0 and float(d["leak_A1_nw"]) > 0


def test_characterization_cases():
    """Edited copies of the ngspice outputs: a rail 1.1 % short, a second or opposite output crossing, the
    charge meter 0.11 % off, leakage still moving 0.6 %, a missing measure or an ngspice warning fail the
    reader; 0.9 % / 0.09 % / 0.4 % pass."""
    rpt = BUILD / "char" / "readcases" / "cases.rpt"
    _, result = built(rpt)
    assert result == "PASS", result
    rows = case_rows(rpt)
    assert all(r[2] == r[3] for r in rows), rows
    assert sum(r[2] == "PASS" for r in rows) >= 8 and sum(r[2] == "FAIL" for r in rows) >= 12
    assert len({r[0] for r in rows}) == len(corners())


@pytest.mark.parametrize("corner", corners())
@pytest.mark.parametrize("cell", CELLS)
def test_liberty_content(cell, corner):
    """Level-shifter attributes, pg pins, thresholds/units/limits from tech/corners.tcl, device speeds named;
    std_cell_main_rail on the pg_pin on the row's rail only; a differential cell's contention_condition."""
    rpt = BUILD / "char" / f"libcheck_{corner}.rpt"
    d, result = built(rpt)
    assert result == "PASS", result
    assert set(d["cells"].split(",")) == set(CELLS)
    if cell in TAPS:
        # a well tap: its area and its pg_pins (no signal pin, no timing, no power figure: the gate fails any)
        assert float(d[f"{cell}_area"]) > 0
        pins = d[f"{cell}_pg_pins"].split(",")
        assert set(pins[0::2]) == set(cell_spec(cell, "pins").split()), pins
        return
    a, x = pin_of(cell, "input"), pin_of(cell, "output")
    lstype = cell_spec(cell, "level_shifter")
    if lstype != "none":
        assert d[f"{cell}_is_level_shifter"] == "true" and d[f"{cell}_level_shifter_type"] == lstype
        level = dict(zip(*[iter(cell_spec(cell, "input_level").split())] * 2))[a]
        assert d[f"{cell}_{a}_input_signal_level"] == level and d[f"{cell}_{a}_related_power_pin"] == level
        main = pin_of(cell, "vddh")
        assert d[f"{cell}_main_rail"] == main and d[f"{cell}_pg_pin_{main}_std_cell_main_rail"] == "true"
        for p in cell_spec(cell, "pins").split():
            if p != main and f"{cell}_pg_pin_{p}_std_cell_main_rail" in d:
                assert d[f"{cell}_pg_pin_{p}_std_cell_main_rail"] == ""
    if cell_spec(cell, "differential") == "1":
        assert d[f"{cell}_contention_condition"], "no contention_condition on a differential cell"
    else:
        assert f"{cell}_contention_condition" not in d
    roles = dict(zip(*[iter(cell_spec(cell, "roles").split())] * 2))
    # body pins as the kit writes them: pg_type nwell / pwell on the device layer
    for p, r in roles.items():
        if r in ("nwell", "pwell"):
            assert d[f"{cell}_pg_pin_{p}"] == r and d[f"{cell}_pg_pin_{p}_physical_connection"] == "device_layer"
    # an input from the 1.8 V domain has the hd slew axis (top = the hd inputs' max_transition, 1.5 ns)
    if roles[dict(zip(*[iter(cell_spec(cell, "input_level").split())] * 2))[a]] == "vddh":
        assert float(d[f"{cell}_slew_axis_ns"].split(",")[-1]) == 1.5


def test_committed_liberty_equals_regenerated():
    rpt = BUILD / "char" / "libcmp.rpt"
    _, result = built(rpt)
    assert result == "PASS", result


def test_liberty_gate_cases():
    """+-1.1 % fails and +-0.9 % passes for every entry type; the 0.5 ps floor likewise (+-0.6 / +-0.4 ps)."""
    rpt = BUILD / "char" / "libcases" / "cases.rpt"
    _, result = built(rpt)
    assert result == "PASS", result
    rows = case_rows(rpt)
    seen = {(r[1], r[3], r[4]) for r in rows}
    for t in TYPES:
        for case, want in ((f"{t}_p1.1", "FAIL"), (f"{t}_m1.1", "FAIL"), (f"{t}_p0.9", "PASS"), (f"{t}_m0.9", "PASS")):
            assert (case, want, want) in seen, f"case {case} missing or not {want}"
    for r in rows:
        assert r[3] == r[4], r
    # every Liberty corner was perturbed
    assert len({r[0] for r in rows}) == len(corners())
    assert (CASES / "liberty_perturb.tsv").exists()


def test_liberty_content_cases():
    """Each edited copy (an attribute removed, wrong or added) fails the content gate; the unedited copy
    passes. std_cell_main_rail removed, false or also on the input supply fails; a differential cell's
    contention_condition removed, halved, inverted or doubled fails, the same condition as an XOR passes."""
    rpt = BUILD / "char" / "libcheck_cases" / "cases.rpt"
    _, result = built(rpt)
    assert result == "PASS", result
    rows = case_rows(rpt)
    assert all(r[2] == r[3] for r in rows), rows
    assert sum(r[2] == "PASS" for r in rows) >= 1 and sum(r[2] == "FAIL" for r in rows) >= 10
    got = {(r[0], r[1]): r[3] for r in rows}
    for corner in corners():
        lib = f"relay_shift__{corner}"
        for cell in LOGIC:
            if cell_spec(cell, "level_shifter") != "none":
                for case in ("no_main_rail", "main_rail_false", "main_rail_on_other_supply", "type_swapped",
                             "in_related_out_supply", "out_related_in_supply", "no_power_down_function",
                             "pdf_no_ground", "pdf_main_and_output_only"):
                    assert got.get((lib, f"{case}@{cell}")) == "FAIL", (lib, case, cell)
            if cell_spec(cell, "differential") == "1":
                for case in ("no_contention", "contention_half", "contention_inverted", "contention_added"):
                    assert got.get((lib, f"{case}@{cell}")) == "FAIL", (lib, case, cell)
                assert got.get((lib, f"contention_as_xor@{cell}")) == "PASS", (lib, cell)
            if "nwell" in cell_spec(cell, "roles").split():
                for case in ("no_nwell_pg_type", "nwell_as_pwell", "nwell_no_device_layer", "no_related_bias_pin"):
                    assert got.get((lib, f"{case}@{cell}")) == "FAIL", (lib, case, cell)
        for cell in TAPS:
            for case in ("tap_no_area", "tap_vddl_as_ground", "tap_leakage_added"):
                assert got.get((lib, f"{case}@{cell}")) == "FAIL", (lib, case, cell)
            assert got.get((lib, f"tap_unedited@{cell}")) == "PASS", (lib, cell)
        assert got.get((lib, "unedited")) == "PASS"
