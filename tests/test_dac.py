# ----------------------------------------------------------------------
# test_dac.py               CS bias DAC steps where its code is set
# ----------------------------------------------------------------------

import math
import re

import pytest

from yanbal import build, calibrate, dac, lna, sizing, spice

FOLDER = build.ROOT / "build" / "test_dac"
BLOCK = lna.Lna()
LSB_A = 25e-6
WORKERS = 2


def ramp(steps_lsb: list[float]) -> list[float]:
    """Currents from a start of 50 uA and fifteen steps given in LSBs."""
    currents = [50e-6]
    for step in steps_lsb:
        currents.append(currents[-1] + step * LSB_A)
    return currents


# ----------------------------------------------------------------------
# Least step
# ----------------------------------------------------------------------

def test_least_step_of_an_even_dac():
    least, code = dac.least_step_lsb(ramp([1.0] * 15), LSB_A)
    assert least == pytest.approx(1.0)
    assert 1 <= code <= 15


@pytest.mark.parametrize("first, last, code", [(0.3, 0.4, 1), (0.4, 0.3, 15)])
def test_least_step_found_early_or_late(first, last, code):
    steps = [first] + [1.0] * 13 + [last]
    least, found = dac.least_step_lsb(ramp(steps), LSB_A)
    assert least == pytest.approx(0.3)
    assert found == code


def test_least_step_reads_a_fold_as_negative():
    steps = [1.0] * 15
    steps[9] = -0.2
    assert dac.least_step_lsb(ramp(steps), LSB_A) == (pytest.approx(-0.2), 10)


@pytest.mark.parametrize("least, met", [(0.4999, False), (0.5, True), (0.5001, True)])
def test_row_meets_half_an_lsb_just_at_the_bar(least, met):
    row = dac.Row("tt", tuple(ramp([1.0] * 15)), (0.0,) * 16, least, 1)
    assert row.met is met


@pytest.mark.parametrize("currents, lsb_a, message", [
    (ramp([1.0] * 14), LSB_A, "15 currents"),
    (ramp([1.0] * 16), LSB_A, "17 currents"),
    ([*ramp([1.0] * 14), math.nan], LSB_A, "code 15"),
    ([-1e-6, *ramp([1.0] * 14)], LSB_A, "code 0"),
    ([*ramp([1.0] * 14), "garbled"], LSB_A, "code 15"),
    (ramp([1.0] * 15), 0.0, "LSB"),
    (ramp([1.0] * 15), math.inf, "LSB"),
    (ramp([1.0] * 15), -LSB_A, "LSB"),
])
def test_least_step_refuses_garbled_input(currents, lsb_a, message):
    with pytest.raises(dac.DacError, match=message):
        dac.least_step_lsb(currents, lsb_a)


# ----------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------

def test_conditions_cover_every_process_cold_corner_and_low_supply():
    chosen = [spice.corner(name) for name in dac.CONDITIONS]
    room = {item.process for item in chosen if item.temp_c == 27 and item.vdd == 1.8}
    cold = {item.process for item in chosen if item.temp_c == -40}
    low = {item.process for item in chosen if item.vdd == 1.71}
    assert room == cold == set(spice.PROCESSES)
    assert low == {"ss", "ff"}
    assert all(item.temp_c == 27 for item in chosen if item.vdd == 1.71)


@pytest.mark.parametrize("name, words", [
    ("ss_hot_lv@27", "ss (slow), high R and C, 27 °C, 1.71 V"),
    ("ff_cold", "ff (fast), low R and C, -40 °C, 1.8 V"),
    ("sf_cold@27", "sf (fast nfet and slow pfet), nominal R and C, 27 °C, 1.8 V")])
def test_condition_in_words(name, words):
    assert dac.about(name) == words


def test_table_fails_when_a_run_prints_no_current(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda *args, **values: "cs_0_a = 5e-05\n")
    with pytest.raises(dac.DacError, match="1 of 1 DAC tables failed, first: tt"):
        dac.table(lna.netlist(BLOCK), tmp_path, BLOCK, conditions=("tt",))


# ----------------------------------------------------------------------
# The block at every condition
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def rows() -> list[dac.Row]:
    text = (build.ROOT / "netlists" / "lna.spice").read_text()
    assert text == lna.netlist(BLOCK)
    return dac.table(text, FOLDER / "gated", BLOCK, workers=WORKERS)


