# ----------------------------------------------------------------------
# test_sizing_steps.py      sizing steps without ngspice
# ----------------------------------------------------------------------

import importlib
import math
import pickle
import shutil
from dataclasses import fields, replace

import numpy
import pytest

from yanbal import build, inventory, lna, sizing

UNIT_A = sizing.UNIT_A
SEARCH = importlib.import_module("yanbal.sizing.search")
RUNS   = importlib.import_module("yanbal.sizing.runs")
REPORT = importlib.import_module("yanbal.sizing.report")
NAN    = float("nan")

SPEC = sizing.Specification(rsrc=50.0, cload=100e-15, fop=2.4e9, fmin=0.5e9, fmax=2.5e9,
                            gain_diff_min_db=14.0, nf_max_db=5.5, s11_max_db=-10.0,
                            supply_max_ma=8.0)

# DAC balances in mirror units, each need BAND_UNITS either side
NEEDS_UNITS = [[10, 12], [20, 31], [20, 32], [40.3, 55.1, 47.9], [12.5], [60, 95, 61],
               [200, 893]]
LOW_NEEDS_UNITS = [[5, 6], [3]]
BAND_UNITS = 1.5

# pickles without a report
GARBLED_PICKLES = {
    "empty":     b"",
    "text":      b"garbled",
    "truncated": pickle.dumps({"figures": [1.0, 2.0]})[:-4],
    "foreign":   pickle.dumps({"figures": [1.0, 2.0]}),
}
UNCAUGHT_PICKLES = {
    "bad_integer":    b"I1x\n.",
    "missing_module": b"cyanbal.absent\nReport\n)\x81.",
}


def point(corner: str, gain_diff: float, nf: float, s11: float, supply: float) -> sizing.Point:
    """A point at a corner with the given margins to SPEC."""
    figures = {"gain_diff_fop_db": SPEC.gain_diff_min_db + gain_diff,
               "nf_fop_db":        SPEC.nf_max_db - nf,
               "s11_worst_db":     SPEC.s11_max_db - s11,
               "supply_ma":        SPEC.supply_max_ma - supply}
    return sizing.Point(corner, None, figures, 100e-6)


def judged(name: str, corners: dict[str, tuple], error: str = "") -> sizing.Judged:
    """A judged candidate with margins (gain_diff, nf, s11, supply) at each corner."""
    points = {corner: point(corner, *values) for corner, values in corners.items()}
    return sizing.Judged(sizing.Candidate(name, lna.Core()), SPEC, points, error)


def names(items: list[sizing.Judged]) -> list[str]:
    return [item.candidate.name for item in items]


def best_reflection_db(capacitance_f: float) -> float:
    """Least |Gamma| over a fine range of input conductance at fmax."""
    conductance = numpy.linspace(1e-4, 0.2, 400001)
    admittance = conductance + 2j * math.pi * SPEC.fmax * capacitance_f
    gamma = abs((1 / SPEC.rsrc - admittance) / (1 / SPEC.rsrc + admittance))
    return 20 * math.log10(gamma.min())


def need(low_units: float, high_units: float, balance_units: float | None = None,
         db_per_unit: float | None = None, peak_units: float | None = None) -> sizing.Need:
    """A need in mirror units, balanced at its middle unless told."""
    if balance_units is None:
        balance_units = (low_units + high_units) / 2
    return sizing.Need(low_units * UNIT_A, balance_units * UNIT_A, high_units * UNIT_A,
                       None if db_per_unit is None else db_per_unit / UNIT_A,
                       None if peak_units is None else peak_units * UNIT_A)


def banded(balances_units: list[float], db_per_unit: float | None = None) -> list[sizing.Need]:
    return [need(units - BAND_UNITS, units + BAND_UNITS, units, db_per_unit)
            for units in balances_units]


