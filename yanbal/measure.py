# ----------------------------------------------------------------------
# measure.py                figures of merit from simulated values
# ----------------------------------------------------------------------

import cmath
import math
from dataclasses import dataclass
from pathlib import Path

import numpy
from scipy.interpolate import CubicSpline

from yanbal.spice import NUMBER


class MeasureError(ValueError):
    pass


BOLTZMANN_J_PER_K = 1.380649e-23
REFERENCE_K       = 290.0
FREQUENCY_MATCH   = 1e-6
GRID_SPREAD       = 1e-6
SAMPLE_MATCH      = 1e-6
BIN_MATCH         = 1e-6
IM3_NEIGHBOURS    = 4
IM3_CLEARANCE_DB  = 20.0
IM3_SLOPE         = 3.0
IM3_SLOPE_MARGIN  = 0.3
SLOPE_STEP_DB     = 10.0

Value = float | complex | numpy.ndarray


# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

def checked(name: str, value: Value, nonzero: bool = False, real: bool = False
            ) -> numpy.ndarray:
    """A finite numeric array, refused with the argument's name."""
    try:
        array = numpy.asarray(value)
    except ValueError as error:
        raise MeasureError(f"{name} {value!r} is not a number: {error}") from error
    kinds = "iuf" if real else "iufc"
    if array.dtype.kind not in kinds:
        raise MeasureError(f"{name} {value!r} is not a {'real ' if real else ''}number")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not numpy.all(numpy.isfinite(array)):
        raise MeasureError(f"{name} {value!r} holds a value that is not finite")
    if nonzero and numpy.any(array == 0):
        raise MeasureError(f"{name} {value!r} holds a zero, the figure is undefined")
    return array


def shaped(array: numpy.ndarray) -> Value:
    return array.item() if array.ndim == 0 else array


def positive(name: str, value: Value) -> numpy.ndarray:
    array = checked(name, value, real=True)
    if numpy.any(array <= 0):
        raise MeasureError(f"{name} {value!r} must be positive")
    return array


def number(name: str, value: Value, above_zero: bool = False) -> float:
    """One finite real number, refused with the argument's name."""
    array = positive(name, value) if above_zero else checked(name, value, real=True)
    if array.ndim != 0:
        raise MeasureError(f"{name} {value!r} is not one number")
    return float(array)


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def read_table(path: Path, names: list[str], points: int | None = None,
               scale: str = "frequency") -> dict[str, numpy.ndarray]:
    """Vectors of a wrdata file, complex where the header names two columns."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read table {path}: {error}") from error
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"table {path} is empty")

    # header
    header = lines[0].split()
    if not header or header[0] != scale:
        raise MeasureError(f"table {path} has no header starting with {scale}")
    columns: dict[str, list[int]] = {}
    for index, name in enumerate(header):
        columns.setdefault(name, []).append(index)
    for name, found in columns.items():
        if len(found) > 2 or found[-1] - found[0] != len(found) - 1:
            raise MeasureError(f"table {path} names {name} in columns {found}, neither one "
                               f"column nor a pair")
    if len(columns[scale]) != 1:
        raise MeasureError(f"table {path} has a complex {scale}, not one scale column")
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasureError(f"table {path} has no {', '.join(missing)} in its header")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"table {path} line {number} has {len(fields)} columns, "
                               f"its header {len(header)}")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise MeasureError(f"table {path} line {number}: '{field}' is not a number")
        row = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"table {path} line {number} holds a value that is not finite")
        rows.append(row)

    # row count
    if not rows:
        raise MeasureError(f"table {path} has a header but no rows")
    if points is not None and len(rows) < points:
        raise MeasureError(f"table {path} has {len(rows)} rows of {points}, a truncated run")
    if points is not None and len(rows) > points:
        raise MeasureError(f"table {path} has {len(rows)} rows, more than {points}")

    # scale
    data = numpy.array(rows)
    if numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise MeasureError(f"table {path} has {scale} values that do not rise")

    table = {scale: data[:, 0]}
    for name in names:
        found = columns[name]
        if len(found) == 2:
            table[name] = data[:, found[0]] + 1j * data[:, found[1]]
        else:
            table[name] = data[:, found[0]]
    return table


def at_frequency(table: dict[str, numpy.ndarray], name: str, frequency_hz: float) -> Value:
    """One vector's value at the row of one frequency."""
    for needed in ("frequency", name):
        if needed not in table:
            raise MeasureError(f"the table has no {needed}")
    wanted = positive("frequency_hz", frequency_hz)
    if wanted.ndim != 0:
        raise MeasureError(f"frequency_hz {frequency_hz!r} is not one frequency")

    # nearest row
    scale = table["frequency"]
    index = int(numpy.argmin(numpy.abs(scale - wanted)))
    if abs(scale[index] - wanted) > FREQUENCY_MATCH * wanted:
        raise MeasureError(f"the table has no row at {float(wanted):g} Hz, the nearest is at "
                           f"{scale[index]:g} Hz")
    return table[name][index].item()