def test_every_condition_steps_at_least_half_an_lsb(rows):
    assert [row.condition for row in rows] == list(dac.CONDITIONS)
    missed = {row.condition: round(row.least_lsb, 3) for row in rows if not row.met}
    assert not missed


def test_default_code_against_unit_ratios_at_every_condition(rows):
    nominal = BLOCK.cs_current_a(lna.DEFAULT_DAC_CODE)
    for row in rows:
        assert row.currents_a[lna.DEFAULT_DAC_CODE] == pytest.approx(nominal, rel=0.10)


def test_supply_rises_with_the_code_at_every_condition(rows):
    for row in rows:
        assert all(high > low for low, high in zip(row.supply_ma, row.supply_ma[1:]))


# ----------------------------------------------------------------------
# The earlier NMOS switching
# ----------------------------------------------------------------------

def test_earlier_netlist_holds_the_nmos_switches():
    text = dac.earlier_netlist(BLOCK)
    assert not re.search(r"^XGDAC", text, re.MULTILINE)
    assert len(re.findall(r"^XSDAC\d_\d+ ", text, re.MULTILINE)) == 2 ** lna.DAC_BITS - 1
    assert f".subckt {dac.earlier_dac(BLOCK).cell} " in text
    assert f".subckt {dac.EARLIER_SWITCH.cell} " in text


def test_earlier_netlist_needs_the_gate_switches(monkeypatch):
    monkeypatch.setattr(lna, "netlist", lambda block: "XDAC VDD PMOS_REF IBCS\n")
    with pytest.raises(dac.DacError, match="no DAC with gate switches"):
        dac.earlier_netlist(BLOCK)


def test_earlier_nmos_switching_misses_half_an_lsb_at_ss_cold():
    # the present way's DAC reaches the high currents where the NMOS
    # switch ran out of drive, whatever the block's default DAC is
    block = dac.ways()[0].block
    row, = dac.table(dac.earlier_netlist(block), FOLDER / "nmos", block, conditions=("ss_cold",),
                     switching="drain")
    assert not row.met
    assert row.least_lsb < 0.25
    assert row.least_code > lna.DEFAULT_DAC_CODE


# ----------------------------------------------------------------------
# Drive, area and spread
# ----------------------------------------------------------------------

def point(replica_v: float, line_v: float) -> calibrate.DacPoint:
    return calibrate.DacPoint(15, 4e-4, 2e-4, 8.0, replica_v, line_v)


def test_drive_of_each_switching():
    points = [point(0.9, 0.6), point(0.95, 0.55)]
    assert dac.drive_v(points, 1.8, "gate") == pytest.approx(1.25)
    assert dac.drive_v(points, 1.8, "drain") == pytest.approx(0.85)
    with pytest.raises(dac.DacError, match="no switching 'source'"):
        dac.drive_v(points, 1.8, "source")


def test_switch_area_of_each_switching():
    gate = dac.switch_area_um2(BLOCK, "gate")
    drain = dac.switch_area_um2(BLOCK, "drain")
    assert gate == pytest.approx(4 * dac.drawn_area_um2(BLOCK.dac_switch)
                                 + dac.drawn_area_um2(BLOCK.parts()["dac"])
                                 - dac.drawn_area_um2(dac.earlier_dac(BLOCK)))
    assert drain == pytest.approx(15 * dac.drawn_area_um2(dac.EARLIER_SWITCH))
    with pytest.raises(dac.DacError, match="no switching"):
        dac.switch_area_um2(BLOCK, "source")


def test_spread_needs_two_samples(tmp_path):
    with pytest.raises(dac.DacError, match="1 samples"):
        dac.spread(lna.netlist(BLOCK), tmp_path, BLOCK, samples=1)


def test_spread_fails_when_a_sample_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda *args, **values: "cs_0_a = garbled\n")
    with pytest.raises(dac.DacError, match="2 of 2 mismatch samples failed, first: seed 1"):
        dac.spread(lna.netlist(BLOCK), tmp_path, BLOCK, samples=2)


