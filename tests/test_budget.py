# ----------------------------------------------------------------------
# test_budget.py            stage costs, two-tone choice and projection
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

from yanbal import budget, calibrate

CASES = Path(__file__).parent / "cases" / "budget"


# ----------------------------------------------------------------------
# Decks and counts
# ----------------------------------------------------------------------

def test_solver_takes_the_klu_line_out():
    deck = "title\nR1 a 0 1k\n.options klu\n.control\nop\n.endc\n.end\n"
    assert budget.solver(deck, True) == deck
    assert ".options klu" not in budget.solver(deck, False)


def test_solver_refuses_a_deck_without_klu():
    with pytest.raises(budget.BudgetError, match="no KLU"):
        budget.solver("title\nR1 a 0 1k\n.end\n", False)


def test_equations_of_ngspice_counts():
    assert budget.equations("Circuit Equations = 3672\nTransient timepoints = 0\n") == 3672


@pytest.mark.parametrize("text", ["", "Circuit Equations = many\n"])
def test_equations_missing_or_garbled_fail(text):
    with pytest.raises(budget.BudgetError, match="equations"):
        budget.equations(text)


def test_cpu_of_counts_a_child_once():
    # a child that burns CPU and reports its own, the second measurement
    burn = ("import time; started = time.process_time(); sum(range(6_000_000));"
            "print(time.process_time() - started)")
    import subprocess
    cpu, run = budget.cpu_of(lambda: subprocess.run([sys.executable, "-c", burn],
                                                    capture_output=True, text=True, check=True))
    own = float(run.stdout)
    assert own > 0.05
    assert own <= cpu <= own + 0.5


def test_top_pins_of_the_block():
    assert budget.top_pins((CASES / "top_level.spice").read_text()) == 6


def test_top_pins_without_the_block_fail():
    with pytest.raises(budget.BudgetError, match="no subcircuit lna"):
        budget.top_pins(".subckt inner A B\nR1 A B 1k\n.ends\n")


# ----------------------------------------------------------------------
# Growth with the equations
# ----------------------------------------------------------------------

def test_exponent_of_a_known_growth_in_both_orders():
    assert budget.exponent(1.0, 1000, 2.0, 4000) == pytest.approx(0.5)
    assert budget.exponent(2.0, 4000, 1.0, 1000) == pytest.approx(0.5)
    assert budget.exponent(2.0, 1000, 1.0, 4000) == pytest.approx(-0.5)


@pytest.mark.parametrize("values", [(0.0, 1000, 1.0, 2000), (1.0, 1000, 1.0, 1000),
                                    (1.0, 0, 2.0, 2000)])
def test_exponent_refuses_what_gives_no_growth(values):
    with pytest.raises(budget.BudgetError):
        budget.exponent(*values)


# ----------------------------------------------------------------------
# CI stage lines
# ----------------------------------------------------------------------

def test_ci_stages_read_wall_and_cpu():
    found = budget.ci_stages((CASES / "ci_run.txt").read_text())
    assert found["test"] == {"wall_s": 318.0, "cpu_s": 310.0}
    assert found["signoff primitives"] == {"cpu_s": 450.0}
    assert found["signoff lna"] == {"cpu_s": 1000.0}


@pytest.mark.parametrize("old, new, message", [
    ("=== stage test took 318 s", "=== stage test took about 318 s", "reads"),
    ("=== signoff lna CPU 900.000 s user, 100.000 s system", "=== signoff lna CPU 900 s", "reads"),
    ("=== stage test took 318 s\n", "", "of test"),
    ("=== signoff lna CPU 900.000 s user, 100.000 s system\n", "", "signoff lna"),
])
def test_ci_stages_garbled_or_missing_fail(old, new, message):
    text = (CASES / "ci_run.txt").read_text()
    assert old in text
    with pytest.raises(budget.BudgetError, match=message):
        budget.ci_stages(text.replace(old, new))


# ----------------------------------------------------------------------
# Two-tone choice
# ----------------------------------------------------------------------

TONES = calibrate.Tones(10e-12, 1e-4, 10e-9)


def tone(name: str, iip3: float, cpu: float, height: float = 40.0,
         slope: float = 3.0) -> budget.ToneRun:
    return budget.ToneRun(name, TONES, True, iip3, slope, height, (cpu / 2, cpu / 2))


REFERENCE = tone("reference", 5.0, 1000.0)


def test_tone_met_just_either_side_of_each_bound():
    assert budget.tone_met(tone("a", 5.5, 1.0), REFERENCE)
    assert not budget.tone_met(tone("a", 5.51, 1.0), REFERENCE)
    assert not budget.tone_met(tone("a", 4.49, 1.0), REFERENCE)
    assert budget.tone_met(tone("a", 5.0, 1.0, height=20.0), REFERENCE)
    assert not budget.tone_met(tone("a", 5.0, 1.0, height=19.99), REFERENCE)
    assert not budget.tone_met(tone("a", 5.0, 1.0, slope=3.31), REFERENCE)
    assert not budget.tone_met(tone("a", 5.0, 1.0, slope=2.69), REFERENCE)


def test_a_failed_setting_is_never_met():
    failed = budget.ToneRun("failed", TONES, True, 5.0, 3.0, 40.0, (1.0,), "ngspice failed")
    assert not budget.tone_met(failed, REFERENCE)
    assert not budget.tone_met(tone("a", 5.0, 1.0), failed)