# ----------------------------------------------------------------------
# Balance
# ----------------------------------------------------------------------

def wrap_deg(angle_deg: float) -> float:
    """Into (-180, 180]."""
    if not math.isfinite(angle_deg):
        raise MeasureError(f"angle {angle_deg} is not a number")
    wrapped = (angle_deg + 180.0) % 360.0 - 180.0
    return 180.0 if wrapped == -180.0 else wrapped


def phase_imbalance_deg(outp_deg: float, outn_deg: float) -> float:
    """|wrap(OUTP - OUTN - 180)|, wrapped before the magnitude is taken."""
    return abs(wrap_deg(outp_deg - outn_deg - 180.0))


def signed_phase_imbalance_deg(outp: complex, outn: complex) -> float:
    """wrap(angle OUTP - angle OUTN - 180) of two complex output voltages."""
    outp_deg = math.degrees(cmath.phase(complex(checked("outp", outp, nonzero=True))))
    outn_deg = math.degrees(cmath.phase(complex(checked("outn", outn, nonzero=True))))
    return wrap_deg(outp_deg - outn_deg - 180.0)


def phase_imbalance_of(outp: Value, outn: Value) -> Value:
    """Phase imbalance in degrees of two complex output voltages."""
    outp_deg = numpy.degrees(numpy.angle(checked("outp", outp, nonzero=True)))
    outn_deg = numpy.degrees(numpy.angle(checked("outn", outn, nonzero=True)))
    outp_deg, outn_deg = numpy.broadcast_arrays(outp_deg, outn_deg)
    found = [phase_imbalance_deg(float(p), float(n))
             for p, n in zip(outp_deg.ravel(), outn_deg.ravel())]
    return shaped(numpy.reshape(found, outp_deg.shape))


def signed_gain_imbalance_db(outp: complex, outn: complex) -> float:
    """20 log10|OUTP| - 20 log10|OUTN| of two complex output voltages."""
    outp_db = 20 * math.log10(abs(complex(checked("outp", outp, nonzero=True))))
    outn_db = 20 * math.log10(abs(complex(checked("outn", outn, nonzero=True))))
    return outp_db - outn_db


def gain_imbalance_db(outp: Value, outn: Value) -> Value:
    """|20 log10|OUTP| - 20 log10|OUTN||."""
    outp_db = 20 * numpy.log10(numpy.abs(checked("outp", outp, nonzero=True)))
    outn_db = 20 * numpy.log10(numpy.abs(checked("outn", outn, nonzero=True)))
    return shaped(numpy.abs(outp_db - outn_db))


# ----------------------------------------------------------------------
# Gain and match
# ----------------------------------------------------------------------

def gain_diff_db(outp: Value, outn: Value, emf: Value = 1.0) -> Value:
    """20 log10(|OUTP - OUTN| / (|EMF| / 2)), EMF of the 50 ohm source."""
    difference = checked("outp", outp) - checked("outn", outn)
    if numpy.any(difference == 0):
        raise MeasureError("outp equals outn, the differential gain is undefined")
    half_emf = numpy.abs(checked("emf", emf, nonzero=True)) / 2
    return shaped(20 * numpy.log10(numpy.abs(difference) / half_emf))