def dac_by_search(needs: list[sizing.Need]) -> sizing.Dac | None:
    """Every DAC tried code by code: codes 1 to 14 hold each need, 1111b under each peak."""
    units = [(item.low_a / UNIT_A, item.high_a / UNIT_A) for item in needs]
    median = sorted(item.balance_a for item in needs)
    median = (median[(len(median) - 1) // 2] + median[len(median) // 2]) / 2 / UNIT_A
    covering = None
    for lsb in range(1, 64):
        fitting = []
        for fixed in range(0, 1000):
            held = all(any(low - 1e-9 <= fixed + lsb * code <= high + 1e-9 for code in range(1, 15))
                       for low, high in units)
            under = all(item.peak_a is None or (fixed + 15 * lsb) * UNIT_A < item.peak_a
                        for item in needs)
            if held and under:
                fitting.append(fixed)
        if not fitting:
            continue
        fixed = sorted(fitting, key=lambda value: (round(abs(value + 8 * lsb - median), 6),
                                                   value))[0]
        found = sizing.Dac(fixed, lsb)
        if all(item.db_per_a is None or abs(item.db_per_a) * lsb * UNIT_A >= 0.1 - 1e-12
               for item in needs):
            return found
        covering = covering or found
    return covering


@pytest.fixture
def scratch(request):
    """A folder of this test's own under build/, removed afterwards."""
    parent = build.ROOT / "build" / "test_sizing_steps"
    folder = parent / request.node.name.replace("[", "_").replace("]", "")
    shutil.rmtree(folder, ignore_errors=True)
    yield folder
    shutil.rmtree(folder, ignore_errors=True)
    if parent.exists() and not any(parent.iterdir()):
        parent.rmdir()


@pytest.fixture
def empty_path(tmp_path, monkeypatch):
    bare = tmp_path / "bin"
    bare.mkdir()
    monkeypatch.setenv("PATH", str(bare))


# ----------------------------------------------------------------------
# Crossing of the gain imbalance
# ----------------------------------------------------------------------

def test_crossing_by_hand():
    index, current, phase = sizing.crossing([100e-6, 400e-6], [1.0, -3.0], [2.0, 6.0])
    assert index == 0
    assert current == pytest.approx(100e-6 * 4 ** 0.25)
    assert phase == pytest.approx(3.0)


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("first", [0, 3])
def test_crossing_early_and_late(sign, first):
    currents = [50e-6, 100e-6, 200e-6, 400e-6, 800e-6]
    gains = [sign * (2.0 if step <= first else -2.0) for step in range(5)]
    phases = [10.0 * step for step in range(5)]
    index, current, phase = sizing.crossing(currents, gains, phases)
    assert index == first
    assert current == pytest.approx(math.sqrt(currents[first] * currents[first + 1]))
    assert phase == pytest.approx(10.0 * first + 5.0)


def test_crossing_takes_the_first_of_two():
    found = sizing.crossing([1e-4, 2e-4, 3e-4, 4e-4], [1.0, -1.0, -1.0, 1.0], [0.0] * 4)
    assert found[0] == 0


def test_crossing_on_a_step():
    assert sizing.crossing([1e-4, 2e-4, 3e-4], [1.0, 0.0, -1.0], [0.0, 5.0, 9.0]) == (1, 2e-4, 5.0)
    assert sizing.crossing([1e-4, 2e-4, 3e-4], [2.0, 1.0, 0.0], [0.0, 5.0, 9.0]) == (2, 3e-4, 9.0)


def test_crossing_just_short_of_zero_fails():
    with pytest.raises(sizing.SizingError, match="keeps its sign"):
        sizing.crossing([1e-4, 2e-4, 3e-4], [2.0, 1.0, 1e-9], [0.0, 5.0, 9.0])


@pytest.mark.parametrize("currents, gains, phases", [
    ([], [], []),
    ([1e-4, 2e-4], [1.0], [0.0, 0.0]),
    ([1e-4, 2e-4], [1.0, -1.0], [0.0]),
    ([1e-4, 2e-4], [1.0, NAN], [0.0, 0.0]),
    ([1e-4, NAN], [1.0, -1.0], [0.0, 0.0]),
    ([1e-4, 2e-4], [1.0, -1.0], [0.0, math.inf]),
    ([2e-4, 2e-4], [1.0, -1.0], [0.0, 0.0]),
    ([3e-4, 2e-4], [1.0, -1.0], [0.0, 0.0]),
    ([1e-4], [1.0], [0.0]),
], ids=["empty", "ragged_gains", "ragged_phases", "nan_gain", "nan_current", "inf_phase",
        "equal_currents", "falling_currents", "one_step"])
def test_crossing_refuses_a_garbled_table(currents, gains, phases):
    with pytest.raises(sizing.SizingError):
        sizing.crossing(currents, gains, phases)


@pytest.mark.parametrize("currents", [[0.0, 1e-4], [-1e-4, 1e-4]], ids=["zero", "negative"])
def test_crossing_refuses_a_current_that_is_not_positive(currents):
    with pytest.raises(sizing.SizingError):
        sizing.crossing(currents, [1.0, -1.0], [0.0, 0.0])


# ----------------------------------------------------------------------
# Band, slope and gain peak of a balance table
# ----------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["falling", "rising"])
def test_band_by_hand(sign):
    # zero at 200 uA, 0.1 dB a third of the way to each end in log current
    low, high = sizing.band([1e-4, 4e-4], [sign * 0.3, -sign * 0.3])
    assert low == pytest.approx(2e-4 * 2 ** (-1 / 3))
    assert high == pytest.approx(2e-4 * 2 ** (1 / 3))


def test_band_just_inside_and_just_outside():
    # steps at 200 and 300 uA just inside, on and just outside 0.1 dB
    currents = [1e-4, 2e-4, 3e-4, 4e-4]
    low, high = sizing.band(currents, [0.5, 0.0999, -0.0999, -0.5])
    assert low < 2e-4 and high > 3e-4
    low, high = sizing.band(currents, [0.5, 0.1, -0.1, -0.5])
    assert (low, high) == pytest.approx((2e-4, 3e-4), rel=1e-12)
    low, high = sizing.band(currents, [0.5, 0.1001, -0.1001, -0.5])
    assert 2e-4 < low < high < 3e-4


def test_band_runs_to_the_ends_of_the_table():
    assert sizing.band([1e-4, 2e-4, 3e-4], [0.05, 0.0, -0.08]) == (1e-4, 3e-4)


def test_band_stops_at_the_first_step_past_the_band():
    # the imbalance comes back within 0.1 dB above, but the band ends before
    low, high = sizing.band([1e-4, 2e-4, 3e-4, 4e-4], [0.05, -0.05, -0.3, -0.05])
    assert low == 1e-4
    assert 2e-4 < high < 3e-4


@pytest.mark.parametrize("currents, gains, within_db", [
    ([], [], 0.1),
    ([1e-4, 2e-4], [1.0, NAN], 0.1),
    ([1e-4, 2e-4], [1.0, 0.5], 0.1),
    ([1e-4, 2e-4], [1.0, -1.0], 0.0),
    ([1e-4, 2e-4], [1.0, -1.0], NAN),
], ids=["empty", "nan_gain", "no_zero", "no_band", "nan_band"])
def test_band_refuses_a_garbled_table(currents, gains, within_db):
    with pytest.raises(sizing.SizingError):
        sizing.band(currents, gains, within_db)


def test_balance_slope_by_hand():
    assert sizing.balance_slope([1e-4, 2e-4, 3e-4], [0.5, 0.1, -0.3]) == pytest.approx(-4000.0)
    assert sizing.balance_slope([1e-4, 2e-4, 3e-4], [0.5, 0.2, 0.0]) == pytest.approx(-2000.0)
    with pytest.raises(sizing.SizingError):
        sizing.balance_slope([1e-4], [0.0])


def test_gain_per_lsb_by_hand():
    found = sizing.Balance(150e-6, 0.0, (1e-4, 2e-4), (0.5, -0.5))
    assert sizing.gain_per_lsb_db(found, sizing.Dac(15, 2)) == pytest.approx(-1e4 * 2 * UNIT_A)


PEAK_CURRENTS = [1e-4, 2e-4, 4e-4, 8e-4, 16e-4]


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["falling", "rising"])
def test_gain_peak_of_an_even_turn(sign):
    # 0.3 dB a doubling squared about 400 uA
    gains = [sign * (0.3 * step ** 2 - 0.5) for step in (-2, -1, 0, 1, 2)]
    assert sizing.gain_peak(PEAK_CURRENTS, gains) == pytest.approx(4e-4)


def test_gain_peak_of_a_steep_fall_lies_before_the_turn():
    peak = sizing.gain_peak(PEAK_CURRENTS, [0.7, -0.2, -0.5, 1.0, 3.0])
    assert 2e-4 < peak < 4e-4


def test_gain_peak_on_a_flat_step():
    peak = sizing.gain_peak(PEAK_CURRENTS, [0.7, -0.2, -0.5, -0.5, 1.0])
    assert 2e-4 < peak < 8e-4


@pytest.mark.parametrize("gains", [[0.7, -0.2, -0.5, -0.6, -0.65], [0.7, -0.2, -0.5]],
                         ids=["still_falling", "short_table"])
def test_gain_peak_unseen(gains):
    assert sizing.gain_peak(PEAK_CURRENTS[:len(gains)], gains) is None


# ----------------------------------------------------------------------
# Needs of the samples
# ----------------------------------------------------------------------

def test_need_of_a_sample_by_hand():
    gains = (0.7, -0.2, -0.5, -0.2, 0.7)
    entry = sizing.Sample("ss_hot@27", 3, 1e-4 * 2 ** (7 / 9), 1.0, 1.25, tuple(PEAK_CURRENTS),
                          gains)
    found = entry.need
    low, high = sizing.band(PEAK_CURRENTS, list(gains))
    assert found.balance_a == pytest.approx(entry.ibcs_a / 1.25)
    assert (found.low_a, found.high_a) == pytest.approx((low / 1.25, high / 1.25))
    assert found.db_per_a == pytest.approx(sizing.balance_slope(PEAK_CURRENTS, list(gains)) * 1.25)
    assert found.peak_a == pytest.approx(4e-4 / 1.25)


@pytest.mark.parametrize("chain, currents", [(1.0, ()), (NAN, (1e-4, 2e-4)), (0.0, (1e-4, 2e-4))],
                         ids=["no_table", "nan_chain", "zero_chain"])
def test_need_of_a_garbled_sample_fails(chain, currents):
    gains = (0.5, -0.5)[:len(currents)]
    entry = sizing.Sample("ff_cold@27", 1, 1.5e-4, 0.0, chain, currents, gains)
    with pytest.raises(sizing.SizingError):
        entry.need


@pytest.mark.parametrize("values", [
    dict(low_units=NAN, high_units=11), dict(low_units=10, high_units=math.inf),
    dict(low_units=0.0, high_units=11), dict(low_units=-10, high_units=11),
    dict(low_units=10, high_units=11, balance_units=11.5),
    dict(low_units=10, high_units=11, balance_units=9.9),
    dict(low_units=10, high_units=11, db_per_unit=NAN),
    dict(low_units=10, high_units=11, peak_units=0.0),
    dict(low_units=10, high_units=11, peak_units=NAN)], ids=str)
def test_need_refuses_garbled_values(values):
    with pytest.raises(sizing.SizingError):
        need(**values)


def test_spread_takes_the_short_form_and_the_crossings(monkeypatch, tmp_path):
    seen = []
    monkeypatch.setattr(RUNS, "views", lambda core, folder: {})
    monkeypatch.setattr(RUNS.build, "extract", lambda cells, folder: {})
    monkeypatch.setattr(RUNS, "sample", lambda task: seen.append(task[2:4]) or task[2:4])
    found = sizing.spread(sizing.Candidate("core", lna.Core()), SPEC, tmp_path, 2, 1)
    assert seen == [(corner, seed) for corner in ("ss_hot@27", "ff_cold@27", "ss_hot_rcl@27",
                                                  "ff_hot_rch@27") for seed in (1, 2)]
    assert len(found) == 8


# ----------------------------------------------------------------------
# DAC
# ----------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_dac_by_hand(order):
    # 10 and 12 units held by an LSB of 1, 1000b nearest the median of 11
    assert sizing.choose_dac([need(9.5, 10.5), need(11.6, 12.4)][::order]) == sizing.Dac(3, 1)

    # 20 and 34 units need an LSB of 2; 1000b at 26 or 28 units about 27, the lower
    assert sizing.choose_dac([need(19.6, 20.4), need(33.6, 34.4)][::order]) == sizing.Dac(10, 2)


def test_dac_at_the_edge_of_each_lsb():
    # codes 1 and 14 at the edges of the needs
    dac = sizing.choose_dac([need(19.5, 20.0, 19.8), need(33.0, 33.5, 33.2)])
    assert dac == sizing.Dac(19, 1)
    assert (dac.reach(20 * UNIT_A), dac.reach(33 * UNIT_A)) == pytest.approx((1, 14))
    assert sizing.choose_dac([need(19.5, 20.0, 19.8), need(33.01, 34.5)]).lsb_units == 2

    # the largest LSB
    assert sizing.choose_dac([need(100, 100), need(919, 919)]) == sizing.Dac(37, 63)
    with pytest.raises(sizing.RangeError, match="63-unit"):
        sizing.choose_dac([need(100, 100), need(920, 920)])


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_dac_refuses_a_need_at_code_0_or_15(order):
    # 10 and 23 units sit at codes 1 and 14 of 9 + 1
    assert sizing.choose_dac([need(10, 10), need(23, 23)][::order]) == sizing.Dac(9, 1)

    # 10 and 24 units would sit at 0 and 14 of 10 + 1, or 1 and 15 of 9 + 1
    dac = sizing.choose_dac([need(10, 10), need(24, 24)][::order])
    assert dac == sizing.Dac(0, 2)
    assert {dac.code_for(10 * UNIT_A), dac.code_for(24 * UNIT_A)} == {5, 12}


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_dac_places_1000b_at_the_median_not_the_middle(order):
    needs = [need(10, 10.4, 10.2), need(10.6, 11.4, 11.0), need(19, 19.4, 19.2)][::order]

    # median 11 units; the middle of 10.2 and 19.2 would give 7 + 1
    assert sizing.choose_dac(needs) == sizing.Dac(5, 1)
    assert sizing.choose_dac(needs, 16 * UNIT_A) == sizing.Dac(8, 1)
    assert sizing.choose_dac(needs, 14.7 * UNIT_A) == sizing.Dac(7, 1)


@pytest.mark.parametrize("peak_units, fixed", [(21.5, 6), (22.0, 6), (22.01, 7), (None, 7)],
                         ids=str)
def test_dac_keeps_1111b_below_the_gain_peak(peak_units, fixed):
    # 10 and 20 units hold 6 + 1 to 9 + 1, 1000b nearest 15.2 units at 7 + 1
    needs = [need(10, 10.4), need(20, 20.4, peak_units=peak_units)]
    assert sizing.choose_dac(needs) == sizing.Dac(fixed, 1)


def test_dac_with_every_top_past_the_gain_peak_fails():
    with pytest.raises(sizing.RangeError, match="gain peak"):
        sizing.choose_dac([need(10, 10.4), need(20, 20.4, peak_units=21.0)])


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
@pytest.mark.parametrize("db_per_unit, dac", [
    (0.05, sizing.Dac(0, 2)), (0.0499, sizing.Dac(0, 5)), (0.001, sizing.Dac(7, 1))], ids=str)
def test_dac_prefers_steps_of_a_tenth_of_a_db(db_per_unit, dac, order):
    # 0.05 dB a unit buys 0.1 dB at an LSB of 2; 0.0499 first at 5, the next
    # LSB that holds both; 0.001 never, so the least LSB that holds them
    needs = [need(10, 10.4, db_per_unit=db_per_unit), need(20, 20.4, db_per_unit=-db_per_unit)]
    assert sizing.choose_dac(needs[::order]) == dac


def test_dac_steps_judged_where_a_slope_is_known():
    needs = [need(10, 10.4, db_per_unit=0.05), need(20, 20.4)]
    assert sizing.choose_dac(needs) == sizing.Dac(0, 2)


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
@pytest.mark.parametrize("db_per_unit", [None, 0.04], ids=["no_slope", "slope"])
@pytest.mark.parametrize("balances", NEEDS_UNITS + LOW_NEEDS_UNITS, ids=str)
def test_dac_against_a_search(balances, db_per_unit, order):
    needs = banded(sorted(balances)[::order], db_per_unit)
    expected = dac_by_search(needs)
    assert expected is not None
    dac = sizing.choose_dac(needs)
    assert dac == expected
    assert all(dac.codes_within(item) for item in needs)


def test_dac_refuses_needs_that_no_code_holds():
    # 60 and 61 units need an LSB of 1, which cannot reach 95
    needs = [need(59.8, 60.2), need(60.8, 61.2), need(94.8, 95.2)]
    assert dac_by_search(needs) is None
    with pytest.raises(sizing.RangeError, match="holds every need"):
        sizing.choose_dac(needs)


@pytest.mark.parametrize("needs", [[], [1e-4], [need(10, 11), 1e-4]],
                         ids=["empty", "float", "mixed"])
def test_dac_refuses_garbled_needs(needs):
    # garbled input is no range that a later finalist could hold
    with pytest.raises(sizing.SizingError) as refusal:
        sizing.choose_dac(needs)
    assert not isinstance(refusal.value, sizing.RangeError)


@pytest.mark.parametrize("median_a", [NAN, 0.0, -1e-4], ids=["nan", "zero", "negative"])
def test_dac_refuses_a_garbled_median(median_a):
    with pytest.raises(sizing.SizingError):
        sizing.choose_dac([need(10, 11)], median_a)


def test_dac_codes():
    dac = sizing.Dac(16, 2)
    assert dac.current_a(0) == pytest.approx(16 * UNIT_A)
    assert dac.current_a(15) == pytest.approx(46 * UNIT_A)
    for code in (-1, 16):
        with pytest.raises(sizing.SizingError, match="outside"):
            dac.current_a(code)

    # nearest code, clamped
    assert dac.code_for(21.9 * UNIT_A) == 3
    assert dac.code_for(22.1 * UNIT_A) == 3
    assert dac.code_for(2 * UNIT_A) == 0
    assert dac.code_for(100 * UNIT_A) == 15

    # reach unclamped
    assert dac.reach(2 * UNIT_A) == pytest.approx(-7)
    assert dac.reach(100 * UNIT_A) == pytest.approx(42)

    # codes 1 to 14 within a need
    assert dac.codes_within(need(19.9, 24.1)) == [2, 3, 4]
    assert dac.codes_within(need(14, 18)) == [1]
    assert dac.codes_within(need(44, 50)) == [14]
    assert dac.codes_within(need(18.5, 19.5)) == []


def test_dac_code_for_refuses_nan():
    with pytest.raises(sizing.SizingError):
        sizing.Dac(16, 2).code_for(NAN)


def test_dac_summary_by_hand():
    needs = [need(20, 21, 20.5, db_per_unit=0.1, peak_units=60),
             need(30, 34, 32, db_per_unit=-0.02), need(40, 41, 40.5, peak_units=55)]
    found = sizing.dac_summary(sizing.Dac(16, 2), needs, 32 * UNIT_A)
    assert found["code_low"] == 2 and found["code_high"] == 12
    assert found["held"] == 3 and found["count"] == 3 and found["peaks"] == 2
    assert found["median_code"] == pytest.approx(8)
    assert found["step_low_db"] == pytest.approx(0.04)
    assert found["step_high_db"] == pytest.approx(0.2)
    assert found["peak_low_a"] == pytest.approx(55 * UNIT_A)
    assert (found["band_low_a"], found["band_high_a"]) == pytest.approx((20 * UNIT_A, 41 * UNIT_A))


# ----------------------------------------------------------------------
# Phase trim
# ----------------------------------------------------------------------

def test_trim_unit_by_hand():
    assert sizing.trim_unit_ff(1.0, 1.0, 1.0) == pytest.approx(2.0)
    assert sizing.trim_unit_ff(3.0, 0.0, 0.0) == pytest.approx(3.0)
    for step_ff, coff_ff, plate_ff in [(0.5, 3.0, 1.2), (4.0, 0.4, 0.1)]:
        unit_ff = sizing.trim_unit_ff(step_ff, coff_ff, plate_ff)
        shunt_ff = coff_ff + plate_ff
        assert unit_ff - unit_ff * shunt_ff / (unit_ff + shunt_ff) == pytest.approx(step_ff)


def test_unit_side_by_hand():
    assert sizing.unit_side_um(2.0 * 3.3 ** 2) == pytest.approx(3.0)
    assert sizing.unit_side_um(2.0 * 3.32 ** 2) == pytest.approx(3.0)
    assert sizing.unit_side_um(2.0 * 3.33 ** 2) == pytest.approx(3.05)
    assert sizing.unit_side_um(sizing.compensation_unit_ff()) == pytest.approx(2.0)

    # least side
    assert sizing.unit_side_um(2.0 * 2.35 ** 2) == pytest.approx(2.05)
    assert sizing.unit_side_um(2.0 * 2.3 ** 2) == pytest.approx(2.0)
    assert sizing.unit_side_um(2.0 * 2.1 ** 2) == pytest.approx(2.0)


def trim_codes(trim: sizing.Trim, phases: list[float], deg_per_ff: float,
               present_ff: float) -> list[float]:
    """Unrounded code at which the bank brings each phase to zero."""
    return [(present_ff - phase / deg_per_ff - trim.fixed_ff) / trim.step_ff for phase in phases]


def test_trim_by_hand():
    # phases -1 and 2 deg need 0 and 30 fF, codes 1 and 6 of 6 fF steps
    trim = sizing.choose_trim([-1.0, 2.0], -0.1, 10.0, 3.0, 1.0, "OUTP")
    assert trim.step_deg == pytest.approx(0.6)
    assert trim.step_ff == pytest.approx(6.0)
    assert trim.fixed_ff == pytest.approx(-6.0)
    assert trim.at_default_ff == pytest.approx(18.0)
    assert trim.unit_ff == pytest.approx((6.0 + math.sqrt(132.0)) / 2)
    assert trim.side_um == sizing.unit_side_um(trim.unit_ff)
    assert trim.output == "OUTP"
    assert (trim.least_code, trim.most_code, trim.median_code) == pytest.approx((1.0, 6.0, 3.5))


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
@pytest.mark.parametrize("deg_per_ff", [0.05, -0.08])
def test_trim_bank_covers_every_phase(deg_per_ff, order):
    phases = sorted([-3.1, -0.4, 0.2, 1.7, 2.5])[::order]
    present_ff = 30.0
    trim = sizing.choose_trim(phases, deg_per_ff, present_ff, 1.0, 0.5, "OUTN")
    assert trim.step_deg == pytest.approx((2.5 + 3.1) / 5)

    # every phase within half a step of a code from 001b to 110b
    for phase in phases:
        left = [phase + deg_per_ff * (trim.fixed_ff + code * trim.step_ff - present_ff)
                for code in range(1, sizing.TRIM_CODES - 1)]
        assert min(abs(value) for value in left) <= trim.step_deg / 2 + 1e-9
    codes = trim_codes(trim, phases, deg_per_ff, present_ff)
    assert (min(codes), max(codes)) == pytest.approx((1.0, 6.0))

    # the median 0.2 deg within one code of 100b
    assert trim.at_default_ff == pytest.approx(trim.fixed_ff + 4 * trim.step_ff)
    median = trim_codes(trim, [0.2], deg_per_ff, present_ff)[0]
    assert median == pytest.approx(trim.median_code)
    assert abs(median - 4) <= 1


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
@pytest.mark.parametrize("sign, step_ff, median_code", [(1.0, 48.5 / 4, 5.0),
                                                        (-1.0, 48.5 / 3, 3.0)],
                         ids=["median_low", "median_high"])
def test_trim_step_grows_to_bring_the_median_within_one_code(sign, step_ff, median_code, order):
    # three phases close together and one 5 deg away: the ends alone ask
    # 10 fF a step, but the median then lies more than a code from 100b
    phases = [sign * value for value in (0.0, 0.1, 0.2, 5.0)][::order]
    trim = sizing.choose_trim(phases, 0.1, 0.0, 1.0, 0.5, "OUTP")
    assert trim.step_ff == pytest.approx(step_ff)
    assert trim.median_code == pytest.approx(median_code)
    codes = trim_codes(trim, phases, 0.1, 0.0)
    assert min(codes) >= 1 - 1e-9 and max(codes) <= 6 + 1e-9


def test_trim_places_100b_at_the_median_where_the_step_leaves_room():
    # a step of 0.1 deg, the least, leaves room to centre 100b on 0.05 deg
    trim = sizing.choose_trim([0.0, 0.1], 0.1, 0.0, 1.0, 0.5, "OUTP")
    assert trim.step_deg == pytest.approx(0.1)
    assert trim.median_code == pytest.approx(4.0)
    assert (trim.least_code, trim.most_code) == pytest.approx((3.5, 4.5))

    # a median given apart from the phases
    trim = sizing.choose_trim([0.0, 0.1], 0.1, 0.0, 1.0, 0.5, "OUTP", median_deg=0.0)
    assert trim.median_code == pytest.approx(4.0)
    assert trim_codes(trim, [0.0], 0.1, 0.0)[0] == pytest.approx(4.0)


def test_trim_step_limit():
    # phases 9.99 deg apart need five steps of just under 2 deg
    assert sizing.choose_trim([0.0, 9.99], 0.1, 0.0, 1.0, 0.5, "OUTP").step_deg \
        == pytest.approx(1.998)
    with pytest.raises(sizing.RangeError, match="step"):
        sizing.choose_trim([0.0, 10.01], 0.1, 0.0, 1.0, 0.5, "OUTP")
    assert sizing.choose_trim([1.2], 0.1, 0.0, 1.0, 0.5, "OUTP").step_deg == pytest.approx(0.1)


@pytest.mark.parametrize("phases, deg_per_ff, median_deg", [
    ([], 0.1, None), ([0.0, NAN], 0.1, None), ([0.0, 1.0], 0.0, None), ([0.0, 1.0], NAN, None),
    ([0.0, 1.0], 0.1, NAN), ([0.0, 1.0], 0.1, math.inf)],
    ids=["empty", "nan_phase", "still", "nan_slope", "nan_median", "inf_median"])
def test_trim_refuses_garbled_phases(phases, deg_per_ff, median_deg):
    with pytest.raises(sizing.SizingError):
        sizing.choose_trim(phases, deg_per_ff, 0.0, 1.0, 0.5, "OUTP", median_deg)


@pytest.mark.parametrize("phases", [[], [0.0, NAN]], ids=["empty", "nan"])
def test_median_phase_refuses_garbled_phases(phases):
    with pytest.raises(sizing.SizingError):
        sizing.median_phase_deg(phases)


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_place_trim_loads_the_output_that_leads_at_the_median(monkeypatch, order):
    # the middle of -1.2 and +1.1 deg lags but the median leads, so the
    # bank goes on OUTP; the core's compensation is taken out first
    monkeypatch.setattr(REPORT, "phase_per_farad", lambda model, output: -0.01e15)
    item = sizing.Candidate("core", lna.Core(compensation_on="OUTN", compensation_units=1))
    present_ff = sizing.compensation_unit_ff()
    bare = [-1.2, 1.0, 1.0, 1.1][::order]
    phases = [value - 0.01 * present_ff for value in bare]
    found = {"coff_ff": 7.5, "plate_ff": 11.0}
    trim, final = sizing.place_trim(item, None, phases, found)
    assert trim == sizing.choose_trim(bare, -0.01, 0.0, 7.5, 11.0, "OUTP")
    assert trim.at_default_ff == pytest.approx(45.0)
    assert final.core.compensation_on == "OUTP"
    assert final.core.compensation_units == 4

    # the median of the short form's samples, when given, places 100b
    trim, _ = sizing.place_trim(item, None, phases, found, 0.5 - 0.01 * present_ff)
    assert trim == sizing.choose_trim(bare, -0.01, 0.0, 7.5, 11.0, "OUTP", 0.5)
    assert trim.at_default_ff == pytest.approx(18.0)


@pytest.mark.parametrize("coff_ff, plate_ff", [(NAN, 0.5), (1.0, NAN), (-100.0, 0.5)],
                         ids=["nan_coff", "nan_plate", "negative_coff"])
def test_trim_refuses_garbled_shunts(coff_ff, plate_ff):
    with pytest.raises(sizing.SizingError):
        sizing.choose_trim([0.0, 1.0], 0.1, 0.0, coff_ff, plate_ff, "OUTP")


@pytest.mark.parametrize("unit_ff", [0.0, -1.0, NAN], ids=["zero", "negative", "nan"])
def test_unit_side_refuses_a_garbled_unit(unit_ff):
    with pytest.raises(sizing.SizingError):
        sizing.unit_side_um(unit_ff)


# ----------------------------------------------------------------------
# Capacitance limit on IN
# ----------------------------------------------------------------------

@pytest.mark.parametrize("s11_db", [-10.0, -12.0, -20.0])
def test_capacitance_limit_against_a_search(s11_db):
    limit_f = sizing.capacitance_limit_f(SPEC, s11_db)
    assert best_reflection_db(limit_f) == pytest.approx(s11_db, abs=1e-3)
    assert best_reflection_db(0.99 * limit_f) < s11_db
    assert best_reflection_db(1.01 * limit_f) > s11_db + 0.05


def test_capacitance_limit_scales_with_the_port():
    wider = replace(SPEC, rsrc=100.0, fmax=5e9)
    assert sizing.capacitance_limit_f(wider, -10.0) \
        == pytest.approx(sizing.capacitance_limit_f(SPEC, -10.0) / 4)


@pytest.mark.parametrize("s11_db", [0.0, 1.0, NAN], ids=["zero", "positive", "nan"])
def test_capacitance_limit_refuses_a_garbled_s11(s11_db):
    with pytest.raises(sizing.SizingError):
        sizing.capacitance_limit_f(SPEC, s11_db)


# ----------------------------------------------------------------------
# Margins and ranking
# ----------------------------------------------------------------------

def test_margins_by_hand():
    figures = {"gain_diff_fop_db": 16.5, "nf_fop_db": 4.0, "s11_worst_db": -13.0,
               "supply_ma": 9.0, "idd_ma": 8.9}
    assert sizing.margins(figures, SPEC) == pytest.approx(
        {"gain_diff": 2.5, "nf": 1.5, "s11": 3.0, "supply": -1.0})


@pytest.mark.parametrize("missing", ["gain_diff_fop_db", "nf_fop_db", "s11_worst_db",
                                     "supply_ma"])
def test_margins_refuse_a_missing_figure(missing):
    figures = point("tt", 1.0, 1.0, 1.0, 1.0).ngspice
    del figures[missing]
    with pytest.raises(sizing.SizingError, match=missing):
        sizing.margins(figures, SPEC)


def test_margins_refuse_nan():
    figures = point("tt", 1.0, 1.0, 1.0, 1.0).ngspice
    figures["nf_fop_db"] = NAN
    with pytest.raises(sizing.SizingError):
        sizing.margins(figures, SPEC)


@pytest.mark.parametrize("first, second", [(0.5, 2.0), (2.0, 0.5)])
def test_least_margin_in_either_order(first, second):
    table = {"tt": {"nf": first}, "ss_hot": {"nf": second}}
    assert sizing.least_margin(table, "nf") == ("tt" if first < second else "ss_hot", 0.5)


def test_least_margin_of_nothing_fails():
    with pytest.raises(sizing.SizingError):
        sizing.least_margin({}, "nf")


def test_least_margin_refuses_a_missing_row():
    with pytest.raises(sizing.SizingError):
        sizing.least_margin({"tt": {"nf": 1.0}, "ss_hot": {"s11": 1.0}}, "nf")


@pytest.mark.parametrize("order", [1, -1], ids=["nan_first", "nan_last"])
def test_least_margin_refuses_nan(order):
    table = dict(list({"tt": {"nf": NAN}, "ss_hot": {"nf": 1.0}}.items())[::order])
    with pytest.raises(sizing.SizingError):
        sizing.least_margin(table, "nf")


def test_lesser_takes_the_worse_row_at_its_worst_corner():
    item = judged("a", {"tt": (3.0, 1.2, 4.0, 2.0), "ss_hot": (3.0, 2.0, 0.7, 2.0)})
    assert item.least("nf") == pytest.approx(1.2)
    assert item.least("s11") == pytest.approx(0.7)
    assert item.lesser == pytest.approx(0.7)
    swapped = judged("b", {"tt": (3.0, 0.6, 4.0, 2.0), "ss_hot": (3.0, 2.0, 0.7, 2.0)})
    assert swapped.lesser == pytest.approx(0.6)


def test_lesser_of_a_failed_candidate():
    good = {"ss_hot": (3.0, 1.0, 1.0, 2.0)}
    assert judged("a", good, "ngspice failed").lesser == -math.inf
    assert judged("a", {}).lesser == -math.inf
    assert not judged("a", good, "ngspice failed").within
    assert not judged("a", {}).within


@pytest.mark.parametrize("gain_diff, supply, within", [
    (1.0, 1.0, True), (0.99, 1.0, False), (1.0, 0.99, False)])
def test_within_at_the_aims(gain_diff, supply, within):
    item = judged("a", {"tt": (5.0, 1.0, 1.0, 5.0), "ss_hot": (gain_diff, 1.0, 1.0, supply)})
    assert item.within is within


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reverse"])
def test_ranked_in_either_order(order):
    items = [judged("within_low", {"ss_hot": (3.0, 1.0, 2.0, 2.0)}),
             judged("within_high", {"ss_hot": (3.0, 3.0, 4.0, 2.0)}),
             judged("outside_best", {"ss_hot": (0.5, 5.0, 5.0, 2.0)}),
             judged("failed", {"ss_hot": (3.0, 9.0, 9.0, 2.0)}, "ngspice failed"),
             judged("within_tie", {"ss_hot": (3.0, 1.0, 2.0, 2.0)})]
    assert names(sizing.ranked(items[::order])) == ["within_high", "within_low", "within_tie",
                                                    "outside_best", "failed"]


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reverse"])
def test_front_in_either_order(order):
    items = [judged("s11_best", {"ss_hot": (3.0, 1.0, 3.0, 2.0)}),
             judged("nf_best", {"ss_hot": (3.0, 3.0, 1.0, 2.0)}),
             judged("between", {"ss_hot": (3.0, 2.0, 2.0, 2.0)}),
             judged("beaten", {"ss_hot": (3.0, 1.5, 1.5, 2.0)}),
             judged("beaten_on_one", {"ss_hot": (3.0, 1.0, 2.5, 2.0)}),
             judged("twin", {"ss_hot": (3.0, 2.0, 2.0, 2.0)}),
             judged("failed", {"ss_hot": (3.0, 9.0, 9.0, 2.0)}, "ngspice failed"),
             judged("empty", {})]
    found = names(sizing.front(items[::order]))
    assert found[0] == "s11_best" and found[-1] == "nf_best"
    assert sorted(found[1:-1]) == ["between", "twin"]


def test_front_uses_the_worst_corner():
    items = [judged("a", {"tt": (3.0, 4.0, 4.0, 2.0), "ss_hot": (3.0, 1.0, 1.0, 2.0)}),
             judged("b", {"tt": (3.0, 2.0, 2.0, 2.0), "ss_hot": (3.0, 2.0, 2.0, 2.0)})]
    assert names(sizing.front(items)) == ["b"]


# ----------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------

def test_label_by_hand():
    assert sizing.label(sizing.START) == "cs2x50_cg80s5_i1.09_lcg6_lcs11_mim120_n12"
    core = replace(sizing.START, cascode_bodies=2, cs_bodies=1, cs_fingers=60, load_cs_units=9,
                   compensation_on="OUTP", compensation_units=4)
    assert sizing.label(core) == "cs1x60_cas2_cg80s5_i1.09_lcg6_lcs9_mim120_p4"
    core = replace(sizing.START, coupling_kind="stack", coupling_units=10, coupling_flipped=True)
    assert sizing.label(core) == "cs2x50_cg80s5_i1.09_lcg6_lcs11_stack10f_n12"


def test_attempts_move_one_aim_each():
    best = sizing.candidate(replace(sizing.START, coupling_kind="stack", coupling_units=10),
                            1.1e-3)
    found = sizing.attempts(best)
    assert list(found) == ["reference", "s11", "nf"]
    assert [len(group) for group in found.values()] == [1, 3, 3]
    assert found["reference"][0].core == replace(sizing.START, cg_bias_units=35)
    names = [item.name for group in found.values() for item in group]
    assert len(set(names)) == len(names)
    moved = {item.name: item.core for group in found.values() for item in group}
    assert moved["s11_fewer_coupling"].coupling_units == 8
    assert moved["s11_coupling_turned"].coupling_flipped is True
    assert moved["s11_smaller_cs"].cs_fingers == best.core.cs_fingers - 10
    assert moved["nf_larger_cs"].cs_fingers == best.core.cs_fingers + 10
    assert moved["nf_more_cg_current"].cg_bias_units > best.core.cg_bias_units
    assert moved["nf_higher_cg_load"].load_cg_units == best.core.load_cg_units - 1


def test_compensation_by_sign():
    core = lna.Core(compensation_on="OUTN", compensation_units=13)
    assert sizing.signed_compensation(core) == 13
    assert sizing.signed_compensation(sizing.compensated(core, -5)) == -5
    assert sizing.compensated(core, -5).compensation_on == "OUTP"
    assert sizing.compensated(core, 1).compensation_units == 1

    # the most units
    most = sizing.COMPENSATION_MOST
    assert sizing.compensated(core, most).compensation_units == most
    assert sizing.compensated(core, -(most + 1)).compensation_units == most
    with pytest.raises(sizing.SizingError, match="no units"):
        sizing.compensated(core, 0)


def test_candidate_by_hand():
    item = sizing.candidate(sizing.START, 1.3e-3)
    assert item.core.cg_bias_units == round(1.3e-3 / 5 / UNIT_A) == 42
    assert item.cg_current_a == pytest.approx(42 * 5 * UNIT_A)
    assert item.name == sizing.label(item.core)
    assert sizing.candidate(lna.Core(), 1.3e-3, "named").name == "named"
    assert sizing.candidate(lna.Core(), 1e-9).core.cg_bias_units == 1


@pytest.mark.parametrize("current_a", [0.0, -1e-3, NAN], ids=["zero", "negative", "nan"])
def test_candidate_refuses_a_garbled_current(current_a):
    with pytest.raises(sizing.SizingError):
        sizing.candidate(lna.Core(), current_a)


def test_grid():
    found = sizing.grid()
    sizes = [sizing.CS_SIZES, sizing.CG_SIZES, sizing.CG_CURRENTS_A, sizing.CG_LOADS,
             sizing.CS_LOADS, sizing.COUPLINGS]
    assert len(found) == math.prod(len(values) for values in sizes)
    assert len({item.name for item in found}) == len(found)
    for item in found:
        core = item.core
        assert lna.Core(**core.settings()) == core
        assert set(core.parts()) >= {"cg_body", "cs_body", "cg_replica", "cs_replica"}
        assert core.cs_replica_fingers % 2 == 0 and core.cg_replica_fingers % 2 == 0
        target = min(sizing.CG_CURRENTS_A, key=lambda current: abs(current - item.cg_current_a))
        assert abs(item.cg_current_a - target) <= core.cg_ratio * UNIT_A / 2 + 1e-12


def test_neighbours_move_one_lever():
    item = sizing.candidate(lna.Core(), 1.1e-3)
    found = sizing.neighbours(item)
    assert len(found) == 2 * len(sizing.MOVES)
    assert len({other.name for other in found} | {item.name}) == len(found) + 1
    settled = item.core.settings()
    for other in found:
        moved = {name: value for name, value in other.core.settings().items()
                 if value != settled[name]}
        lever = next(name for name in moved if name in sizing.MOVES)
        assert abs(moved[lever] - settled[lever]) == sizing.MOVES[lever]
        assert set(moved) <= {lever, "cs_replica_fingers"}
        if lever == "cs_fingers":
            assert other.core.cs_replica_fingers \
                == sizing.replica_fingers(other.core.cs_fingers * other.core.cs_bodies)


def test_neighbours_at_the_lower_limits():
    least = dict(coupling_units=1, load_cs_units=1, load_cg_units=1, cg_bias_units=2,
                 cs_fingers=10)
    found = sizing.neighbours(sizing.Candidate("least", replace(lna.Core(), **least)))
    assert len(found) == len(sizing.MOVES)
    assert all(getattr(other.core, lever) >= value for other in found
               for lever, value in least.items())

    # one step above each
    above = dict(coupling_units=3, load_cs_units=2, load_cg_units=2, cg_bias_units=3,
                 cs_fingers=12)
    found = sizing.neighbours(sizing.Candidate("above", replace(lna.Core(), **above)))
    assert len(found) == 2 * len(sizing.MOVES)


# ----------------------------------------------------------------------
# Core refusals
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, value", [
    ("cg_fingers", 81), ("cg_fingers", 0), ("cg_fingers", 1),
    ("cs_fingers", 79), ("cs_fingers", 0), ("cs_fingers", 1),
    ("cascode_bodies", -1), ("compensation_on", "OUT"), ("compensation_on", "outp"),
    ("cg_bodies", True), ("cascode_bodies", False), ("coupling_units", 20.0),
    ("coupling_kind", "mim3"), ("coupling_kind", "nokit"), ("coupling_flipped", 1),
    ("cg_replica_fingers", 15), ("cg_replica_fingers", 20), ("sink_units", 0)], ids=str)
