# ----------------------------------------------------------------------
# test_measure.py           bench figures, wrdata tables and ngspice checks
# ----------------------------------------------------------------------

import math
from pathlib import Path

import numpy
import pytest

from yanbal import measure, spice

CASES     = Path(__file__).parent / "cases" / "measure"
BOLTZMANN = 1.380649e-23

# two-tone grid and windows
STEP_S    = 10e-12
STOP_S    = 110e-9
PREROLL_S = 5e-9

# cubic source of the ngspice check, its tran and linearize step
A1        = 10.0
A3        = -130.0
TRAN_S    = 5e-12

# the letter's 28 GHz column: gain, bandwidth, NF, power
LETTER_28GHZ = dict(gain_db=20.1, bandwidth_ghz=9.0, nf_db=2.8, power_mw=28.5)

NOISE_CONTROL = """\
.options klu
.control
set wr_singlescale
set wr_vecnames
ac lin 3 1e9 3e9
wrdata ac.txt v(out)
* noise runs only under the sparse solver (ngspice 45)
option sparse
noise v(out) vsource lin 3 1e9 3e9
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
"""

SOURCE_DECK = """\
lone 50 ohm source into an open output
{header}

Vsource  emf  0    dc 0  ac 1
Rsource  emf  out  50 noisy={noisy}

""" + NOISE_CONTROL

PAD_DECK = """\
matched T pad of power loss {loss:g}
{header}

Vsource  emf  0    dc 0  ac 1
Rsource  emf  in   50 noisy=0
Rin      in   mid  {series_ohm!r}
Rshunt   mid  0    {shunt_ohm!r}
Rout     mid  out  {series_ohm!r}
Rload    out  0    50 noisy=0

""" + NOISE_CONTROL

RC_DECK = """\
50 ohm port into 50 ohm in parallel with 1 pF
{header}

Vsource  emf  0    dc 0  ac 1
Rsource  emf  in   50
Rload    in   0    50
Cload    in   0    1p

.options klu
.control
set wr_singlescale
set wr_vecnames
ac lin 15 1e9 2.4e9
let zin = v(in) / -i(vsource)
wrdata ac.txt zin
.endc
.end
"""


# Tighten reltol in the two-tone deck. At the default 1e-3 and a 10 ps
# step, Newton's residue moved one chain's IM3 by 0.2 dB while its bins
# still stood 90 dB above their neighbours.
TWO_TONE_DECK = """\
two tones of {pin_dbm:g} and {high_dbm:g} dBm each into a cubic source
{header}

.subckt chain out emf_v=0
Vtone1   emf  mid  sin(0 {{emf_v}} {f1_hz!r})
Vtone2   mid  0    sin(0 {{emf_v}} {f2_hz!r})
Rsource  emf  in   {rsrc!r}
Rload    in   0    {rsrc!r}
Bcubic   out  0    v = {a1!r} * v(in) + {a3!r} * v(in)^3
Rout     out  0    1k
.ends

Xlow     out_low   chain  emf_v={low_v!r}
Xhigh    out_high  chain  emf_v={high_v!r}

.options reltol=1e-5
.options klu
.control
set wr_singlescale
set wr_vecnames
tran {step_s!r} {stop_s!r} 0 {step_s!r}
linearize v(out_low) v(out_high)
wrdata tran.txt v(out_low) v(out_high)
.endc
.end
"""


def power_db(ratio):
    return 10 * numpy.log10(ratio)


def noise_run(deck: str, folder: Path):
    spice.run(deck, folder)
    transfer = measure.read_table(folder / "ac.txt", ["v(out)"], points=3)
    noise = measure.read_table(folder / "noise.txt", ["onoise_spectrum"], points=3)
    assert numpy.array_equal(transfer["frequency"], noise["frequency"])
    return transfer["v(out)"], noise["onoise_spectrum"]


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
    voltages = [0.3 * numpy.exp(1j * numpy.radians(angle)) for angle in (outp, outn)]
    found = measure.phase_imbalance_of(*voltages)
    assert found == pytest.approx(imbalance, abs=1e-9)
    assert 0.0 <= found <= 180.0