def s11_db(zin: Value, rsrc: Value) -> Value:
    """20 log10|(Zin - Rs) / (Zin + Rs)|."""
    impedance = checked("zin", zin)
    resistance = positive("rsrc", rsrc)
    if numpy.any(impedance + resistance == 0):
        raise MeasureError(f"zin {zin!r} is -rsrc, S11 is undefined")
    if numpy.any(impedance == resistance):
        raise MeasureError(f"zin {zin!r} equals rsrc, S11 is minus infinity")
    reflection = (impedance - resistance) / (impedance + resistance)
    return shaped(20 * numpy.log10(numpy.abs(reflection)))


def worst_s11_db(values: Value) -> float:
    """The greatest S11 of a band."""
    band = checked("values", values, real=True)
    return float(numpy.max(band))


# ----------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------
# Compute the source's noise at 290 K from the transfer and keep the
# source resistor noiseless in the deck, since ngspice runs a noisy one
# at the corner's temperature.

def source_noise_v2_per_hz(transfer: Value, rsrc: Value) -> Value:
    """4 k 290 K Rs |V(OUTP, OUTN) / Vs|^2 at the output."""
    gain = numpy.abs(checked("transfer", transfer, nonzero=True))
    resistance = positive("rsrc", rsrc)
    return shaped(4 * BOLTZMANN_J_PER_K * REFERENCE_K * resistance * gain ** 2)


def nf_db(output_noise_v_per_rthz: Value, transfer: Value, rsrc: Value) -> Value:
    """10 log10((Ndut + Nsrc) / Nsrc), Ndut the output noise squared."""
    noise = checked("output_noise_v_per_rthz", output_noise_v_per_rthz, real=True)
    if numpy.any(noise < 0):
        raise MeasureError(f"output_noise_v_per_rthz {output_noise_v_per_rthz!r} is negative")
    source_v2 = numpy.asarray(source_noise_v2_per_hz(transfer, rsrc))
    return shaped(10 * numpy.log10((noise ** 2 + source_v2) / source_v2))


# ----------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------

def trace(name: str, values: Value) -> numpy.ndarray:
    """A finite real vector, refused with the first bad sample."""
    try:
        array = numpy.asarray(values)
    except ValueError as error:
        raise MeasureError(f"{name} is not an array of numbers: {error}") from error
    if array.dtype.kind not in "iuf" or array.ndim != 1:
        raise MeasureError(f"{name} is not a one-dimensional array of real numbers")
    bad = numpy.flatnonzero(~numpy.isfinite(array))
    if bad.size:
        raise MeasureError(f"{name} holds {bad.size} values that are not finite, the first "
                           f"at sample {bad[0]}")
    return array.astype(float)


def on_grid(time_s: Value, voltage: Value, step_s: float) -> tuple[numpy.ndarray, numpy.ndarray]:
    """A transient's own time points put on a uniform grid from its start by a cubic spline.

    ngspice writes a point at each time step that it took, some of them
    between the grid's points; a repeated time point at a breakpoint is
    kept once. A cubic carries an error of the step's fourth power, where
    ngspice's linearize carries one of its square into the spectrum.
    """
    times = trace("time_s", time_s)
    values = trace("voltage", voltage)
    if values.size != times.size:
        raise MeasureError(f"voltage has {values.size} samples, time_s {times.size}")
    step = number("step_s", step_s, above_zero=True)
    steps = numpy.diff(times)
    if numpy.any(steps < 0):
        back = int(numpy.flatnonzero(steps < 0)[0]) + 1
        raise MeasureError(f"time_s falls back at sample {back}")
    kept = numpy.concatenate([[True], steps > 0])
    times, values = times[kept], values[kept]
    if times.size < 4:
        raise MeasureError(f"time_s has {times.size} distinct points, too few for a cubic")
    count = int(math.floor((times[-1] - times[0]) / step * (1 + 1e-12))) + 1
    grid = times[0] + numpy.arange(count) * step
    return grid, CubicSpline(times, values)(grid)