def test_core_refuses_each_field(name, value):
    with pytest.raises(ValueError, match=name):
        lna.Core(**{name: value})


@pytest.mark.parametrize("values", [
    dict(cg_fingers=2, sink_units=1, sink_replica_series=1, cg_replica_fingers=2),
    dict(cs_fingers=2),
    dict(cascode_bodies=0),
    dict(cascode_bodies=1),
    dict(compensation_on="OUTP"),
    dict(cg_bodies=2, cg_replica_fingers=20),
    dict(cg_fingers=96, sink_units=4, sink_replica_series=2, cg_replica_fingers=12),
], ids=str)
def test_core_just_inside_each_limit(values):
    core = lna.Core(**values)
    assert all(getattr(core, name) == value for name, value in values.items())
    assert core.parts()


@pytest.mark.parametrize("name, values", [
    ("cs_replica_fingers", dict(cs_replica_fingers=5)),
    ("cg_replica_fingers", dict(cg_fingers=10, sink_units=2, cg_replica_fingers=5))], ids=str)
def test_core_refuses_an_odd_replica(name, values):
    with pytest.raises(ValueError, match=name):
        lna.Core(**values)


# ----------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------

ITEM = inventory.RESISTORS["resistor_load"]


def test_extract_refuses_a_folder_outside_the_repository(tmp_path):
    with pytest.raises(build.ExtractError, match="outside the repository"):
        build.extract([ITEM], tmp_path / "cells")