def test_spread_of_the_gate_switching_at_tt(tmp_path):
    # the mirror's own mismatch row gives the least bit a spread of about
    # 1.5 % at tt, so eight samples must show one, and no switch may add
    # a spread of several percent
    found = dac.spread(lna.netlist(BLOCK), tmp_path, BLOCK, samples=8, workers=WORKERS)
    assert found.samples == 8
    assert 0.002 < found.step_sigma_lsb < 0.05
    assert 0.001 < found.default_sigma < 0.05


# ----------------------------------------------------------------------
# Calibration range
# ----------------------------------------------------------------------

@pytest.mark.parametrize("table, least, most", [
    ({"tt": 0.3, "ss_hot": 0.1, "ff_cold": 0.2}, ("ss_hot", 0.1), ("tt", 0.3)),
    ({"ff_cold": 0.2, "ss_hot": 0.3, "tt": 0.1}, ("tt", 0.1), ("ss_hot", 0.3)),
    ({"tt": -1.0, "ss_hot": -1.0}, ("tt", -1.0), ("tt", -1.0)),
])
def test_extreme_picks_the_least_and_the_most_in_either_order(table, least, most):
    assert dac.extreme(table) == least
    assert dac.extreme(table, most=True) == most


@pytest.mark.parametrize("table, message", [
    ({}, "empty table"),
    ({"tt": math.nan}, "table value 0"),
    ({"tt": 0.1, "ss_hot": "garbled"}, "table value 1"),
    ([0.1, 0.2], "empty table"),
])
def test_extreme_refuses_an_empty_or_garbled_table(table, message):
    with pytest.raises(dac.DacError, match=message):
        dac.extreme(table)


@pytest.mark.parametrize("signed_db, code", [
    ([1.0, 0.5, 0.0, -0.5], 2.0),
    ([1.0, 0.4, -0.2, -0.8], 1 + 0.4 / 0.6),
    ([0.5, 0.3, 0.2, 0.1], math.inf),
    ([-0.1, -0.3, -0.4, -0.5], -math.inf),
    ([0.0, -0.3, -0.4, -0.5], 0.0),
])
def test_balance_code_inside_and_past_either_end(signed_db, code):
    assert dac.balance_code(signed_db) == pytest.approx(code)


@pytest.mark.parametrize("signed_db, message", [
    ([0.1], "1 gain imbalances"),
    ([0.1, math.inf], "gain imbalance 1"),
    ("garbled", "not a list"),
])
def test_balance_code_refuses_garbled_input(signed_db, message):
    with pytest.raises(dac.DacError, match=message):
        dac.balance_code(signed_db)


@pytest.mark.parametrize("units, fitted", [
    ({"tt": 20.0, "ss_hot": 27.0}, (16, 1)),
    ({"ss_hot": 27.0, "tt": 20.0}, (16, 1)),
    ({"tt": 20.0, "ss_hot": 27.01}, (9, 2)),
    ({"tt": 30.0, "ss_hot": 44.0, "ff_cold": 35.0}, (22, 2)),
    ({"tt": 9.0}, (2, 1)),
    ({"tt": 8.0}, (1, 1)),
])
def test_refit_centres_the_balancing_currents_and_widens_the_lsb_past_seven_codes(units, fitted):
    fixed, lsb = dac.refit(units)
    assert (fixed, lsb) == fitted
    low, high = min(units.values()), max(units.values())
    assert dac.BALANCE_CODES[0] - 0.5 <= (low - fixed) / lsb
    assert (high - fixed) / lsb <= dac.BALANCE_CODES[1] + 0.5


@pytest.mark.parametrize("units, codes, message", [
    ({}, (4, 11), "no balancing current"),
    ({"tt": math.nan}, (4, 11), "balancing current 0"),
    ({"tt": -2.0}, (4, 11), "has no code"),
    ({"tt": 7.0}, (4, 11), "no fixed part"),
    ({"tt": 20.0}, (11, 4), "no span"),
    ({"tt": 20.0}, (4, 16), "no span"),
])
def test_refit_refuses_what_no_dac_can_hold(units, codes, message):
    with pytest.raises(dac.DacError, match=message):
        dac.refit(units, codes)


