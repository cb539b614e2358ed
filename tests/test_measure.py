# ----------------------------------------------------------------------
# test_measure.py           figures of merit and phase imbalance
# ----------------------------------------------------------------------

import math

import pytest

from yanbal import measure

# the letter's 28 GHz column: gain, bandwidth, NF, power
LETTER_28GHZ = dict(gain_db=20.1, bandwidth_ghz=9.0, nf_db=2.8, power_mw=28.5)


# ----------------------------------------------------------------------
# FoM1
# ----------------------------------------------------------------------

def test_fom1_of_the_letters_28ghz_column():
    assert measure.fom1(**LETTER_28GHZ) == pytest.approx(3.52, abs=0.02)


def test_fom1_by_hand():
    # 20 dB is 10, an NF of 3.0103 dB is F = 2
    assert measure.fom1(20.0, 2.0, 10 * math.log10(2), 4.0) == pytest.approx(10 * 2 / (1 * 4.0))


@pytest.mark.parametrize("name, value", [
    ("nf_db", 0.0), ("nf_db", -0.5), ("bandwidth_ghz", 0.0), ("bandwidth_ghz", -1.0),
    ("power_mw", 0.0), ("power_mw", -28.5), ("gain_db", float("nan")), ("power_mw", "28.5")])
def test_fom1_refuses_a_bad_value(name, value):
    with pytest.raises(measure.MeasureError, match=name):
        measure.fom1(**{**LETTER_28GHZ, name: value})


def test_fom1_takes_a_value_just_inside_each_bound():
    assert measure.fom1(**{**LETTER_28GHZ, "nf_db": 1e-6}) > 0
    assert measure.fom1(**{**LETTER_28GHZ, "power_mw": 1e-9}) > 0


# ----------------------------------------------------------------------
# Phase imbalance, design review R2
# ----------------------------------------------------------------------

@pytest.mark.parametrize("outp, outn, imbalance", [
    (-15.0, 160.0, 5.0), (-15.0, 170.0, 5.0), (-15.0, 165.0, 0.0), (175.0, -10.0, 5.0),
    (160.0, -15.0, 5.0), (0.0, 0.0, 180.0)])
def test_phase_imbalance_wraps_before_the_magnitude(outp, outn, imbalance):
    found = measure.phase_imbalance_deg(outp, outn)
    assert found == pytest.approx(imbalance)
    assert 0.0 <= found <= 180.0


def test_wrap_refuses_a_non_number():
    with pytest.raises(measure.MeasureError):
        measure.wrap_deg(float("inf"))
