# ----------------------------------------------------------------------
# test_dac.py               CS bias DAC steps where its code is set
# ----------------------------------------------------------------------

import math
import re

import pytest

from yanbal import build, calibrate, dac, lna, spice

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
    row, = dac.table(dac.earlier_netlist(BLOCK), FOLDER / "nmos", BLOCK, conditions=("ss_cold",),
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