def window_spectrum(time_s: Value, voltage: Value, start_s: float, spacing_hz: float,
                    periods: int = 1, highest_hz: float | None = None) -> numpy.ndarray:
    """Peak complex amplitude at each multiple of spacing_hz from 0 Hz."""
    times = trace("time_s", time_s)
    values = trace("voltage", voltage)
    if values.size != times.size:
        raise MeasureError(f"voltage has {values.size} samples, time_s {times.size}")
    if times.size < 2:
        raise MeasureError(f"time_s has {times.size} sample, too few for a grid")
    start = number("start_s", start_s)
    spacing = number("spacing_hz", spacing_hz, above_zero=True)
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1:
        raise MeasureError(f"periods {periods!r} is not a whole number of at least 1")

    # uniform grid
    step_s = (times[-1] - times[0]) / (times.size - 1)
    if step_s <= 0:
        raise MeasureError("time_s does not rise")
    steps = numpy.diff(times)
    spread = (steps.max() - steps.min()) / step_s
    if spread > GRID_SPREAD:
        raise MeasureError(f"time_s is not a uniform grid, its steps spread by {spread:.3g} of "
                           f"their mean, more than {GRID_SPREAD:g}")

    # Take a window up to a millionth of a sample off a whole count. With
    # 240 tone cycles in the window that leaks a tone into its neighbour
    # bin some 150 dB down, far under any IM3 product.
    length = periods / spacing / step_s
    count = round(length)
    if abs(length - count) > SAMPLE_MATCH:
        raise MeasureError(f"the window of {periods} period(s) of {spacing:g} Hz lasts "
                           f"{length:.7g} samples of {step_s:g} s, not a whole number")
    if count < 2:
        raise MeasureError(f"the window holds {count} samples, too few for a spectrum")
    offset = (start - times[0]) / step_s
    first = round(offset)
    if first < 0:
        raise MeasureError(f"the window starts at {start:g} s, before the data's start at "
                           f"{times[0]:g} s")
    if first + count > times.size:
        raise MeasureError(f"the window's last sample at {start + periods / spacing - step_s:g} "
                           f"s lies past the data's end at {times[-1]:g} s")
    if abs(offset - first) > SAMPLE_MATCH:
        raise MeasureError(f"the window starts at {start:g} s, between samples of the "
                           f"{step_s:g} s grid")

    # Nyquist
    if highest_hz is None:
        top = (count - 1) // (2 * periods)
    else:
        top = math.floor(number("highest_hz", highest_hz, above_zero=True) / spacing + BIN_MATCH)
        if 2 * top * periods >= count:
            raise MeasureError(f"the window holds {count} samples, too few for {highest_hz:g} "
                               f"Hz, which needs more than {2 * top * periods}")

    # one-sided amplitudes
    spectrum = numpy.fft.rfft(values[first:first + count])[:top * periods + 1:periods]
    amplitudes = 2 * spectrum / count
    amplitudes[0] /= 2
    return amplitudes


# ----------------------------------------------------------------------
# Two tones
# ----------------------------------------------------------------------
# The floor of an IM3 bin is the median of the nearest four bins on
# each side that hold no tone, no IM3 product and no DC. With tones one
# bin apart these neighbours are the IM5 and higher odd products.

@dataclass(frozen=True)
class TwoTone:
    p1_db: float
    p3_db: float
    im3_height_db: tuple[float, float]


def level_db(amplitude: float) -> float:
    return 20 * math.log10(amplitude)


def tone_bin(name: str, frequency_hz: float, spacing_hz: float) -> int:
    position = number(name, frequency_hz, above_zero=True) / spacing_hz
    index = round(position)
    if abs(position - index) > BIN_MATCH:
        raise MeasureError(f"{name} {frequency_hz:g} falls between bins of the {spacing_hz:g} "
                           f"Hz spacing")
    return index