def test_extract_without_tools_fails(scratch, empty_path):
    with pytest.raises(build.ExtractError, match="signoff is not on PATH"):
        build.extract([ITEM], scratch)


def test_extract_without_signoff_fails(scratch, empty_path, monkeypatch):
    monkeypatch.setattr(build, "draw_item", lambda item, folder: folder / f"{item.cell}.mag")
    with pytest.raises(build.ExtractError, match="signoff is not on PATH"):
        build.extract([ITEM], scratch)


def test_extract_returns_a_cached_cell(scratch, empty_path):
    text = f".subckt {ITEM.cell} A B VSS\n.ends\n"
    (scratch / "extracted").mkdir(parents=True)
    (scratch / "extracted" / f"{ITEM.cell}.spice").write_text(text)
    assert build.extract([ITEM, ITEM], scratch) == {ITEM.cell: text}
    assert sorted(path.name for path in scratch.iterdir()) == ["extracted"]


# ----------------------------------------------------------------------
# Saved run
# ----------------------------------------------------------------------

def test_load_a_saved_report(tmp_path):
    report = sizing.Report(**{entry.name: None for entry in fields(sizing.Report)})
    report.workers = 3
    path = tmp_path / "report.pickle"
    path.write_bytes(pickle.dumps(report))
    assert sizing.load(path).workers == 3