def test_phase_imbalance_of_arrays():
    outp = numpy.exp(1j * numpy.radians([-15.0, 175.0]))
    outn = numpy.exp(1j * numpy.radians([160.0, -10.0]))
    assert measure.phase_imbalance_of(outp, outn) == pytest.approx([5.0, 5.0])


def test_wrap_refuses_a_non_number():
    with pytest.raises(measure.MeasureError):
        measure.wrap_deg(float("inf"))


# ----------------------------------------------------------------------
# Gain, match and noise against closed forms
# ----------------------------------------------------------------------

def test_gain_diff_of_opposite_halves():
    outp, outn = 0.5, 0.5 * numpy.exp(1j * numpy.pi)
    assert measure.gain_diff_db(outp, outn) == pytest.approx(20 * math.log10(2))
    assert measure.gain_diff_db(outp, outn, emf=2.0) == pytest.approx(0.0, abs=1e-12)
    assert measure.gain_diff_db(outp, outn, emf=-2.0) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("outp, outn", [(1.0, 0.5), (0.5, 1.0), (-0.5j, 1.0)])
def test_gain_imbalance_of_two_to_one(outp, outn):
    assert measure.gain_imbalance_db(outp, outn) == pytest.approx(6.0206, abs=1e-4)


def test_s11_by_hand():
    # 100 ohm on 50 ohm reflects a third
    assert measure.s11_db(100.0, 50.0) == pytest.approx(20 * math.log10(1 / 3))
    assert measure.s11_db(numpy.array([100.0, 25.0]), 50.0) == pytest.approx(
        [20 * math.log10(1 / 3)] * 2)


@pytest.mark.parametrize("values", [[-20.0, -15.0, -12.5], [-12.5, -15.0, -20.0]])
def test_worst_s11_is_the_greatest_wherever_it_lies(values):
    assert measure.worst_s11_db(values) == -12.5
    assert measure.worst_s11_db(numpy.array(values)) == -12.5


def test_nf_by_hand():
    source_v2 = 4 * BOLTZMANN * 290 * 50 * 0.5 ** 2
    assert measure.source_noise_v2_per_hz(0.5j, 50.0) == pytest.approx(source_v2)
    assert measure.nf_db(math.sqrt(source_v2), 0.5, 50.0) == pytest.approx(10 * math.log10(2))
    assert measure.nf_db(numpy.array([0.0, math.sqrt(3 * source_v2)]), -0.5, 50.0) == \
        pytest.approx([0.0, 10 * math.log10(4)])


def test_figures_take_a_value_just_inside_each_bound():
    assert math.isfinite(measure.gain_diff_db(0.5, 0.5 - 1e-12))
    assert math.isfinite(measure.gain_diff_db(0.5, -0.5, emf=1e-12))
    assert math.isfinite(measure.gain_imbalance_db(1e-300, 0.5))
    assert math.isfinite(measure.s11_db(50.0 + 1e-9, 50.0))
    assert math.isfinite(measure.s11_db(-50.0 + 1e-9, 50.0))
    assert math.isfinite(measure.s11_db(50.0, 1e-9))
    assert measure.nf_db(0.0, 1.0, 50.0) == 0.0
    assert math.isfinite(measure.nf_db(1e-9, 1e-12, 1e-9))