def two_tone(amplitudes: Value, f1_hz: float, f2_hz: float, spacing_hz: float,
             clearance_db: float = IM3_CLEARANCE_DB) -> TwoTone:
    """P1 and P3 in dB of peak volts, and each IM3 bin's height, at least clearance_db."""
    magnitudes = numpy.abs(checked("amplitudes", amplitudes))
    if magnitudes.ndim != 1:
        raise MeasureError("amplitudes is not a one-dimensional spectrum")
    spacing = number("spacing_hz", spacing_hz, above_zero=True)
    tones = [tone_bin("f1_hz", f1_hz, spacing), tone_bin("f2_hz", f2_hz, spacing)]
    if tones[0] == tones[1]:
        raise MeasureError(f"f1_hz and f2_hz fall on one bin at {tones[0] * spacing:g} Hz")
    sidebands = [2 * tones[0] - tones[1], 2 * tones[1] - tones[0]]
    if min(sidebands) < 1:
        raise MeasureError(f"an IM3 product of {f1_hz:g} and {f2_hz:g} Hz falls at or below 0 Hz")
    if max(tones + sidebands) >= magnitudes.size:
        raise MeasureError(f"the spectrum stops at {(magnitudes.size - 1) * spacing:g} Hz, "
                           f"below a tone or IM3 bin")
    for index in tones + sidebands:
        if magnitudes[index] == 0:
            raise MeasureError(f"the bin at {index * spacing:g} Hz is empty")

    # IM3 heights
    excluded = {0, *tones, *sidebands}
    heights = []
    for index in sidebands:
        neighbours = []
        for direction, side in ((-1, "below"), (1, "above")):
            found = []
            near = index + direction
            while len(found) < IM3_NEIGHBOURS:
                if not 0 <= near < magnitudes.size:
                    raise MeasureError(f"the spectrum has no {IM3_NEIGHBOURS} free bins {side} "
                                       f"the IM3 bin at {index * spacing:g} Hz")
                if near not in excluded:
                    found.append(magnitudes[near])
                near += direction
            neighbours += found
        floor = float(numpy.median(neighbours))
        height_db = math.inf if floor == 0 else level_db(magnitudes[index] / floor)
        if height_db < clearance_db:
            raise MeasureError(f"the IM3 bin at {index * spacing:g} Hz stands {height_db:.2f} dB "
                               f"above the median of its neighbours, less than "
                               f"{clearance_db:g} dB")
        heights.append(height_db)

    # means in dB
    p1_db = sum(level_db(magnitudes[index]) for index in tones) / 2
    p3_db = sum(level_db(magnitudes[index]) for index in sidebands) / 2
    return TwoTone(p1_db, p3_db, (heights[0], heights[1]))


def iip3_dbm(pin_dbm: float, p1_db: float, p3_db: float) -> float:
    """Pin + (P1 - P3) / 2."""
    return number("pin_dbm", pin_dbm) + (number("p1_db", p1_db) - number("p3_db", p3_db)) / 2


def im3_slope(p3_low_db: float, p3_high_db: float, step_db: float) -> float:
    """Rise of P3 per dB of input power."""
    rise_db = number("p3_high_db", p3_high_db) - number("p3_low_db", p3_low_db)
    return rise_db / number("step_db", step_db, above_zero=True)


def checked_slope(slope: float) -> float:
    """An IM3 slope within 3 +- 0.3."""
    found = number("slope", slope)
    if abs(found - IM3_SLOPE) > IM3_SLOPE_MARGIN:
        raise MeasureError(f"the IM3 slope {found:.3f} lies outside {IM3_SLOPE:g} +- "
                           f"{IM3_SLOPE_MARGIN:g}")
    return found


def tone_emf_v(pin_dbm: float, rsrc: float) -> float:
    """Peak EMF of a tone of available power Pin, Pav = Vemf^2 / (8 Rs)."""
    power_w = 10 ** ((number("pin_dbm", pin_dbm) - 30) / 10)
    return math.sqrt(8 * number("rsrc", rsrc, above_zero=True) * power_w)


# ----------------------------------------------------------------------
# FoM1
# ----------------------------------------------------------------------

def fom1(gain_db: float, bandwidth_ghz: float, nf_db: float, power_mw: float) -> float:
    """Gain (amplitude) x BW (GHz) / ((F - 1) x Pdc (mW))."""
    values = {"gain_db": gain_db, "bandwidth_ghz": bandwidth_ghz, "nf_db": nf_db,
              "power_mw": power_mw}
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{name} {value!r} is not a finite number")
    if nf_db <= 0:
        raise MeasureError(f"nf_db {nf_db} leaves no excess noise, F - 1 must be positive")
    if bandwidth_ghz <= 0:
        raise MeasureError(f"bandwidth_ghz {bandwidth_ghz} must be positive")
    if power_mw <= 0:
        raise MeasureError(f"power_mw {power_mw} must be positive")
    gain = 10 ** (gain_db / 20)
    excess = 10 ** (nf_db / 10) - 1
    return gain * bandwidth_ghz / (excess * power_mw)