def test_load_refuses_a_missing_file(tmp_path):
    with pytest.raises(sizing.SizingError, match="no sizing run"):
        sizing.load(tmp_path / "report.pickle")


@pytest.mark.parametrize("name", sorted(GARBLED_PICKLES))
def test_load_refuses_a_garbled_pickle(tmp_path, name):
    path = tmp_path / "report.pickle"
    path.write_bytes(GARBLED_PICKLES[name])
    with pytest.raises(sizing.SizingError):
        sizing.load(path)


@pytest.mark.parametrize("name", sorted(UNCAUGHT_PICKLES))
def test_load_refuses_a_pickle_it_cannot_read(tmp_path, name):
    path = tmp_path / "report.pickle"
    path.write_bytes(UNCAUGHT_PICKLES[name])
    with pytest.raises(sizing.SizingError):
        sizing.load(path)


# ----------------------------------------------------------------------
# Supply of the samples and the coupling table
# ----------------------------------------------------------------------

def choice_with(supplies: list[float]) -> sizing.Choice:
    entries = [sizing.SampleSupply("ss_hot", seed, 8, value)
               for seed, value in enumerate(supplies, start=1)]
    return sizing.Choice(judged("a", {"tt": (3.0, 1.0, 1.0, 2.0)}), [], sizing.Dac(9, 4), None,
                         None, {}, entries)


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reverse"])
def test_sample_margin_takes_the_most_supply_in_either_order(order):
    found = choice_with([6.2, 7.4, 6.9][::order])
    assert found.sample_margin_ma == pytest.approx(SPEC.supply_max_ma - 7.4)