@pytest.mark.parametrize("figure, arguments, message", [
    (measure.gain_diff_db, (0.5, 0.5), "outp equals outn"),
    (measure.gain_diff_db, (0.5, -0.5, 0.0), "emf"),
    (measure.gain_diff_db, (0.5, -0.5, float("inf")), "emf"),
    (measure.gain_diff_db, (float("nan"), -0.5), "outp"),
    (measure.gain_imbalance_db, (0.0, 0.5), "outp"),
    (measure.gain_imbalance_db, (0.5, complex("nan")), "outn"),
    (measure.phase_imbalance_of, (0.0, 1j), "outp"),
    (measure.phase_imbalance_of, (1j, 0.0), "outn"),
    (measure.s11_db, (50.0, 50.0), "equals rsrc"),
    (measure.s11_db, (-50.0, 50.0), "is -rsrc"),
    (measure.s11_db, (complex("inf"), 50.0), "zin"),
    (measure.s11_db, (50.0, 0.0), "rsrc"),
    (measure.s11_db, (50.0, -1e-9), "rsrc"),
    (measure.s11_db, (50.0, 50j), "rsrc"),
    (measure.worst_s11_db, ([],), "values is empty"),
    (measure.worst_s11_db, ([-12.0, float("nan")],), "values"),
    (measure.worst_s11_db, ([float("inf"), -12.0],), "values"),
    (measure.worst_s11_db, (["-12"],), "values"),
    (measure.nf_db, (-1e-30, 1.0, 50.0), "output_noise_v_per_rthz"),
    (measure.nf_db, (float("inf"), 1.0, 50.0), "output_noise_v_per_rthz"),
    (measure.nf_db, (1e-9j, 1.0, 50.0), "output_noise_v_per_rthz"),
    (measure.nf_db, (1e-9, 0.0, 50.0), "transfer"),
    (measure.nf_db, (1e-9, complex("nan"), 50.0), "transfer"),
    (measure.nf_db, (1e-9, 1.0, 0.0), "rsrc"),
    (measure.nf_db, (1e-9, 1.0, float("nan")), "rsrc")])
def test_figures_refuse_a_bad_value(figure, arguments, message):
    with pytest.raises(measure.MeasureError, match=message):
        figure(*arguments)


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def test_read_table_gives_pairs_as_complex_and_single_columns_as_real():
    table = measure.read_table(CASES / "ac.txt", ["v(b)", "zin"], points=3)
    assert list(table) == ["frequency", "v(b)", "zin"]
    assert table["frequency"].tolist() == [1e9, 1.5e9, 2e9]
    assert table["v(b)"][0] == 0.910169838 - 0.285938288j
    assert table["zin"][2] == 50 - 79.5774715j
    noise = measure.read_table(CASES / "noise.txt", ["onoise_spectrum"])
    assert noise["onoise_spectrum"].dtype.kind == "f"
    assert noise["onoise_spectrum"].tolist() == [5.24263869e-10] * 3


@pytest.mark.parametrize("case, names, points, message", [
    ("empty.txt", ["onoise_spectrum"], None, "is empty"),
    ("header_only.txt", ["onoise_spectrum"], None, "no rows"),
    ("no_header.txt", ["onoise_spectrum"], None, "no header"),
    ("ac.txt", ["v(c)"], None, "no v(c) in its header"),
    ("split_pair.txt", ["v(b)"], None, "neither one column nor a pair"),
    ("truncated.txt", ["v(b)"], 3, "2 rows of 3, a truncated run"),
    ("ac.txt", ["v(b)"], 2, "3 rows, more than 2"),
    ("not_a_number.txt", ["v(b)"], 3, "line 3: '-nan' is not a number"),
    ("infinite.txt", ["onoise_spectrum"], 3, "line 3 holds a value that is not finite"),
    ("short_row.txt", ["v(b)"], 3, "line 3 has 4 columns, its header 5"),
    ("falling.txt", ["onoise_spectrum"], None, "do not rise")])
def test_read_table_refuses_a_bad_file(case, names, points, message):
    with pytest.raises(measure.MeasureError) as error:
        measure.read_table(CASES / case, names, points)
    assert case in str(error.value) and message in str(error.value)


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing.txt"):
        measure.read_table(tmp_path / "missing.txt", ["v(b)"])


def test_at_frequency_takes_a_row_within_one_part_per_million():
    table = measure.read_table(CASES / "ac.txt", ["v(b)", "zin"])
    assert measure.at_frequency(table, "zin", 1.5e9 * (1 + 0.9e-6)) == 50 - 106.103295j
    assert measure.at_frequency(table, "frequency", 2e9) == 2e9
    with pytest.raises(measure.MeasureError, match="no row at 1.5e\\+09 Hz"):
        measure.at_frequency(table, "zin", 1.5e9 * (1 + 1.1e-6))


@pytest.mark.parametrize("name, frequency_hz, message", [
    ("v(c)", 1e9, "no v\\(c\\)"), ("zin", 0.0, "frequency_hz"), ("zin", -1e9, "frequency_hz"),
    ("zin", float("nan"), "frequency_hz"), ("zin", [1e9, 2e9], "not one frequency")])
