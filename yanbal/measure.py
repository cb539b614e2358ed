# ----------------------------------------------------------------------
# measure.py                figures of merit from simulated values
# ----------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy


class MeasureError(ValueError):
    pass


BOLTZMANN_J_PER_K = 1.380649e-23
REFERENCE_K       = 290.0
FREQUENCY_MATCH   = 1e-6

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


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def read_table(path: Path, names: list[str], points: int | None = None
               ) -> dict[str, numpy.ndarray]:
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
    if not header or header[0] != "frequency":
        raise MeasureError(f"table {path} has no header starting with frequency")
    columns: dict[str, list[int]] = {}
    for index, name in enumerate(header):
        columns.setdefault(name, []).append(index)
    for name, found in columns.items():
        if len(found) > 2 or found[-1] - found[0] != len(found) - 1:
            raise MeasureError(f"table {path} names {name} in columns {found}, neither one "
                               f"column nor a pair")
    if len(columns["frequency"]) != 1:
        raise MeasureError(f"table {path} has a complex frequency, not one scale column")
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

    # frequency scale
    data = numpy.array(rows)
    frequency = data[:, 0]
    if numpy.any(numpy.diff(frequency) <= 0):
        raise MeasureError(f"table {path} has frequencies that do not rise")

    table = {"frequency": frequency}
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


def phase_imbalance_of(outp: Value, outn: Value) -> Value:
    """Phase imbalance in degrees of two complex output voltages."""
    outp_deg = numpy.degrees(numpy.angle(checked("outp", outp, nonzero=True)))
    outn_deg = numpy.degrees(numpy.angle(checked("outn", outn, nonzero=True)))
    outp_deg, outn_deg = numpy.broadcast_arrays(outp_deg, outn_deg)
    found = [phase_imbalance_deg(float(p), float(n))
             for p, n in zip(outp_deg.ravel(), outn_deg.ravel())]
    return shaped(numpy.reshape(found, outp_deg.shape))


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