def test_chosen_tones_is_the_cheapest_met_in_both_orders():
    runs = [tone("cheap_off", 5.6, 10.0), tone("cheap", 5.2, 20.0), tone("dear", 5.0, 30.0)]
    for ordered in (runs, runs[::-1]):
        assert budget.chosen_tones([REFERENCE, *ordered]).name == "cheap"


@pytest.mark.parametrize("runs, message", [
    ([tone("a", 5.0, 1.0)], "no reference"),
    ([REFERENCE, tone("a", 6.0, 1.0)], "no two-tone setting"),
    ([tone("reference", 5.0, 1.0, height=10.0), tone("a", 5.0, 1.0)], "reference run itself"),
])
def test_chosen_tones_fails_without_a_met_setting(runs, message):
    with pytest.raises(budget.BudgetError, match=message):
        budget.chosen_tones(runs)


# ----------------------------------------------------------------------
# Short form and projection
# ----------------------------------------------------------------------

COST = {"search": 1.0, "python": 0.5, "ac": 0.3, "s11": 0.3, "noise": 0.3, "window": 10.0,
        "fault": 4.0}


def test_short_form_counts_its_runs_from_the_locked_file():
    items = {item.name: item for item in budget.short_form_items(COST)}
    assert [item.runs for item in items.values()] == [9, 3, 3, 80, 1]
    # 9 x 1.8 + 3 x 1.5 + 3 x 21.5 + 80 x 1.5 + 4
    assert sum(item.cpu_s for item in items.values()) == pytest.approx(209.2)


def stages_found() -> dict:
    def row(name, cpu):
        return {"name": name, "solver": "klu", "cpu_s": cpu, "points": 0, "note": ""}
    extracted = [row(budget.CODE_STAGE, 0.4), row(budget.SEARCH_STAGE, 1.0),
                 row(budget.WINDOW_STAGE, 10.0), row(budget.FAULT_STAGE, 4.0)]
    extracted += [row(f"{bench} bench run", 0.3) for bench in calibrate.MEASURED]
    return {"equations": {"schematic": 1000, "extracted": 4000}, "python_s": 0.5,
            "stages": {"schematic": [row(budget.CODE_STAGE, 0.2)], "extracted": extracted}}


def test_projection_against_a_hand_calculation():
    ci = budget.ci_stages((CASES / "ci_run.txt").read_text())
    found = budget.projection(stages_found(), ci, pins=400)
    assert found["alpha"] == pytest.approx(0.5)
    layout = found["views"]["layout"]
    assert layout["equations"] == 4000 + 3 * 400
    growth = 5200 / 4000
    # 96 runs' Python starts stay, the rest grows
    lna_s = 96 * 0.5 + (209.2 - 96 * 0.5) * growth
    assert layout["lna_s"] == pytest.approx(lna_s)
    signoff_s = 450.0 + lna_s + 450.0
    # install wall, test CPU, rules and pending wall, sign-off on two cores
    assert layout["wall_s"] == pytest.approx(5.0 + 310.0 + 1.0 + 0.0 + signoff_s / 2)
    assert found["views"]["extracted parts"]["lna_s"] == pytest.approx(209.2)


def test_projection_fails_on_a_missing_stage():
    found = stages_found()
    found["stages"]["extracted"] = found["stages"]["extracted"][1:]
    ci = budget.ci_stages((CASES / "ci_run.txt").read_text())
    with pytest.raises(budget.BudgetError, match="0 rows"):
        budget.projection(found, ci, pins=400)


# ----------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------

def run_record() -> dict:
    return {"command": "python -m yanbal.budget stages", "date": "2026-12-23 12:00 UTC",
            "commit": "abc1234", "cores": 8, "load_before": 0.1, "load_after": 1.0}


def test_document_names_its_runs_and_the_chosen_setting():
    found = stages_found() | run_record() | {"caught": 0, "agreement": [
        {"corner": "tt", "seed": None, "searched": [7, 5], "best": [7, 5], "agrees": True,
         "points": 20, "searched_j": 0.12, "best_j": 0.12}]}
    for row in list(found["stages"]["extracted"]):
        found["stages"]["extracted"].append(row | {"solver": "default", "cpu_s": 2 * row["cpu_s"]})
    found["stages"]["extracted"].append({"name": "model load with mismatch", "solver": "klu",
                                         "cpu_s": 3.0, "points": 0, "note": ""})
    runs = [tone("reference", 5.0, 1000.0), tone("cheap", 5.2, 20.0),
            budget.ToneRun("broken", TONES, True, float("nan"), float("nan"), float("nan"), (),
                           "ngspice failed")]
    tones = run_record() | {"codes": [7, 5], "runs": [
        {**run.__dict__, "tones": run.tones.__dict__, "cpu_s": list(run.cpu_s)} for run in runs]}
    ci = budget.ci_stages((CASES / "ci_run.txt").read_text())
    text = budget.document(tones, found, ci, ("2026-12-23", "abc1234"))
    assert "``python -m yanbal.budget stages``" in text
    assert "The cheapest met setting is ``cheap``" in text
    assert "failed: ngspice failed" in text
    assert "trim_reach_ok = 0" in text