def test_at_frequency_refuses_a_bad_request(name, frequency_hz, message):
    table = measure.read_table(CASES / "ac.txt", ["zin"])
    with pytest.raises(measure.MeasureError, match=message):
        measure.at_frequency(table, name, frequency_hz)


# ----------------------------------------------------------------------
# Two tones against closed forms
# ----------------------------------------------------------------------

def spec_tones() -> tuple[float, float, float]:
    tt = spice.corner("tt")
    return tt.param("iip3_f1"), tt.param("iip3_f2"), tt.param("iip3_pin_dbm")


def signal(lines: dict[float, float], seed: int = 1):
    """Cosines of given peak volts at given frequencies, random phases."""
    time_s = numpy.arange(round(STOP_S / STEP_S) + 1) * STEP_S
    phases = numpy.random.default_rng(seed).uniform(0, 2 * math.pi, len(lines))
    voltage = sum(amplitude * numpy.cos(2 * math.pi * frequency * time_s + phase)
                  for (frequency, amplitude), phase in zip(lines.items(), phases))
    return time_s, voltage


def sidebands(low_v: float, high_v: float, floor_v: float = 0.0) -> dict[float, float]:
    """Tones of 0.1 V, IM3 products, and a floor on the bins around them."""
    f1_hz, f2_hz, _ = spec_tones()
    spacing_hz = f2_hz - f1_hz
    lines = {spacing_hz * k: floor_v for k in range(225, 257)} if floor_v else {}
    lines.update({f1_hz: 0.1, f2_hz: 0.1, 2 * f1_hz - f2_hz: low_v, 2 * f2_hz - f1_hz: high_v})
    return lines


def measured(lines: dict[float, float]) -> measure.TwoTone:
    f1_hz, f2_hz, _ = spec_tones()
    amplitudes = measure.window_spectrum(*signal(lines), PREROLL_S, f2_hz - f1_hz)
    return measure.two_tone(amplitudes, f1_hz, f2_hz, f2_hz - f1_hz)


# ----------------------------------------------------------------------
# Transient points on a grid
# ----------------------------------------------------------------------

def uneven(step_s: float, count: int) -> numpy.ndarray:
    """Time points of a grid with one point between each tenth pair, and a repeat."""
    grid = numpy.arange(count) * step_s
    between = grid[5::10][:-1] + 0.37 * step_s
    times = numpy.sort(numpy.concatenate([grid, between, grid[20:21]]))
    return times


def test_on_grid_puts_a_tone_on_the_grid_within_a_cubic_error():
    # 2.4 GHz at 10 ps: the cubic's error is near (w h)^4 / 384 of the amplitude
    step_s, frequency = 10e-12, 2.4e9
    times = uneven(step_s, 2001)
    grid, values = measure.on_grid(times, numpy.sin(2 * math.pi * frequency * times), step_s)
    assert grid.size == 2001
    assert grid[-1] == pytest.approx(2000 * step_s)
    exact = numpy.sin(2 * math.pi * frequency * grid)
    assert numpy.max(numpy.abs(values - exact)) < 1e-5
    # a straight line between the points errs by (w h)^2 / 8
    line = numpy.interp(grid + 0.5 * step_s, times, numpy.sin(2 * math.pi * frequency * times))
    assert numpy.max(numpy.abs(line - numpy.sin(2 * math.pi * frequency * (grid + 0.5 * step_s)))) > 1e-3


def test_on_grid_keeps_a_repeated_point_once():
    times = numpy.array([0.0, 1.0, 1.0, 2.0, 3.0, 4.0])
    grid, values = measure.on_grid(times, times * 2, 1.0)
    assert list(grid) == [0.0, 1.0, 2.0, 3.0, 4.0]
    assert values == pytest.approx(grid * 2)


