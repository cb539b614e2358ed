# ----------------------------------------------------------------------
# test_calibrate.py         LNA bench commands and their inputs
# ----------------------------------------------------------------------

import dataclasses
import math
import re
from pathlib import Path

import numpy
import pytest

from yanbal import build, calibrate, lna, measure, spice

FIXTURES = Path(__file__).parent / "fixtures" / "calibrate"
NETLIST = build.ROOT / "netlists" / "lna.spice"


@pytest.fixture
def environment(tmp_path) -> dict[str, str]:
    chosen = calibrate.standalone("tt", NETLIST.read_text(), tmp_path)
    found = {"SIGNOFF_CORNER": chosen.corner, "SIGNOFF_DIR": str(chosen.folder),
             "SIGNOFF_HEADER": str(chosen.header), "SIGNOFF_NETLIST": str(chosen.netlist),
             "SIGNOFF_TEMP": repr(chosen.temp_c)}
    found.update({f"SIGNOFF_{name.upper()}": repr(value) for name, value in chosen.params.items()})
    return found


# ----------------------------------------------------------------------
# Setting from signoff
# ----------------------------------------------------------------------

def test_setting_reads_the_corner_parameters(environment):
    found = calibrate.setting(environment)
    assert found.param("fop") == 2.4e9 and found.param("rsrc") == 50.0
    assert found.param("cload") == pytest.approx(100e-15)


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_FOP", "SIGNOFF_CLOAD",
                                  "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_IIP3_PIN_DBM"])
def test_setting_fails_on_a_missing_variable(environment, name):
    del environment[name]
    with pytest.raises(calibrate.BenchError, match=name):
        calibrate.setting(environment)


@pytest.mark.parametrize("name, value", [("SIGNOFF_RSRC", "fifty"), ("SIGNOFF_RSRC", "-50"),
                                         ("SIGNOFF_CLOAD", "nan"), ("SIGNOFF_FOP", "0"),
                                         ("SIGNOFF_TEMP", "hot"), ("SIGNOFF_IIP3_PIN_DBM", "inf")])
def test_setting_fails_on_a_garbled_parameter(environment, name, value):
    environment[name] = value
    with pytest.raises(calibrate.BenchError, match=name):
        calibrate.setting(environment)


def test_setting_fails_on_a_band_upside_down(environment):
    environment["SIGNOFF_FMIN"], environment["SIGNOFF_FMAX"] = "2.5e9", "0.5e9"
    with pytest.raises(calibrate.BenchError, match="fmin"):
        calibrate.setting(environment)


def test_setting_fails_with_fop_just_past_the_band(environment):
    environment["SIGNOFF_FOP"] = "2.5000001e9"
    with pytest.raises(calibrate.BenchError, match="fop"):
        calibrate.setting(environment)
    environment["SIGNOFF_FOP"] = "2.5e9"
    assert calibrate.setting(environment).param("fop") == 2.5e9


def test_setting_fails_on_a_missing_netlist(environment, tmp_path):
    environment["SIGNOFF_NETLIST"] = str(tmp_path / "nosuchfile.spice")
    with pytest.raises(calibrate.BenchError, match="netlist"):
        calibrate.setting(environment)


# ----------------------------------------------------------------------
# Grid and decks
# ----------------------------------------------------------------------

def test_band_points_of_whole_steps():
    assert calibrate.band_points(0.5e9, 2.5e9) == 21
    assert calibrate.band_points(0.5e9, 0.6e9) == 2


@pytest.mark.parametrize("fmax", [2.55e9, 0.5e9, 0.4e9])
def test_band_points_refuse_a_band_off_the_grid(fmax):
    with pytest.raises(calibrate.BenchError):
        calibrate.band_points(0.5e9, fmax)


def test_deck_sets_the_default_codes(environment):
    text = calibrate.deck("ac", calibrate.setting(environment))
    assert "Vdac3   dac3   0      dc {vdd}" in text
    assert "Vdac0   dac0   0      dc 0" in text
    assert "Vptrim2 ptrim2 0      dc {vdd}" in text
    assert "Vptrim0 ptrim0 0      dc 0" in text


def test_deck_takes_the_frequencies_from_the_corner(environment):
    environment["SIGNOFF_FOP"] = "1.5e9"
    text = calibrate.deck("noise", calibrate.setting(environment))
    assert "ac lin 1 1500000000.0 1500000000.0" in text
    assert "2.4e9" not in text and "2400000000" not in text


@pytest.mark.parametrize("codes", [(16, 4), (-1, 4), (8, 8)])
def test_deck_refuses_a_code_past_its_bits(environment, codes):
    with pytest.raises(calibrate.BenchError):
        calibrate.deck("ac", calibrate.setting(environment), *codes)


