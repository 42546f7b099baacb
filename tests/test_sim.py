"""Sign-off simulation of every listed cell, extracted (signoff/sim.mk): driven by the 20-inverter VDDL chain,
tt/ss x VDDL 0.5/0.3 V x 27/50 C in one ngspice session; X follows the Verilog model and swings past both
Liberty slew thresholds; delays, DCD, Cin and the kickback into A are reported at every condition. The
checker's gate cases, the kickback reference and cases, and the feedback-cut damage must behave."""
import re

import pytest

from conftest import BUILD, CELLS, cell_spec, make, report

NUM = r"-?[0-9.]+(?:e[-+]?\d+)?"
FEEDBACK_CELLS = [c for c in CELLS if "feedback_cut" in cell_spec(c, "damages").split()]


@pytest.mark.parametrize("cell", CELLS)
def test_signoff_sim_every_condition(cell):
    make("signoff-sim")
    d, result = report(f"signoff/sim/{cell}.rpt")
    conds = [k[:-len(".result")] for k in d if k.endswith(".result")]
    assert len(conds) == 8, f"expected 8 conditions, got {conds}"
    for c in conds:
        # every condition names its device speeds, not only its section
        assert "nfet" in d[c + ".corner"] and "pfet" in d[c + ".corner"], d[c + ".corner"]
    failed = {c: d[c + ".result"] for c in conds if not d[c + ".result"].startswith("PASS")}
    assert result.startswith("PASS"), f"sign-off sim: {failed}"


@pytest.mark.parametrize("cell", CELLS)
def test_signoff_sim_reports_kickback_and_dcd(cell):
    """Every condition reports A's kickback for rise and fall (mV, % of VDDL, recross yes/no) and the DCD."""
    make("signoff-sim")
    d, _ = report(f"signoff/sim/{cell}.rpt")
    conds = [k[:-len(".result")] for k in d if k.endswith(".result")]
    for c in conds:
        for e in ("rise", "fall"):
            m = re.fullmatch(rf"({NUM}) mV ({NUM}) % recross (yes|no)", d.get(f"{c}.kickback_{e}", ""))
            assert m, (c, e, d.get(f"{c}.kickback_{e}"))
            vddl = float(re.search(r"VDDL (\S+) V", d[c + ".corner"]).group(1))
            assert abs(float(m.group(1)) / 1e3 / vddl * 100 - float(m.group(2))) <= 0.01 * float(m.group(2)) + 1e-3
        m = re.match(rf"({NUM}) ns", d.get(f"{c}.dcd", ""))
        assert m, (c, d.get(f"{c}.dcd"))
        tr, tf = (float(d[f"{c}.tpd_{e}"].split()[0]) for e in ("rise", "fall"))
        assert abs(float(m.group(1)) - abs(tr - tf)) <= 1e-3 * max(tr, tf) + 1e-3


def test_signoff_sim_gate_cases():
    make("sim-cases")
    _, result = report("signoff/sim/cases/cases.rpt")
    text = (BUILD / "signoff/sim/cases/cases.rpt").read_text()
    wrong = [l for l in text.splitlines() if l.endswith("WRONG")]
    assert result.startswith("PASS"), "\n".join(wrong)


def test_kickback_reference():
    """The chain's own edge with no cell behind it (and with a plain capacitor) shows no reversal."""
    make("sim-kickback-ref")
    d, result = report("signoff/sim/kickback/ref.rpt")
    assert result.startswith("PASS"), [f"{k} {v}" for k, v in d.items() if v.endswith("FAIL")]
    assert len([k for k in d if ".ref_a_" in k]) == 16 and len([k for k in d if ".ref_a2_" in k]) == 16, d


def test_kickback_measurement_cases():
    make("sim-kickback-ref")
    text = (BUILD / "signoff/sim/kickback/cases.rpt").read_text()
    wrong = [l for l in text.splitlines() if "WRONG" in l]
    _, result = report("signoff/sim/kickback/cases.rpt")
    assert result.startswith("PASS"), "\n".join(wrong)


@pytest.mark.parametrize("cell", FEEDBACK_CELLS)
def test_feedback_cut_fails_signoff_sim(cell):
    make("sim-damage")
    d, result = report(f"signoff/sim/damage/{cell}.rpt")
    assert result.startswith("PASS"), f"{cell}: damaged copy (feedback node cut) not caught: {result}"