@pytest.mark.parametrize("gains_db, code", [
    ([1.0, 2.0, 3.0, 2.9, 2.8], 2),
    ([1.0, 2.0, 2.0, 2.5], 1),
    ([1.0, 2.0, 3.0, 3.5], 3),
    ([3.0, 2.0, 1.0], 0),
])
def test_peak_code_where_the_gain_stops_rising(gains_db, code):
    assert dac.peak_code(gains_db) == code


def test_peak_code_refuses_a_garbled_gain():
    with pytest.raises(dac.DacError, match="CS gain 1"):
        dac.peak_code([1.0, "garbled", 2.0])
    with pytest.raises(dac.DacError, match="1 gains give no rise"):
        dac.peak_code([1.0])


def falling(slopes: list[float]) -> list[float]:
    """Signed gain imbalances of one-unit steps that fall by the slopes given."""
    values = [3.0]
    for slope in slopes:
        values.append(values[-1] - slope)
    return values


def test_best_linear_dac_of_an_even_slope_spans_the_sweep():
    sweep = falling([0.2] * 30)
    found = dac.best_linear(list(range(31)), {"tt": sweep}, 10.0, 20.0)
    assert found.least_step_db == pytest.approx(0.2 * 29 / 15)
    assert found.most_step_db == pytest.approx(found.least_step_db)
    assert (found.start_units, found.end_units) == (pytest.approx(0.5), pytest.approx(29.5))
    assert found.clipped


@pytest.mark.parametrize("most_db", [0.5, 0.6])
def test_best_linear_dac_of_an_even_slope_caps_its_most_step(most_db):
    found = dac.best_linear(list(range(31)), {"tt": falling([0.02] * 30)}, 10.0, 20.0,
                            most_db=most_db)
    assert found.most_step_db == pytest.approx(0.02 * 29 / 15)
    found = dac.best_linear(list(range(31)), {"tt": falling([0.4] * 30)}, 10.0, 12.0,
                            most_db=most_db)
    assert found.most_step_db <= most_db
    assert found.most_step_db == pytest.approx(most_db, rel=0.05)
    assert found.least_step_db == pytest.approx(found.most_step_db)


def test_best_linear_dac_is_bound_by_the_flattest_condition_at_its_top():
    # one condition compresses, so its top steps bind, in either order
    even = falling([0.2] * 30)
    flat = falling([0.2 / 1.1 ** step for step in range(30)])
    for sweeps in ({"tt": even, "ss_hot": flat}, {"ss_hot": flat, "tt": even}):
        found = dac.best_linear(list(range(31)), sweeps, 5.0, 20.0)
        assert found.least_condition == "ss_hot"
        assert found.least_step_db < 0.2 * 29 / 15
        assert found.most_step_db <= dac.STEP_MOST_DB


@pytest.mark.parametrize("units, sweeps, low, high, message", [
    ([0, 1], {"tt": [0.2, 0.1]}, 0.5, 0.5, "2 currents"),
    ([0, 2, 1, 3], {"tt": [0.3, 0.2, 0.1, 0.0]}, 1.0, 2.0, "do not rise"),
    ([0, 1, 2, 3], {}, 1.0, 2.0, "no sweep"),
    ([0, 1, 2, 3], {"tt": [0.3, 0.2, 0.1]}, 1.0, 2.0, "tt holds 3"),
    ([0, 1, 2, 3], {"tt": [0.3, math.nan, 0.1, 0.0]}, 1.0, 2.0, "imbalance of tt 1"),
    ([0, 1, 2, 3], {"tt": [0.3, 0.2, 0.1, 0.0]}, 0.4, 2.0, "no span inside"),
    ([0, 1, 2, 3], {"tt": [0.3, 0.2, 0.1, 0.0]}, 1.0, 2.6, "no span inside"),
    ([0, 1, 2, 3], {"tt": [0.3, 0.2, 0.1, 0.0]}, 2.0, 1.0, "no span inside"),
    ([0, 1, 2, 3], {"tt": [0.3, 0.2, 0.1, 0.0]}, 1.0, math.inf, "spanned current 1"),
    ([0, 1, 2, 3], {"tt": [30.0, 20.0, 10.0, 0.0]}, 1.0, 2.0, "no linear DAC"),
])
def test_best_linear_dac_refuses_garbled_input(units, sweeps, low, high, message):
    with pytest.raises(dac.DacError, match=message):
        dac.best_linear(units, sweeps, low, high)