def test_deck_refuses_an_unknown_bench(environment):
    with pytest.raises(calibrate.BenchError, match="iip3"):
        calibrate.deck("iip3", calibrate.setting(environment))


def test_lines_print_every_value_of_a_list():
    assert calibrate.lines({"s11_db": [-12.0, -11.5], "nf_db": 4.25}) == [
        "s11_db = -12", "s11_db = -11.5", "nf_db = 4.25"]


def test_gated_fingers_of_schematic_and_extracted_views():
    text = NETLIST.read_text()
    found = calibrate.gated(text, lna.Lna().parts()["cs_replica"].cell)
    assert found == [f"xm{index}" for index in range(1, 7)]
    extracted = (FIXTURES / "replica_extracted.spice").read_text()
    assert calibrate.gated(extracted, "yanbal_nfet_w1p5_l0p15_f6_d1") == [
        "x0", "x1", "x3", "x5", "x6", "x7"]
    with pytest.raises(calibrate.BenchError):
        calibrate.gated(text, "nosuchcell")


# ----------------------------------------------------------------------
# Benches on the schematic
# ----------------------------------------------------------------------

@pytest.mark.parametrize("bench", calibrate.MEASURED)
def test_bench_prints_finite_figures(environment, bench):
    found = calibrate.simulate(bench, calibrate.setting(environment))
    values = [value for entry in found.values()
              for value in (entry if isinstance(entry, list) else [entry])]
    assert values and all(math.isfinite(value) for value in values)


def test_s11_judges_every_point_of_the_band(environment):
    found = calibrate.simulate("s11", calibrate.setting(environment))
    assert len(found["s11_db"]) == 21
    assert found["s11_worst_db"] == max(found["s11_db"])


def test_bench_gain_against_its_own_table(environment):
    chosen = calibrate.setting(environment)
    found = calibrate.simulate("ac", chosen)
    table = measure.read_table(chosen.folder / "ac" / "ac.txt", ["v(outp)", "v(outn)"])
    outp, outn = table["v(outp)"][0], table["v(outn)"][0]
    assert found["gain_diff_db"] == pytest.approx(20 * math.log10(abs(outp - outn) / 0.5))


def test_bench_fails_on_a_truncated_table(environment, monkeypatch):
    real = spice.run

    def truncated(deck, folder, name="deck", timeout_s=600):
        output = real(deck, folder, name, timeout_s)
        path = Path(folder) / f"{name}.txt"
        path.write_text("\n".join(path.read_text().splitlines()[:5]) + "\n")
        return output

    monkeypatch.setattr(spice, "run", truncated)
    with pytest.raises(measure.MeasureError, match="s11.txt"):
        calibrate.simulate("s11", calibrate.setting(environment))


def test_bench_fails_on_a_garbled_supply(environment, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *args, **values: "supply_ma = garbled\n")
    with pytest.raises(spice.SpiceError, match="supply_ma"):
        calibrate.simulate("ac", calibrate.setting(environment))


def test_bench_fails_when_ngspice_prints_nothing(environment, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *args, **values: "")
    with pytest.raises(spice.SpiceError, match="supply_ma"):
        calibrate.simulate("noise", calibrate.setting(environment))


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_command_refuses_an_unknown_bench(capsys):
    assert calibrate.main(["nokit"]) == 2
    assert calibrate.main([]) == 2