def test_sample_margin_just_past_the_limit():
    assert choice_with([SPEC.supply_max_ma]).sample_margin_ma == pytest.approx(0.0)
    assert choice_with([SPEC.supply_max_ma + 0.01]).sample_margin_ma < 0


@pytest.mark.parametrize("supplies", [[], [6.0, NAN]], ids=["none", "nan"])
def test_sample_margin_refuses_garbled_supplies(supplies):
    with pytest.raises(sizing.SizingError):
        choice_with(supplies).sample_margin_ma


def coupled(name: str, kind: str, flipped: bool, nf: float, s11: float) -> sizing.Judged:
    core = replace(lna.Core(), coupling_kind=kind, coupling_flipped=flipped,
                   coupling_units=10 if kind == "stack" else 20)
    points = {"ss_hot_rcl": point("ss_hot_rcl", 3.0, nf, s11, 2.0)}
    return sizing.Judged(sizing.Candidate(name, core), SPEC, points)


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reverse"])
def test_couplings_keep_the_best_of_each_kind_and_sense(order):
    items = [coupled("stack_low", "stack", False, 0.2, 1.0),
             coupled("stack_high", "stack", False, 0.4, 1.2),
             coupled("stack_turned", "stack", True, 0.3, 1.1),
             coupled("mim1", "mim1", False, 0.1, 0.5),
             sizing.Judged(sizing.Candidate("failed", lna.Core()), SPEC, {}, "ngspice failed")]
    found = {row["coupling"]: row["item"].candidate.name for row in sizing.couplings(items[::order])}
    assert found == {"stack, C_TOP on IN": "stack_high", "stack, C_BOTTOM on IN": "stack_turned",
                     "mim1, C_TOP on IN": "mim1"}