def range_row(condition: str, least: float, most: float, peak: int = 17,
              supply_ma: float = 6.0) -> dac.RangeRow:
    return dac.RangeRow(condition, tuple(falling([0.2] * 15)), least, 15, most, 1, peak,
                        supply_ma, (1.4, 0.9), 3.0, 7.0, (-4.0, 3.0))


@pytest.mark.parametrize("least, most, met", [
    (0.1, 0.5, True), (0.0999, 0.5, False), (0.1, 0.5001, False), (0.3, 0.3, True)])
def test_range_row_judges_the_step_window_at_both_limits(least, most, met):
    assert range_row("tt", least, most).steps_met is met


def aim(corner: str, dac_code: int = 8, trim_code: int = 4) -> dac.Aim:
    return dac.Aim(corner, dac_code, trim_code, 15.0, 5.2, -10.5, 6.0)


def study(rows: list[dac.RangeRow], aims: list[dac.Aim] = (),
          samples: list[dac.Sample] = ()) -> dac.Study:
    return dac.Study(dac.ways()[1], tuple(rows), tuple(aims), tuple(samples))


@pytest.mark.parametrize("peaks, met", [((17, 18), True), ((16, 18), False), ((18, 17), True)])
def test_study_judges_the_peak_margin_at_two_lsbs(peaks, met):
    rows = [range_row(name, 0.2, 0.4, peak) for name, peak in zip(("tt", "ss_hot"), peaks)]
    assert study(rows).peak_met is met


@pytest.mark.parametrize("supplies, met", [((7.9, 8.0), True), ((8.001, 7.0), False)])
def test_study_judges_the_top_supply_at_the_limit(supplies, met):
    rows = [range_row(name, 0.2, 0.4, supply_ma=value)
            for name, value in zip(("tt", "ss_hot"), supplies)]
    assert study(rows).supply_met(sizing.specification()) is met


def test_study_shortfall_is_the_worst_step_outside_the_window():
    rows = [range_row("tt", 0.05, 0.45), range_row("ss_hot", 0.2, 0.62)]
    assert study(rows).shortfall_db() == pytest.approx(0.12)
    assert study([range_row("tt", 0.2, 0.4)]).shortfall_db() == 0.0


def test_study_margins_ends_and_least_sample():
    aims = [aim("tt"), aim("ss_hot", 15, 4), dac.Aim("ff_cold", 3, 0, 14.5, 5.4, -10.2, 7.5)]
    samples = [dac.Sample(1, 9, 3, 6.5, 5.3), dac.Sample(2, 7, 2, 6.1, 5.35),
               dac.Sample(3, 7, 3, 6.2, 5.4)]
    found = study([range_row("tt", 0.2, 0.4)], aims, samples)
    margins = found.least_margins(sizing.specification())
    assert margins["gain_diff"] == ("ff_cold", pytest.approx(0.5))
    assert margins["nf"] == ("ff_cold", pytest.approx(0.1))
    assert margins["s11"] == ("ff_cold", pytest.approx(0.2))
    assert margins["supply"] == ("ff_cold", pytest.approx(0.5))
    assert found.ends == 2
    assert found.median_offset == (0, 0)
    assert found.least_sample.seed == 3


def test_study_rules_name_each_worst_case():
    rows = [range_row("tt", 0.12, 0.45, peak=17, supply_ma=7.9),
            range_row("ss_hot", 0.09, 0.3, peak=18, supply_ma=8.0)]
    aims = [aim("tt"), aim("ss_hot", 15, 4), dac.Aim("ff_cold", 3, 0, 14.5, 5.4, -10.2, 7.5)]
    samples = [dac.Sample(1, 9, 3, 6.5, 5.3), dac.Sample(2, 7, 2, 6.1, 5.56)]
    found = {rule.name: rule for rule in study(rows, aims, samples).rules(sizing.specification())}
    assert list(found) == ["step floor", "step ceiling", "gain peak", "top supply", "code ends",
                           "default code", "sample supply", "gain", "NF", "S11", "supply",
                           "sample NF"]
    assert found["step floor"] == dac.Rule("step floor", "0.090 dB into 1111b at ss_hot", False)
    assert found["step ceiling"].met
    assert found["gain peak"] == dac.Rule("gain peak", "2 LSBs at tt", True)
    assert found["top supply"] == dac.Rule("top supply", "8.00 mA at ss_hot", True)
    assert found["code ends"] == dac.Rule("code ends", "2 of 5 choices at an end", False)
    assert found["default code"] == dac.Rule("default code", "median 1000b/100b", True)
    assert found["NF"] == dac.Rule("NF", "+0.10 dB at ff_cold", True)
    assert found["sample NF"] == dac.Rule("sample NF", "5.56 dB at 0111b", False)