def test_command_fails_without_signoff_variables(monkeypatch, capsys):
    for name in list(calibrate.os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    assert calibrate.main(["ac"]) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


def test_command_prints_name_value_lines(environment, monkeypatch, capsys):
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    assert calibrate.main(["noise"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"dac_code", "ptrim_code", "nf_db"}
    assert math.isfinite(float(printed["nf_db"]))


# ----------------------------------------------------------------------
# Code choice
# ----------------------------------------------------------------------

GIMB, PIMB = 0.5, 4.0


def both_orders(table: dict) -> list[dict]:
    return [dict(table), dict(reversed(list(table.items())))]


# table, code kept
CHOICES = {
    "least_j":         ({(1, 4): (0.2, 1.0), (2, 4): (0.3, 0.5)}, (1, 4)),
    # J 1.10 failing both against J 1.20 failing one
    "fewer_failed":    ({(3, 4): (0.55, 4.2), (9, 4): (0.60, 1.0)}, (9, 4)),
    "near_tie":        ({(5, 4): (0.15, 0.5), (4, 4): (0.15025, 0.5)}, (4, 4)),
    "lower_trim":      ({(6, 5): (0.1, 0.4), (6, 3): (0.1, 0.4)}, (6, 3)),
    # J 0.3000, 0.3008, 0.3016: all three tie
    "chain":           ({(9, 4): (0.15, 0.1), (8, 4): (0.1504, 0.1), (7, 4): (0.1508, 0.1)}, (7, 4)),
    # J 0.010, 0.060, 0.084 along the valley: the lowest DAC code wins
    "valley":          ({(15, 6): (0.005, 0.04), (11, 5): (0.03, 0.2), (8, 3): (0.042, 0.33)},
                        (8, 3)),
    # J 0.20 against 0.31, past the tie
    "past_the_tie":    ({(9, 4): (0.1, 0.8), (8, 4): (0.155, 0.8)}, (9, 4)),
    # J 0.20 against 0.30, just inside it
    "at_the_tie":      ({(9, 4): (0.1, 0.8), (8, 4): (0.1499, 0.8)}, (8, 4)),
}
@pytest.mark.parametrize("case", sorted(CHOICES))
def test_choose_in_both_orders(case):
    table, kept = CHOICES[case]
    for ordered in both_orders(table):
        assert calibrate.choose(ordered, GIMB, PIMB) == kept


def test_choose_just_past_each_threshold():
    at_gain = {(2, 4): (0.5, 3.9), (1, 4): (0.5001, 0.1)}
    assert calibrate.choose(at_gain, GIMB, PIMB) == (2, 4)
    past_gain = {(2, 4): (0.5001, 3.9), (1, 4): (0.5001, 0.1)}
    assert calibrate.choose(past_gain, GIMB, PIMB) == (1, 4)
    at_phase = {(2, 4): (0.45, 4.0), (1, 4): (0.1, 4.0001)}
    assert calibrate.choose(at_phase, GIMB, PIMB) == (2, 4)


def test_flags_just_past_each_threshold(environment):
    chosen = calibrate.setting(environment)
    assert calibrate.flags((0.5, 4.0), chosen) == (1, 1)
    assert calibrate.flags((0.5001, 4.0), chosen) == (0, 1)
    assert calibrate.flags((0.5, 4.0001), chosen) == (1, 0)


def test_choose_fails_on_a_missing_code():
    codes = [(dac, 4) for dac in range(16)]
    table = {code: (0.1, 0.1) for code in codes[1:]}
    with pytest.raises(calibrate.CalibrationError, match="misses"):
        calibrate.choose(table, GIMB, PIMB, codes)


@pytest.mark.parametrize("table", [
    {}, {(1, 4): (float("nan"), 0.1)}, {(1, 4): (-0.1, 0.1)}, {(1, 4): (0.1, 181.0)},
    {(1, 4): ("0.1", 0.1)}, {(16, 4): (0.1, 0.1)}, {(1, 8): (0.1, 0.1)}, {"1,4": (0.1, 0.1)},
    {(1, 4): (0.1,)}, {(1.0, 4): (0.1, 0.1)}])
def test_choose_fails_on_a_garbled_table(table):
    with pytest.raises(calibrate.CalibrationError):
        calibrate.choose(table, GIMB, PIMB)


@pytest.mark.parametrize("limits", [(0.0, 4.0), (0.5, -4.0), (float("nan"), 4.0)])
def test_choose_fails_on_a_bad_threshold(limits):
    with pytest.raises(calibrate.CalibrationError):
        calibrate.choose({(1, 4): (0.1, 0.1)}, *limits)


@pytest.mark.parametrize("centre, found", [((5, 3), (4, 2)), ((0, 3), (0, 2)), ((5, 0), (4, 0)),
                                           ((0, 0), (0, 0)), ((15, 7), (14, 6))])
def test_near_takes_the_codes_one_below_balance(centre, found):
    assert calibrate.near(*centre) == found


def test_neighbourhood_stays_inside_the_codes():
    assert calibrate.neighbourhood(0, 0) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert len(calibrate.neighbourhood(8, 4)) == 9
    assert calibrate.neighbourhood(15, 7) == [(14, 6), (14, 7), (15, 6), (15, 7)]


# ----------------------------------------------------------------------
# Coordinate search against the full grid
# ----------------------------------------------------------------------

@pytest.mark.parametrize("corner, seed", [("tt", None), ("ss_hot", 7)])
def test_search_against_the_full_grid(tmp_path, corner, seed):
    chosen = calibrate.standalone(corner, NETLIST.read_text(), tmp_path, seed=seed)
    found = calibrate.search(chosen)
    grid = calibrate.full_grid(chosen)
    searched = (found.dac, found.trim)
    assert calibrate.agrees(grid, searched, GIMB, PIMB)
    assert found.room == pytest.approx(grid[searched], abs=1e-6)


# J 0.20 the grid's least, 0.28 a tie and the grid's choice, 0.31 past the
# tie of the least though within one of the choice, 0.1 failing one threshold
AGREEMENT = {(2, 4): (0.1, 0.8), (1, 4): (0.14, 0.8), (3, 4): (0.155, 0.8),
             (4, 4): (0.05, 4.4)}


@pytest.mark.parametrize("code, agreed", [((1, 4), True), ((2, 4), True), ((3, 4), False),
                                          ((4, 4), False)])
def test_agrees_with_the_grid_within_a_tie(code, agreed):
    for ordered in both_orders(AGREEMENT):
        assert calibrate.choose(ordered, GIMB, PIMB) == (1, 4)
        assert calibrate.agrees(ordered, code, GIMB, PIMB) == agreed


def test_search_holds_the_draw_for_the_next_run(tmp_path):
    # a sample's default code in the search run and in a run of its own
    chosen = calibrate.standalone("tt", NETLIST.read_text(), tmp_path, seed=7)
    found = calibrate.search(chosen)
    again = calibrate.code_runs(chosen, [calibrate.Entry(8, 4, calibrate.ROOM_C)], "again")
    assert found.default_far == pytest.approx(next(iter(again.values())), abs=1e-9)


def test_search_reads_the_flags_at_the_corner_temperature(tmp_path):
    chosen = calibrate.standalone("ss_hot", NETLIST.read_text(), tmp_path)
    found = calibrate.search(chosen)
    hot = calibrate.code_runs(chosen, [calibrate.Entry(found.dac, found.trim, 125.0)], "hot")
    assert found.far == pytest.approx(next(iter(hot.values())), abs=1e-9)
    assert found.far != pytest.approx(found.room, abs=1e-3)


def test_search_fails_on_a_garbled_code_table(environment, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *args, **values: "points = 2\ndac_0 = 8\n")
    with pytest.raises(spice.SpiceError, match="trim_0"):
        calibrate.search(calibrate.setting(environment))


def test_search_fails_on_a_count_of_points_not_whole(environment, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *args, **values: "points = 2.5\n")
    with pytest.raises(calibrate.CalibrationError, match="not a whole code"):
        calibrate.search(calibrate.setting(environment))


# ----------------------------------------------------------------------
# Senses of the bisections
# ----------------------------------------------------------------------

def test_senses_that_the_bisections_take(tmp_path):
    chosen = calibrate.standalone("tt", NETLIST.read_text(), tmp_path)
    entries = [calibrate.Entry(0, 4, 27.0), calibrate.Entry(15, 4, 27.0),
               calibrate.Entry(8, 0, 27.0), calibrate.Entry(8, 7, 27.0)]
    text = calibrate.cal_deck(chosen, entries, "ends")
    names = [f"{side}_{part}_{entry.label}" for entry in entries
             for side in ("outp", "outn") for part in ("re", "im")]
    found = spice.parse(spice.run(text, tmp_path / "ends", "ends"), names)
    value = {}
    for entry in entries:
        outp = complex(found[f"outp_re_{entry.label}"], found[f"outp_im_{entry.label}"])
        outn = complex(found[f"outn_re_{entry.label}"], found[f"outn_im_{entry.label}"])
        value[entry.dac, entry.trim] = (measure.signed_gain_imbalance_db(outp, outn),
                                        measure.signed_phase_imbalance_deg(outp, outn))
    assert (value[15, 4][0] < value[0, 4][0]) == lna.GAIN_FALLS_WITH_DAC
    assert (value[8, 7][1] > value[8, 0][1]) == lna.PHASE_RISES_WITH_TRIM


# ----------------------------------------------------------------------
# Bisection replay
# ----------------------------------------------------------------------

def bisected(values: list[float], falls: bool) -> list[tuple[int, float]]:
    """The steps that a bisection for the first code past balance takes."""
    low, high, steps = 0, len(values), []
    while low < high:
        middle = (low + high) // 2
        steps.append((middle, values[middle]))
        past = values[middle] <= 0 if falls else values[middle] >= 0
        low, high = (low, middle) if past else (middle + 1, high)
    return steps


# values at each of 16 codes, first code past balance when falling
FALLING = {
    "middle":     ([3.0 - code for code in range(16)], 3),
    "just_past":  ([4.5 - code for code in range(16)], 5),
    "at_zero":    ([6.0 - code for code in range(16)], 6),
    "all_past":   ([-1.0 - code for code in range(16)], 0),
    "none_past":  ([20.0 - code for code in range(16)], 15),
}


@pytest.mark.parametrize("case", sorted(FALLING))
def test_replay_of_a_falling_bisection(case):
    values, first = FALLING[case]
    steps = bisected(values, True)
    assert calibrate.replay(steps, 16, True, "DAC") == (first, len(steps))


@pytest.mark.parametrize("case", sorted(FALLING))
def test_replay_of_the_same_values_rising(case):
    values, first = FALLING[case]
    rising = [-value for value in values]
    steps = bisected(rising, False)
    assert calibrate.replay(steps, 16, False, "DAC") == (first, len(steps))


def test_replay_takes_one_step_more_where_no_code_is_past():
    assert len(bisected(FALLING["all_past"][0], True)) == 5
    assert len(bisected(FALLING["middle"][0], True)) == 4


def test_replay_of_a_step_the_bisection_would_not_take():
    steps = bisected([3.0 - code for code in range(16)], True)
    steps[1] = (steps[1][0] + 1, steps[1][1])
    with pytest.raises(calibrate.CalibrationError, match="step 2"):
        calibrate.replay(steps, 16, True, "DAC")


def test_replay_of_a_sign_flipped_value():
    steps = bisected([3.0 - code for code in range(16)], True)
    steps[0] = (steps[0][0], -steps[0][1])
    with pytest.raises(calibrate.CalibrationError, match="took code"):
        calibrate.replay(steps, 16, True, "DAC")


def test_replay_of_too_few_steps():
    steps = bisected([3.0 - code for code in range(16)], True)
    with pytest.raises(calibrate.CalibrationError, match="stopped after 3 steps"):
        calibrate.replay(steps[:-1], 16, True, "DAC")


def test_replay_leaves_a_step_past_its_end():
    steps = bisected([3.0 - code for code in range(16)], True)
    assert calibrate.replay(steps + [steps[-1]], 16, True, "DAC") == (3, len(steps))


@pytest.mark.parametrize("value, falls, past", [
    (calibrate.BALANCE, True, True), (2 * calibrate.BALANCE, True, False),
    (-calibrate.BALANCE, False, True), (-2 * calibrate.BALANCE, False, False)])
def test_past_balance_just_either_side(value, falls, past):
    assert calibrate.past(value, falls) == past


# ----------------------------------------------------------------------
# Search run on a stand-in
# ----------------------------------------------------------------------
# The control loop of lna_search.sp.j2 on a block of ideal parts whose
# first codes past balance are set by two parameters.

STAND_IN = Path(__file__).parent / "cases" / "calibrate" / "search_stand_in.spice"

# gain crossing, phase crossing, gain a trim code, centre of the neighbourhood
CROSSINGS = {
    "middle":      (4.5, 2.5, 0.0, (5, 3)),
    "at_zero":     (6.0, 3.0, 0.0, (6, 3)),
    "low_ends":    (-1.0, -1.0, 0.0, (0, 0)),
    "high_ends":   (20.0, 10.0, 0.0, (15, 7)),
    # 5 at trim 4, then trim 2, where the gain is 2 dB lower: DAC 3
    "coupled":     (4.5, 1.5, 1.0, (3, 2)),
}


def stand_in_setting(tmp_path: Path, corner: str, gain_cross: float, phase_cross: float,
                     trim_gain: float = 0.0) -> calibrate.Setting:
    chosen = calibrate.standalone(corner, STAND_IN.read_text(), tmp_path)
    params = [line for line in chosen.header.read_text().splitlines()
              if line.startswith((".param", ".temp"))]
    params += [f".param gain_cross={gain_cross!r}", f".param phase_cross={phase_cross!r}",
               f".param trim_gain={trim_gain!r}"]
    chosen.header.write_text("\n".join(params) + "\n")
    return chosen


@pytest.mark.parametrize("case", sorted(CROSSINGS))
def test_search_run_finds_the_first_codes_past_balance(tmp_path, case):
    gain_cross, phase_cross, trim_gain, centre = CROSSINGS[case]
    found = calibrate.search(stand_in_setting(tmp_path, "ss_hot", gain_cross, phase_cross,
                                              trim_gain))
    assert found.centre == centre
    assert found.points == len(planned(gain_cross, phase_cross, 125.0, trim_gain))


def test_search_run_at_27c_measures_the_neighbourhood_once(tmp_path):
    found = calibrate.search(stand_in_setting(tmp_path, "tt", 4.5, 2.5))
    assert found.points == 2 * lna.DAC_BITS + lna.TRIM_BITS + 9 + 1
    assert found.far == found.room


# ----------------------------------------------------------------------
# Points of a search run
# ----------------------------------------------------------------------

def planned(gain_cross: float, phase_cross: float, temp_c: float,
            trim_gain: float = 0.0) -> list[calibrate.Point]:
    """The points that a search run prints for the stand-in's crossings."""
    def signed_gain(dac, trim):
        return gain_cross - dac + trim_gain * (trim - 4)

    def point(dac, trim, temp):
        gain = 10 ** (signed_gain(dac, trim) / 20)
        turn = math.radians(2 * (phase_cross - trim))
        return calibrate.Point(dac, trim, temp, complex(gain, 0), -complex(math.cos(turn),
                                                                            math.sin(turn)))
    points = [point(code, 4, 27.0) for code, _ in
              bisected([signed_gain(code, 4) for code in range(16)], True)]
    dac, _ = calibrate.replay([(p.dac, signed_gain(p.dac, 4)) for p in points], 16, True, "DAC")
    steps = [point(dac, code, 27.0) for code, _ in
             bisected([2 * (code - phase_cross) for code in range(8)], False)]
    trim, _ = calibrate.replay([(p.trim, 2 * (p.trim - phase_cross)) for p in steps], 8, False,
                               "trim")
    again = [point(code, trim, 27.0) for code, _ in
             bisected([signed_gain(code, trim) for code in range(16)], True)]
    dac, _ = calibrate.replay([(p.dac, signed_gain(p.dac, trim)) for p in again], 16, True,
                              "second DAC")
    steps += again
    codes = calibrate.neighbourhood(*calibrate.near(dac, trim))
    points += steps + [point(*code, 27.0) for code in codes]
    if temp_c != 27.0:
        points += [point(*code, temp_c) for code in codes]
    return points + [point(8, 4, temp_c)]


def test_points_give_the_neighbourhood_choice(environment):
    chosen = calibrate.setting(environment)
    found = calibrate.searched(planned(4.5, 2.5, 27.0), chosen)
    assert found.centre == (5, 3)
    assert (found.dac, found.trim) in calibrate.neighbourhood(4, 2)


@pytest.mark.parametrize("change", ["dropped", "extra", "moved_temperature", "moved_code"])
def test_points_off_the_plan_fail(environment, change):
    chosen = calibrate.setting(environment)
    points = planned(4.5, 2.5, 27.0)
    if change == "dropped":
        points = points[:-1]
    elif change == "extra":
        points = points + points[-1:]
    elif change == "moved_temperature":
        points[10] = dataclasses.replace(points[10], temp_c=125.0)
    else:
        points[10] = dataclasses.replace(points[10], trim=points[10].trim + 1)
    with pytest.raises(calibrate.CalibrationError):
        calibrate.searched(points, chosen)


def test_cal_prints_codes_and_flags(environment):
    found = calibrate.bench("cal", calibrate.setting(environment))
    assert 0 <= found["dac_code"] < 16 and 0 <= found["ptrim_code"] < 8
    assert found["gain_imb_ok"] == int(found["gain_imb_db"] <= GIMB)
    assert found["phase_imb_ok"] == int(found["phase_imb_deg"] <= PIMB)
    assert found["raw_gain_imb_ok"] == int(found["raw_gain_imb_db"] <= GIMB)


def test_cal_supply_against_the_ac_bench(tmp_path):
    # a second simulation of the chosen code at the corner's temperature
    chosen = calibrate.standalone("ss_hot", NETLIST.read_text(), tmp_path, seed=7)
    found = calibrate.bench("cal", chosen)
    again = calibrate.simulate("ac", chosen, found["dac_code"], found["ptrim_code"])
    assert found["idd_ma"] == pytest.approx(again["idd_ma"], rel=0.005)


def test_supplies_of_the_neighbourhood_codes():
    # around one code below the first past balance
    output = "idd_6 = 5.8\nidd_7 = 6.1\nidd_8 = 6.4\n"
    assert calibrate.supplies(output, (8, 4)) == {6: 5.8, 7: 6.1, 8: 6.4}
    assert calibrate.supplies("idd_0 = 2.0\nidd_1 = 2.3\n", (0, 0)) == {0: 2.0, 1: 2.3}


@pytest.mark.parametrize("output", ["idd_6 = 5.8\nidd_7 = 6.1\n",
                                    "idd_6 = 5.8\nidd_7 = -6.1\nidd_8 = 6.4\n",
                                    "idd_6 = 5.8\nidd_7 = nan\nidd_8 = 6.4\n", ""])
def test_supplies_fail_on_a_missing_or_garbled_line(output):
    with pytest.raises((calibrate.CalibrationError, spice.SpiceError)):
        calibrate.supplies(output, (8, 4))


# ----------------------------------------------------------------------
# Two-tone bench on written windows
# ----------------------------------------------------------------------
# ngspice is replaced by a writer of the window that a cubic stage of
# known intercept gives, so the bench's wiring meets the intercept's
# closed form.

GAIN = 10.0                         # linear, at the output


def cubic_window(folder: Path, name: str, pin_dbm: float, iip3_dbm: float, slope: float,
                 chosen: calibrate.Setting) -> None:
    low_dbm = chosen.param("iip3_pin_dbm")
    f1, f2 = chosen.param("iip3_f1"), chosen.param("iip3_f2")
    step = calibrate.TONE_STEP_S
    stop = calibrate.PREROLL_S + 1 / (f2 - f1)
    time_s = numpy.arange(round(stop / step) + 1) * step
    tone = GAIN * math.sqrt(2 * 50 * 10 ** ((pin_dbm - 30) / 10))
    # IM3 2 dB lower for each dB below the intercept, then rising at the slope
    im3_db = (20 * math.log10(tone) - 2 * (iip3_dbm - pin_dbm)
              + (slope - 3) * (pin_dbm - low_dbm))
    floor = 10 ** ((im3_db - 60) / 20)
    im3 = 10 ** (im3_db / 20)
    signal = tone * (numpy.cos(2 * math.pi * f1 * time_s) + numpy.cos(2 * math.pi * f2 * time_s))
    signal += im3 * (numpy.cos(2 * math.pi * (2 * f1 - f2) * time_s)
                     + numpy.cos(2 * math.pi * (2 * f2 - f1) * time_s))
    for offset in range(1, 12):
        signal += floor * numpy.cos(2 * math.pi * (f1 - offset * (f2 - f1)) * time_s + offset)
        signal += floor * numpy.cos(2 * math.pi * (f2 + offset * (f2 - f1)) * time_s + offset)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [" time vdiff"] + [f" {t:.11e} {v:.11e}" for t, v in zip(time_s, signal)]
    (folder / f"{name}.txt").write_text("\n".join(lines) + "\n")


def fake_tones(monkeypatch, chosen, iip3_dbm: float, slope: float) -> None:
    pin = chosen.param("iip3_pin_dbm")

    def run(deck, folder, name="deck", timeout_s=600):
        power = pin if name == "iip3_low" else pin + measure.SLOPE_STEP_DB
        cubic_window(Path(folder), name, power, iip3_dbm, slope, chosen)
        return ""

    monkeypatch.setattr(spice, "run", run)


def test_two_tones_give_the_closed_form_intercept(environment, monkeypatch):
    chosen = calibrate.setting(environment)
    fake_tones(monkeypatch, chosen, 5.0, 3.0)
    found = calibrate.two_tones(chosen, 8, 4)
    assert found["iip3_dbm"] == pytest.approx(5.0, abs=0.01)
    assert found["im3_slope"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("slope", [2.6, 3.4])
def test_two_tones_fail_on_a_slope_off_three(environment, monkeypatch, slope):
    chosen = calibrate.setting(environment)
    fake_tones(monkeypatch, chosen, 5.0, slope)
    with pytest.raises(measure.MeasureError, match="slope"):
        calibrate.two_tones(chosen, 8, 4)


def test_two_tones_fail_on_a_missing_window(environment, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *args, **values: "")
    with pytest.raises(measure.MeasureError, match="iip3_low"):
        calibrate.two_tones(calibrate.setting(environment), 8, 4)


def test_entry_labels_stay_apart_at_every_temperature():
    labels = {calibrate.Entry(8, 4, temp).label for temp in (-40.0, 27.0, 125.0, 40.0)}
    assert len(labels) == 4
    assert all(re.fullmatch(r"[a-z0-9_]+", label) for label in labels)


# ----------------------------------------------------------------------
# Calibration range
# ----------------------------------------------------------------------

def test_gain_steps_in_the_sense_of_the_code():
    assert calibrate.gain_steps_db([1.0, 0.7, 0.6], falls=True) == pytest.approx([0.3, 0.1])
    assert calibrate.gain_steps_db([0.6, 0.7, 1.0], falls=False) == pytest.approx([0.1, 0.3])
    # a fold reads negative
    assert calibrate.gain_steps_db([1.0, 0.7, 0.8], falls=True) == pytest.approx([0.3, -0.1])


@pytest.mark.parametrize("values", [[], [1.0], [1.0, math.nan], [math.inf, 0.5]])
def test_gain_steps_fail_on_too_few_or_garbled_values(values):
    with pytest.raises(calibrate.CalibrationError):
        calibrate.gain_steps_db(values)


@pytest.mark.parametrize("gains, margin", [
    ([7.0, 7.1, 7.2, 7.3, 7.4], 4),
    ([7.0, 7.1, 7.2, 7.1, 7.0], 2),
    ([7.0, 7.1, 7.1, 7.2, 7.3], 1),
    ([7.0, 6.9, 7.2, 7.3, 7.4], 0),
])
def test_peak_margin_counts_the_rise_past_the_top(gains, margin):
    assert calibrate.peak_margin_lsb(gains) == margin


@pytest.mark.parametrize("gains", [[7.0], [7.0, math.nan, 7.2]])
def test_peak_margin_fails_on_too_few_or_garbled_gains(gains):
    with pytest.raises(calibrate.CalibrationError):
        calibrate.peak_margin_lsb(gains)


def stand_in_range(signed_db: list[float]) -> calibrate.Range:
    """A range whose DAC points give the signed gain imbalances asked."""
    def point(dac, gain_db):
        return calibrate.Point(dac, 4, 27.0, complex(10 ** (gain_db / 20), 0), complex(-1, 0))
    points = tuple(point(code, value) for code, value in enumerate(signed_db))
    beyond = tuple(calibrate.Point(15, 4, 27.0, 1, complex(-value, 0)) for value in (1, 2, 3))
    trim = tuple(calibrate.Point(8, code, 27.0, 1, -1) for code in range(8))
    return calibrate.Range(points, beyond, trim, (1.0,) * 16, (1.0,) * 16, (7.9, 8.1))


@pytest.mark.parametrize("first, last", [(0.45, 0.05), (0.05, 0.45)])
def test_range_figures_pick_the_least_and_most_step_either_end(first, last):
    steps = [first] + [0.2] * 13 + [last]
    signed = [3.0]
    for step in steps:
        signed.append(signed[-1] - step)
    found = calibrate.range_figures(stand_in_range(signed))
    assert found["step_least_db"] == pytest.approx(0.05)
    assert found["step_most_db"] == pytest.approx(0.45)
    assert found["step_least_code"] == (15 if last < first else 1)
    assert found["top_idd_ma"] == 8.1
    assert found["peak_margin_lsb"] == 2


def test_range_fails_on_a_missing_supply(environment, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *args, **values: "idd_dac0 = 3.1\n")
    with pytest.raises(spice.SpiceError, match="drain_dac0"):
        calibrate.calibration_range(calibrate.setting(environment))


def test_range_fails_on_a_negative_supply(environment, monkeypatch):
    chosen = calibrate.setting(environment)
    output = spice.run(calibrate.range_deck(chosen, "range", lna.Lna().lsb_a),
                       chosen.folder / "range", "range")
    garbled = re.sub(r"^idd_top_trim7 = .*$", "idd_top_trim7 = -8.0", output, flags=re.MULTILINE)
    assert garbled != output
    with pytest.raises(calibrate.CalibrationError, match="-8"):
        calibrate.range_of(garbled)


@pytest.fixture(scope="module")
def ss_hot_range(tmp_path_factory):
    folder = tmp_path_factory.mktemp("range")
    chosen = calibrate.standalone("ss_hot", NETLIST.read_text(), folder)
    return chosen, calibrate.calibration_range(chosen)


def test_range_steps_against_a_code_table(ss_hot_range):
    # a second simulation of two codes at 27 C, trim 100b
    chosen, found = ss_hot_range
    again = calibrate.code_runs(chosen, [calibrate.Entry(code, 4, calibrate.ROOM_C)
                                         for code in (7, 8)], "steps")
    table = {entry.dac: value for entry, value in again.items()}
    signed = found.signed_gain_db
    assert abs(signed[7]) == pytest.approx(table[7][0], abs=1e-6)
    assert abs(signed[8]) == pytest.approx(table[8][0], abs=1e-6)


def test_range_top_supply_against_the_ac_bench(ss_hot_range):
    # the top code at the corner's temperature, trim at each end
    chosen, found = ss_hot_range
    for index, trim in enumerate((0, 7)):
        again = calibrate.simulate("ac", chosen, 15, trim)
        assert found.top_supply_ma[index] == pytest.approx(again["idd_ma"], rel=1e-3)


def test_range_code_step_against_the_unit_ratio(ss_hot_range):
    # one LSB of 2 units into the replica, 100/6 times in the CS device
    chosen, found = ss_hot_range
    lsb = lna.Lna().lsb_a
    assert lsb == pytest.approx(12.5e-6)
    top = found.cs_gain_db
    assert top[1] > top[0]
    assert found.supply_ma[8] - found.supply_ma[7] == pytest.approx(
        lsb * 100 / 6 * 1e3, rel=0.2)


def test_range_extra_lsb_against_the_next_code(tmp_path):
    # one LSB of ideal current into the replica at 0111b against the DAC's 1000b
    chosen = calibrate.standalone("tt", NETLIST.read_text(), tmp_path)
    entries = [calibrate.Entry(7, 4, calibrate.ROOM_C)]
    deck = calibrate.cal_deck(chosen, entries, "extra")
    extra = f"Iextra  vdd    xdut.ibcs  dc {lna.Lna().lsb_a!r}\n"
    deck = deck.replace(".options klu\n", extra + ".options klu\n", 1)
    output = spice.run(deck, tmp_path / "extra", "extra")
    with_extra = next(iter(calibrate.code_table(output, entries).values()))
    next_code = next(iter(calibrate.code_runs(
        chosen, [calibrate.Entry(8, 4, calibrate.ROOM_C)], "next").values()))
    assert with_extra[0] == pytest.approx(next_code[0], abs=0.02)