# ----------------------------------------------------------------------
# Coupling kinds of the core
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kind, units, cell", [
    ("mim1",  20, "yanbal_mim_w10_l10_g4x5_u20_ptap"),
    ("mim2",  20, "yanbal_mim2_w10_l10_g4x5_ptap"),
    ("stack", 10, "yanbal_mimstack_w10_l10_g2x5_ptap"),
    ("stack", 12, "yanbal_mimstack_w10_l10_g3x4_ptap")], ids=str)
def test_coupling_kind_draws_its_array(kind, units, cell):
    part = lna.Core(coupling_kind=kind, coupling_units=units).parts()["coupling"]
    assert part.cell == cell
    assert part.ports == ["C_TOP", "C_BOTTOM", "VSS"]


@pytest.mark.parametrize("flipped, line", [(False, "XCC IN GCS VSS "), (True, "XCC GCS IN VSS ")])
def test_coupling_sense_in_the_netlist(flipped, line):
    core = lna.Core(coupling_kind="stack", coupling_units=10, coupling_flipped=flipped)
    text = lna.netlist(core)
    assert text.count("\nXCC ") == 1
    assert f"\n{line}" in text


def test_coupling_sense_in_the_model():
    assert sizing.ends("OUTN")["coupling"] == ("IN", "GCS")
    assert sizing.ends("OUTN", coupling_flipped=True)["coupling"] == ("GCS", "IN")


