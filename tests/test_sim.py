"""Sign-off simulation of the extracted lsup_1 (signoff/sim.mk): driven by the 20-inverter VDDL chain,
tt/ss x VDDL 0.5/0.3 V x 27/50 C in one ngspice session; X follows the Verilog model and swings past
both Liberty slew thresholds. The checker's gate cases and the feedback-cut damage must behave."""
from conftest import BUILD, make, report


def test_signoff_sim_every_condition():
    make("signoff-sim")
    d, result = report("signoff/sim/lsup_1.rpt")
    conds = [k[:-len(".result")] for k in d if k.endswith(".result")]
    assert len(conds) == 8, f"expected 8 conditions, got {conds}"
    for c in conds:
        # every condition names its device speeds, not only its section
        assert "nfet" in d[c + ".corner"] and "pfet" in d[c + ".corner"], d[c + ".corner"]
    failed = {c: d[c + ".result"] for c in conds if not d[c + ".result"].startswith("PASS")}
    assert result.startswith("PASS"), f"sign-off sim: {failed}"


def test_signoff_sim_gate_cases():
    make("sim-cases")
    _, result = report("signoff/sim/cases/cases.rpt")
    text = (BUILD / "signoff/sim/cases/cases.rpt").read_text()
    wrong = [l for l in text.splitlines() if l.endswith("WRONG")]
    assert result.startswith("PASS"), "\n".join(wrong)


def test_feedback_cut_fails_signoff_sim():
    make("sim-damage")
    d, result = report("signoff/sim/damage.rpt")
    assert result.startswith("PASS"), f"damaged copy (feedback node cut) not caught: {result}"