@pytest.mark.parametrize("times, values, step, message", [
    ([0.0, 2.0, 1.0, 3.0, 4.0], [0.0] * 5, 1.0, "falls back at sample 2"),
    ([0.0, 1.0, 1.0, 2.0], [0.0] * 4, 1.0, "too few"),
    ([0.0, 1.0, 2.0, 3.0], [0.0] * 3, 1.0, "3 samples"),
    ([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, float("nan"), 3.0], 1.0, "not finite"),
    ([0.0, 1.0, 2.0, 3.0], [0.0] * 4, 0.0, "step_s"),
])
def test_on_grid_refuses_garbled_points(times, values, step, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.on_grid(numpy.array(times), numpy.array(values), step)


def test_window_spectrum_gives_peak_complex_amplitudes():
    # Put 30 MHz between the 20 MHz bins on whole cycles of the window, so it must not leak.
    time_s, voltage = signal({20e6: 0.25, 30e6: 0.5})
    voltage = voltage + 0.125 + 0.5 * numpy.sin(2 * math.pi * 60e6 * time_s)
    amplitudes = measure.window_spectrum(time_s, voltage, 0.0, 20e6, periods=2,
                                         highest_hz=80e6)
    assert numpy.abs(amplitudes) == pytest.approx([0.125, 0.25, 0, 0.5, 0], abs=1e-12)
    assert numpy.angle(amplitudes[3]) == pytest.approx(-math.pi / 2)


def test_two_tone_by_hand():
    f1_hz, f2_hz, pin_dbm = spec_tones()
    found = measured(sidebands(1e-4, 1e-3))
    assert found.p1_db == pytest.approx(-20.0)
    assert found.p3_db == pytest.approx(-70.0)
    assert min(found.im3_height_db) > 200
    assert measure.iip3_dbm(pin_dbm, found.p1_db, found.p3_db) == pytest.approx(pin_dbm + 25.0)
    assert measure.iip3_dbm(-30.0, -20.0, -80.0) == 0.0


def test_unequal_sidebands_give_one_mean_in_either_order():
    first = measured(sidebands(1e-4, 4e-4))
    second = measured(sidebands(4e-4, 1e-4))
    assert first.p3_db == pytest.approx(second.p3_db)
    assert first.p3_db == pytest.approx(-80.0 + 10 * math.log10(4))


def test_im3_21db_above_the_floor_passes_and_19db_fails():
    floor_v = 1e-6
    found = measured(sidebands(floor_v * 10 ** (21 / 20), floor_v * 10 ** (30 / 20), floor_v))
    assert found.im3_height_db == pytest.approx((21.0, 30.0))
    with pytest.raises(measure.MeasureError, match="2.39e\\+09 Hz stands 19.00 dB"):
        measured(sidebands(floor_v * 10 ** (19 / 20), floor_v * 10 ** (30 / 20), floor_v))
    with pytest.raises(measure.MeasureError, match="2.42e\\+09 Hz stands 19.00 dB"):
        measured(sidebands(floor_v * 10 ** (30 / 20), floor_v * 10 ** (19 / 20), floor_v))


def test_im3_clearance_given_by_the_caller():
    # 15 dB passes a clearance of 14 dB and of none, and fails one of 16 dB
    floor_v = 1e-6
    lines = sidebands(floor_v * 10 ** (15 / 20), floor_v * 10 ** (30 / 20), floor_v)
    f1_hz, f2_hz, _ = spec_tones()
    amplitudes = measure.window_spectrum(*signal(lines), PREROLL_S, f2_hz - f1_hz)
    for clearance in (14.0, -math.inf):
        found = measure.two_tone(amplitudes, f1_hz, f2_hz, f2_hz - f1_hz, clearance)
        assert found.im3_height_db == pytest.approx((15.0, 30.0))
    with pytest.raises(measure.MeasureError, match="less than 16 dB"):
        measure.two_tone(amplitudes, f1_hz, f2_hz, f2_hz - f1_hz, 16.0)


@pytest.mark.parametrize("f1_hz, f2_hz, message", [
    (2.405e9, 2.41e9, "f1_hz 2.405e\\+09 falls between bins"),
    (2.40e9, 2.4101e9, "f2_hz 2.4101e\\+09 falls between bins"),
    (2.40e9, 2.40e9, "fall on one bin")])
def test_two_tone_refuses_tones_off_the_bins(f1_hz, f2_hz, message):
    amplitudes = measure.window_spectrum(*signal(sidebands(1e-4, 1e-4)), PREROLL_S, 10e6)
    with pytest.raises(measure.MeasureError, match=message):
        measure.two_tone(amplitudes, f1_hz, f2_hz, 10e6)


def test_two_tone_refuses_a_spectrum_short_of_the_neighbours():
    amplitudes = measure.window_spectrum(*signal(sidebands(1e-4, 1e-4)), PREROLL_S, 10e6,
                                         highest_hz=2.45e9)
    with pytest.raises(measure.MeasureError, match="no 4 free bins above"):
        measure.two_tone(amplitudes, 2.40e9, 2.41e9, 10e6)


def test_window_takes_a_length_within_a_millionth_of_a_sample():
    time_s, voltage = signal({2.4e9: 0.1})
    assert len(measure.window_spectrum(time_s, voltage, PREROLL_S, 10e6 * (1 + 1e-11))) == 5000
    with pytest.raises(measure.MeasureError, match="not a whole number"):
        measure.window_spectrum(time_s, voltage, PREROLL_S, 10e6 * (1 + 1e-9))


def bent(time_s):
    shifted = time_s.copy()
    shifted[100] += 1e-4 * STEP_S
    return shifted


@pytest.mark.parametrize("change, message", [
    (dict(start_s=15e-9), "last sample at 1.1499e-07 s lies past the data's end at 1.1e-07 s"),
    (dict(start_s=-STEP_S), "before the data's start"),
    (dict(start_s=PREROLL_S + STEP_S / 2), "between samples"),
    (dict(time_s=bent), "not a uniform grid, its steps spread by 0.0002"),
    (dict(spacing_hz=10e6 / 1.00005), "lasts 10000.5 samples of 1e-11 s, not a whole number"),
    (dict(highest_hz=50e9), "10000 samples, too few for 5e\\+10 Hz"),
    (dict(voltage=lambda v: numpy.where(numpy.arange(v.size) == 7, numpy.nan, v)),
     "voltage holds 1 values that are not finite, the first at sample 7"),
    (dict(voltage=lambda v: v[:-1]), "voltage has 11000 samples, time_s 11001"),
    (dict(periods=1.5), "periods 1.5")])
def test_window_spectrum_refuses_a_bad_window(change, message):
    time_s, voltage = signal({2.4e9: 0.1})
    arguments = dict(time_s=time_s, voltage=voltage, start_s=PREROLL_S, spacing_hz=10e6)
    for name, value in change.items():
        arguments[name] = value(arguments[name]) if callable(value) else value
    with pytest.raises(measure.MeasureError, match=message):
        measure.window_spectrum(**arguments)


@pytest.mark.parametrize("slope, passes", [(2.69, False), (2.71, True), (3.29, True),
                                           (3.31, False)])
def test_im3_slope_within_three_and_three_tenths(slope, passes):
    found = measure.im3_slope(-90.0, -90.0 + 10 * slope, 10.0)
    assert found == pytest.approx(slope)
    if passes:
        assert measure.checked_slope(found) == found
    else:
        with pytest.raises(measure.MeasureError, match="outside 3 \\+- 0.3"):
            measure.checked_slope(found)


def test_tone_emf_by_hand():
    # 8 x 50 ohm x 1 uW is 0.02 V squared
    assert measure.tone_emf_v(-30.0, 50.0) == pytest.approx(0.02)
    with pytest.raises(measure.MeasureError, match="rsrc"):
        measure.tone_emf_v(-30.0, 0.0)


# ----------------------------------------------------------------------
# Comparisons with ngspice
# ----------------------------------------------------------------------

@pytest.mark.parametrize("corner_name, temp_k", [("ff_cold", 233.15), ("ss_hot", 398.15)])
def test_nf_of_a_lone_source(tmp_path, corner_name, temp_k):
    assert spice.corner(corner_name).temp_c + 273.15 == pytest.approx(temp_k)
    header = spice.header(corner_name)

    # noiseless source
    deck = SOURCE_DECK.format(header=header, noisy=0)
    transfer, noise = noise_run(deck, tmp_path / "noiseless")
    source_v2 = measure.source_noise_v2_per_hz(transfer, 50.0)
    assert power_db(source_v2 / (4 * BOLTZMANN * 290 * 50)) == pytest.approx([0.0] * 3, abs=0.01)
    assert measure.nf_db(noise, transfer, 50.0) == pytest.approx([0.0] * 3, abs=0.01)

    # noisy source at the corner's temperature
    deck = SOURCE_DECK.format(header=header, noisy=1)
    _, noise = noise_run(deck, tmp_path / "noisy")
    assert power_db(noise ** 2 / (4 * BOLTZMANN * temp_k * 50)) == \
        pytest.approx([0.0] * 3, abs=0.01)


@pytest.mark.parametrize("loss", [2.0, 4.0])
def test_nf_of_a_matched_pad_at_125c(tmp_path, loss):
    voltage_ratio = math.sqrt(loss)
    series_ohm = 50 * (voltage_ratio - 1) / (voltage_ratio + 1)
    shunt_ohm = 2 * 50 * voltage_ratio / (loss - 1)
    deck = PAD_DECK.format(header=spice.header("ss_hot"), loss=loss, series_ohm=series_ohm,
                           shunt_ohm=shunt_ohm)
    transfer, noise = noise_run(deck, tmp_path)
    assert numpy.abs(transfer) == pytest.approx([0.5 / voltage_ratio] * 3, rel=1e-6)
    expected_db = 10 * math.log10(1 + (loss - 1) * 398.15 / 290)
    assert measure.nf_db(noise, transfer, 50.0) == pytest.approx([expected_db] * 3, abs=0.05)


def test_s11_of_an_rc_load(tmp_path):
    spice.run(RC_DECK.format(header=spice.header("ss_hot")), tmp_path)
    table = measure.read_table(tmp_path / "ac.txt", ["zin"], points=15)
    hand = {}
    for frequency_hz in (1e9, 2.4e9):
        impedance = 50 / (1 + 2j * math.pi * frequency_hz * 50 * 1e-12)
        hand[frequency_hz] = 20 * math.log10(abs((impedance - 50) / (impedance + 50)))
        found = measure.s11_db(measure.at_frequency(table, "zin", frequency_hz), 50.0)
        assert found == pytest.approx(hand[frequency_hz], abs=0.01)
    assert measure.worst_s11_db(measure.s11_db(table["zin"], 50.0)) == \
        pytest.approx(hand[2.4e9], abs=0.01)


def test_iip3_of_a_cubic_source(tmp_path):
    f1_hz, f2_hz, pin_dbm = spec_tones()
    rsrc = spice.corner("tt").param("rsrc")
    spacing_hz = f2_hz - f1_hz
    high_dbm = pin_dbm + measure.SLOPE_STEP_DB
    stop_s = PREROLL_S + 1 / spacing_hz
    deck = TWO_TONE_DECK.format(
        header=spice.header("tt"), pin_dbm=pin_dbm, high_dbm=high_dbm, f1_hz=f1_hz, f2_hz=f2_hz,
        rsrc=rsrc, a1=A1, a3=A3, low_v=measure.tone_emf_v(pin_dbm, rsrc),
        high_v=measure.tone_emf_v(high_dbm, rsrc), step_s=TRAN_S, stop_s=stop_s)
    spice.run(deck, tmp_path)
    table = measure.read_table(tmp_path / "tran.txt", ["v(out_low)", "v(out_high)"],
                               points=round(stop_s / TRAN_S) + 1, scale="time")

    # both windows
    found = {}
    for name in ("v(out_low)", "v(out_high)"):
        amplitudes = measure.window_spectrum(table["time"], table[name], PREROLL_S, spacing_hz,
                                             highest_hz=2 * f2_hz)
        found[name] = measure.two_tone(amplitudes, f1_hz, f2_hz, spacing_hz)

    # intercept in closed form, the matched source halving the EMF
    intercept_v = math.sqrt(4 / 3 * abs(A1 / A3))
    hand_dbm = 10 * math.log10((2 * intercept_v) ** 2 / (8 * rsrc) / 1e-3)
    low = found["v(out_low)"]
    assert measure.iip3_dbm(pin_dbm, low.p1_db, low.p3_db) == pytest.approx(hand_dbm, abs=0.2)
    slope = measure.im3_slope(low.p3_db, found["v(out_high)"].p3_db, measure.SLOPE_STEP_DB)
    assert measure.checked_slope(slope) == pytest.approx(3.0, abs=0.05)