# ----------------------------------------------------------------------
# Settling past the CS gain's reach
# ----------------------------------------------------------------------

def test_settle_halves_a_step_that_finds_no_balance(monkeypatch, tmp_path):
    # phase rises 0.6 deg a unit to zero at 20 units on OUTN, but no IBCS
    # balances the gain beyond 16 units
    def stand_in(core, ibcg_a, spec, corner, folder, parts, seed=None):
        units = sizing.signed_compensation(core)
        if units > 16:
            raise sizing.SizingError("the gain imbalance keeps its sign")
        return sizing.Balance(100e-6, 0.6 * (units - 20), (100e-6,), (0.0,))

    monkeypatch.setattr(SEARCH, "balance", stand_in)
    monkeypatch.setattr(SEARCH, "views", lambda core, folder: {})
    item = sizing.Candidate("start", lna.Core(compensation_units=12))
    found = sizing.settle(item, SPEC, tmp_path)
    assert found.core.compensation_units == 16
    assert found.core.compensation_on == "OUTN"


def test_settle_fails_when_its_start_finds_no_balance(monkeypatch, tmp_path):
    def stand_in(core, ibcg_a, spec, corner, folder, parts, seed=None):
        raise sizing.SizingError("the gain imbalance keeps its sign")

    monkeypatch.setattr(SEARCH, "balance", stand_in)
    monkeypatch.setattr(SEARCH, "views", lambda core, folder: {})
    with pytest.raises(sizing.SizingError):
        sizing.settle(sizing.Candidate("start", lna.Core(compensation_units=12)), SPEC, tmp_path)


# ----------------------------------------------------------------------
# Drawn trim unit
# ----------------------------------------------------------------------

def stepping(monkeypatch, slope_ff_per_um: float) -> list[float]:
    """A bank whose step rises by slope_ff_per_um from 2 um, and the sides tried."""
    tried = []

    def stand_in(side_um, spec, folder):
        tried.append(side_um)
        return 5.0 + slope_ff_per_um * (side_um - 2.0)

    monkeypatch.setattr(RUNS, "bank_step_ff", stand_in)
    return tried


@pytest.mark.parametrize("step_ff, side_um", [(10.0, 2.5), (10.2, 2.5), (10.3, 2.55),
                                              (5.0, 2.0), (4.0, 2.0)])
def test_drawn_side_takes_the_nearest_step_on_the_grid(monkeypatch, tmp_path, step_ff, side_um):
    tried = stepping(monkeypatch, 10.0)
    assert sizing.drawn_side(step_ff, SPEC, tmp_path) == pytest.approx(side_um)
    assert len(set(tried)) < 12


def test_drawn_side_past_the_largest_unit_fails(monkeypatch, tmp_path):
    stepping(monkeypatch, 10.0)
    assert sizing.drawn_side(44.9, SPEC, tmp_path) == pytest.approx(6.0)
    with pytest.raises(sizing.SizingError, match="no unit"):
        sizing.drawn_side(45.1, SPEC, tmp_path)


@pytest.mark.parametrize("step_ff", [0.0, -1.0, NAN], ids=["zero", "negative", "nan"])
def test_drawn_side_refuses_a_garbled_step(monkeypatch, tmp_path, step_ff):
    stepping(monkeypatch, 10.0)
    with pytest.raises(sizing.SizingError):
        sizing.drawn_side(step_ff, SPEC, tmp_path)


def test_sample_supply_holds_the_27_c_code_at_the_corner(monkeypatch, tmp_path):
    seen = {}

    def stand_in(core, bias, spec, corner, folder, parts, seed=None):
        seen.update(ibcs_a=bias.ibcs_a, corner=corner, seed=seed)
        return {"supply_ma": 6.5}

    monkeypatch.setattr(RUNS, "core_run", stand_in)
    monkeypatch.setattr(RUNS, "views", lambda core, folder: {})
    dac = sizing.Dac(10, 4)
    entry = sizing.Sample("ff_cold@27", 7, ibcs_a=200e-6, phase_deg=0.0, chain=1.05)
    item = sizing.Candidate("core", lna.Core())
    found = sizing.sample_supply((item, SPEC, dac, entry, tmp_path))

    # 190.5 uA needed, 30.5 units: code 5 gives 10 + 4 x 5 units
    assert found == sizing.SampleSupply("ff_cold", 7, 5, 6.5)
    assert seen == {"ibcs_a": pytest.approx(1.05 * 6.25e-6 * 30), "corner": "ff_cold", "seed": 7}


# ----------------------------------------------------------------------
# Choice from the spread
# ----------------------------------------------------------------------

def table_sample(corner: str, seed: int, balance_units: float, phase_deg: float) -> sizing.Sample:
    """A sample whose gain imbalance falls 0.3 dB either side of its balance."""
    balance_a = balance_units * UNIT_A
    return sizing.Sample(corner, seed, balance_a, phase_deg, 1.0,
                         (0.8 * balance_a, balance_a, 1.25 * balance_a), (0.3, 0.0, -0.3))


def test_choice_spans_every_sample_about_the_short_form_median(monkeypatch, tmp_path):
    # the short form's balances 20 to 42 units about 31, three crossings above
    rows = [("ss_hot@27", 40, 1.0), ("ss_hot@27", 42, 1.4), ("ff_cold@27", 20, -1.0),
            ("ff_cold@27", 22, -0.2), ("ss_hot_rcl@27", 44, -3.0), ("ss_hot_rcl@27", 46, -2.0),
            ("ss_hot_rcl@27", 45, -2.5)]
    samples = [table_sample(corner, seed, units, phase)
               for seed, (corner, units, phase) in enumerate(rows, start=1)]
    seen = {}

    def place(item, model, phases, found, median_deg=None):
        seen.update(phases=phases, median_deg=median_deg)
        return None, item

    monkeypatch.setattr(REPORT, "spread", lambda *args: samples)
    monkeypatch.setattr(REPORT, "model_at", lambda *args: None)
    monkeypatch.setattr(REPORT, "place_trim", place)
    monkeypatch.setattr(REPORT, "hold_all", lambda *args: {})
    monkeypatch.setattr(REPORT, "sample_supplies", lambda *args: [])
    chosen = judged("a", {"tt": (3.0, 1.0, 1.0, 2.0)})
    found = sizing.settle_choice(chosen, SPEC, tmp_path, 2, 1, {})

    # every sample held, 1000b about 31 units, not the 42 of all seven
    needs = [entry.need for entry in samples]
    assert found.dac == sizing.choose_dac(needs, 31 * UNIT_A)
    assert found.dac != sizing.choose_dac(needs)
    assert all(found.dac.codes_within(item) for item in needs)
    assert seen == {"phases": [entry.phase_deg for entry in samples],
                    "median_deg": pytest.approx(0.4)}