def test_study_rules_read_a_peak_past_the_sweep():
    rows = [range_row("tt", 0.2, 0.4, peak=dac.TOP_CODE + calibrate.BEYOND_LSB)]
    found = study(rows, [aim("tt")], [dac.Sample(1, 8, 4, 6.0, 5.0)]).rules(sizing.specification())
    assert found[2] == dac.Rule("gain peak", f"at least {calibrate.BEYOND_LSB} LSBs", True)


@pytest.mark.parametrize("steps, window", [
    ([0.2] * 15, 3.0),
    ([0.6, 0.4999] + [0.1001] * 12 + [0.0999], 0.4999 + 12 * 0.1001),
    ([0.0999, 0.5001] + [0.3] * 13, 3.9),
])
def test_range_row_window_holds_the_steps_from_limit_to_limit(steps, window):
    row = dac.RangeRow("tt", tuple(falling(steps)), min(steps), 1, max(steps), 1, 17, 6.0,
                       (1.4, 0.9), 3.0, 7.0, (-4.0, 3.0))
    assert row.steps_db == pytest.approx(steps)
    assert row.window_db == pytest.approx(window)


def test_pooled_groups_alternate_range_runs_and_keep_each_order(monkeypatch):
    ran = []

    def settled(function, tasks, workers, what):
        ran.extend(task[0] for task in tasks)
        return [f"{task[0]} {task[4]}" for task in tasks]

    monkeypatch.setattr(dac, "settled", settled)
    groups = {"present": [("range", None, "", None, "tt"), ("range", None, "", None, "ss_hot"),
                          ("aim", None, "", None, "tt")],
              "fitted": [("range", None, "", None, "tt"), ("sample", None, "", None, 1),
                         ("sample", None, "", None, 2)]}
    found = dac.pooled_groups(groups, 2)
    assert ran == ["range", "aim", "range", "sample", "range", "sample"]
    assert found == {"present": ["range tt", "range ss_hot", "aim tt"],
                     "fitted": ["range tt", "sample 1", "sample 2"]}


# ----------------------------------------------------------------------
# Recorded attempts
# ----------------------------------------------------------------------

def studies_of(names: list[str]) -> list[dac.Study]:
    by_name = {way.name: way for way in dac.ways()}
    return [dac.Study(by_name[name], (range_row("tt", 0.05, 0.4),), (), ()) for name in names]


@pytest.mark.parametrize("order", [1, -1])
def test_attempts_are_the_three_named_ways_in_either_order(order):
    names = [way.name for way in dac.ways()][::order]
    found = dac.attempts(studies_of(names))
    assert sorted(study.way.name for study in found) == sorted(dac.ATTEMPTS)


def test_attempts_fail_when_one_is_missing():
    with pytest.raises(dac.DacError, match="2 of the 3"):
        dac.attempts(studies_of(["present", "block", "wider CS"]))


@pytest.mark.parametrize("first, second", [(0.0999, 0.2), (0.2, 0.0999)])
def test_record_gives_the_least_step_of_either_condition(first, second):
    way = next(way for way in dac.ways() if way.name == "block")
    found = dac.Study(way, (range_row("tt", first, 0.4), range_row("ss_hot", second, 0.4)), (), ())
    text = dac.record(found, "python -m yanbal.dac")
    assert "generated by yanbal.dac" in text.splitlines()[0]
    assert text.splitlines()[-1] == "least step 0.0999 dB, misses the floor of 0.1 dB"
    at_floor = dac.Study(way, (range_row("tt", 0.1, 0.4),), (), ())
    assert dac.record(at_floor, "run").splitlines()[-1].endswith("meets the floor of 0.1 dB")


def test_block_way_is_the_block():
    way = next(way for way in dac.ways() if way.name == "block")
    assert way.block == lna.Lna()
