# ----------------------------------------------------------------------
# calibrate.py              LNA code search and bench commands
# ----------------------------------------------------------------------

import math
import os
import re
import resource
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

from yanbal import lna, measure, spice

MEASURED = ("ac", "s11", "noise")
TONE_BENCHES = ("iip3",)
BENCHES = MEASURED + TONE_BENCHES + ("cal", "reach", "range")
PARAMETERS = ("vdd", "cload", "fop", "fmin", "fmax", "rsrc", "gimb_max_db", "pimb_max_deg",
              "iip3_f1", "iip3_f2")
SIGNED = ("iip3_pin_dbm",)
NFET = "sky130_fd_pr__nfet_01v8"

STEP_HZ = 100e6                     # S11 grid of the specification
ROOM_C = 27.0                       # codes are set once at room temperature
TIE = 0.1                           # J within this of the least, 0.05 dB or 0.4 deg
PREROLL_S = 10e-9                   # two-tone start before the window
BALANCE = 1e-6                      # dB or degrees from zero, taken as balance

# Step and reltol of the two-tone transient, chosen by the budget's
# two-tone study (Yanbal LNA simulation budget, section 5). The window
# is read at ngspice's own time points and put on the grid by a cubic
# spline: ngspice's linearize, a straight line between them, raised the
# floor and moved the IM3 products by up to 1 dB wherever a tight reltol
# put time points off the grid.
TONE_STEP_S = 40e-12
TONE_RELTOL = 1e-4


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Setting of one run
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Setting:
    corner: str
    folder: Path
    header: Path
    netlist: Path
    params: dict[str, float]
    temp_c: float
    wiring_f: float = 0.0           # lumped on IN by the project's studies, none in sign-off

    def param(self, name: str) -> float:
        return self.params[name]


def setting(environment: dict[str, str] | None = None) -> Setting:
    """The corner, folder and files that signoff hands a command bench."""
    found = os.environ if environment is None else environment
    needed = ["SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"]
    needed += [f"SIGNOFF_{name.upper()}" for name in PARAMETERS + SIGNED]
    missing = [name for name in needed if not found.get(name)]
    if missing:
        raise BenchError(f"signoff set no {', '.join(missing)}")
    params = {}
    for name in PARAMETERS + SIGNED + ("temp",):
        text = found[f"SIGNOFF_{name.upper()}"]
        try:
            value = float(text)
        except ValueError as error:
            raise BenchError(f"SIGNOFF_{name.upper()} is '{text}', not a number") from error
        if not math.isfinite(value) or (name in PARAMETERS and value <= 0):
            raise BenchError(f"SIGNOFF_{name.upper()} is {text}, not a "
                             f"{'positive' if name in PARAMETERS else 'finite'} number")
        params[name] = value
    temp_c = params.pop("temp")
    if params["fmin"] >= params["fmax"]:
        raise BenchError(f"fmin {params['fmin']:g} lies at or above fmax {params['fmax']:g}")
    if not params["fmin"] <= params["fop"] <= params["fmax"]:
        raise BenchError(f"fop {params['fop']:g} lies outside fmin to fmax")
    paths = {name: Path(found[f"SIGNOFF_{name.upper()}"]) for name in ("header", "netlist")}
    for name, path in paths.items():
        if not path.is_file():
            raise BenchError(f"the {name} {path} does not exist")
    return Setting(found["SIGNOFF_CORNER"], Path(found["SIGNOFF_DIR"]), paths["header"],
                   paths["netlist"], params, temp_c)


def standalone(corner: str, netlist: str, folder: Path, path: Path | None = None,
               seed: int | None = None, wiring_f: float = 0.0) -> Setting:
    """A setting as signoff hands it, written by the project for its own runs."""
    chosen = spice.corner(corner, path)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    params = [f".param {name}={value!r}" for name, value in chosen.params]
    header.write_text("\n".join([spice.model_header(chosen, seed), *params]) + "\n")
    cells = folder / "cells.spice"
    cells.write_text(netlist)
    environment = {"SIGNOFF_CORNER": corner, "SIGNOFF_DIR": str(folder),
                   "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells),
                   "SIGNOFF_TEMP": repr(chosen.temp_c), "SIGNOFF_VDD": repr(chosen.vdd)}
    environment.update({f"SIGNOFF_{name.upper()}": repr(value) for name, value in chosen.params})
    return replace(setting(environment), wiring_f=wiring_f)


def band_points(fmin_hz: float, fmax_hz: float) -> int:
    """Points of the S11 grid, which must fall on whole steps."""
    steps = (fmax_hz - fmin_hz) / STEP_HZ
    if abs(steps - round(steps)) > 1e-6 or round(steps) < 1:
        raise BenchError(f"fmin {fmin_hz:g} to fmax {fmax_hz:g} Hz is no whole number of "
                         f"{STEP_HZ:g} Hz steps")
    return round(steps) + 1


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def circuit(chosen: Setting, dac_code: int = lna.DEFAULT_DAC_CODE,
            trim_code: int = lna.DEFAULT_TRIM_CODE) -> dict:
    """Values of lna_circuit.sp.j2, the block with its sources at two codes."""
    lines = [f"vdac{bit}" for bit in range(lna.DAC_BITS)]
    lines += [f"vptrim{bit}" for bit in range(lna.TRIM_BITS)]
    supply = "(-i(vdd)" + "".join(f" - i({line})" for line in lines) + ") * 1e3"
    return dict(cell=lna.BLOCK_CELL, header=chosen.header, netlist=chosen.netlist,
                ibias_a=lna.IBIAS_A, dac_bits=lna.DAC_BITS, trim_bits=lna.TRIM_BITS,
                dac_code=dac_code, trim_code=trim_code, supply=supply, wiring_f=chosen.wiring_f)


def deck(bench: str, chosen: Setting, dac_code: int = lna.DEFAULT_DAC_CODE,
         trim_code: int = lna.DEFAULT_TRIM_CODE) -> str:
    if bench not in MEASURED:
        raise BenchError(f"no bench '{bench}', only {', '.join(MEASURED)}")
    if not 0 <= dac_code < 1 << lna.DAC_BITS or not 0 <= trim_code < 1 << lna.TRIM_BITS:
        raise BenchError(f"codes {dac_code} and {trim_code} lie outside the DAC and the trim")
    return spice.render(
        "lna_bench.sp.j2", bench=bench, **circuit(chosen, dac_code, trim_code),
        fop=chosen.param("fop"), fmin=chosen.param("fmin"), fmax=chosen.param("fmax"),
        points=band_points(chosen.param("fmin"), chosen.param("fmax")),
        table=f"{bench}.txt", noise_table="noise_output.txt")


# ----------------------------------------------------------------------
# Code choice
# ----------------------------------------------------------------------
# A table maps (DAC code, trim code) to (gain imbalance dB, phase
# imbalance deg). The codes meeting the most thresholds are kept, then
# those within TIE of the least J = max(gain / limit, phase / limit), and
# the lowest DAC code and then the lowest trim code wins. Ranking against
# the least J, not between neighbours, keeps the result independent of
# the table's order. The DAC and the trim both move the gain and the
# phase, so codes of nearly equal J lie along a valley from low codes to
# high ones; the tie is wide enough that the least current wins there.

class CalibrationError(BenchError):
    pass


Table = dict[tuple[int, int], tuple[float, float]]


def checked_table(table: Table, codes: list[tuple[int, int]] | None = None) -> None:
    if not isinstance(table, dict) or not table:
        raise CalibrationError("the code table is empty")
    for key, value in table.items():
        if (not isinstance(key, tuple) or len(key) != 2
                or not all(isinstance(code, int) and not isinstance(code, bool) for code in key)
                or not 0 <= key[0] < 1 << lna.DAC_BITS or not 0 <= key[1] < 1 << lna.TRIM_BITS):
            raise CalibrationError(f"the code table holds {key!r}, not a DAC and trim code")
        if (not isinstance(value, tuple) or len(value) != 2
                or not all(isinstance(item, (int, float)) and math.isfinite(item) and item >= 0
                           for item in value) or value[1] > 180):
            raise CalibrationError(f"code {key} holds {value!r}, not two imbalance magnitudes")
    if codes is not None:
        missing = sorted(set(codes) - set(table))
        extra = sorted(set(table) - set(codes))
        if missing or extra:
            raise CalibrationError(f"the code table misses {missing} and holds {extra} unasked")


def met(value: tuple[float, float], gimb_max_db: float, pimb_max_deg: float) -> int:
    return int(value[0] <= gimb_max_db) + int(value[1] <= pimb_max_deg)


def figure_j(value: tuple[float, float], gimb_max_db: float, pimb_max_deg: float) -> float:
    return max(value[0] / gimb_max_db, value[1] / pimb_max_deg)


def choose(table: Table, gimb_max_db: float, pimb_max_deg: float,
           codes: list[tuple[int, int]] | None = None) -> tuple[int, int]:
    """The code of the table that calibration keeps."""
    for name, limit in (("gimb_max_db", gimb_max_db), ("pimb_max_deg", pimb_max_deg)):
        if not isinstance(limit, (int, float)) or not math.isfinite(limit) or limit <= 0:
            raise CalibrationError(f"{name} {limit!r} is not a positive threshold")
    checked_table(table, codes)
    most = max(met(value, gimb_max_db, pimb_max_deg) for value in table.values())
    kept = {key: value for key, value in table.items()
            if met(value, gimb_max_db, pimb_max_deg) == most}
    least = min(figure_j(value, gimb_max_db, pimb_max_deg) for value in kept.values())
    near = [key for key, value in kept.items()
            if figure_j(value, gimb_max_db, pimb_max_deg) <= least + TIE]
    return min(near)


# ----------------------------------------------------------------------
# Code tables
# ----------------------------------------------------------------------
# A table of given code points, one batch run on the same header, so
# the same seed and draw. The search below does not use it; it serves
# the full 128-code grid that the search is held against, and the
# earlier three-run search that the budget study times.

@dataclass(frozen=True)
class Entry:
    dac: int
    trim: int
    temp_c: float

    @property
    def label(self) -> str:
        temp = f"{self.temp_c:g}".replace("-", "m").replace(".", "p")
        return f"d{self.dac}_t{self.trim}_at{temp}"


def cal_deck(chosen: Setting, entries: list[Entry], name: str) -> str:
    """One batch run of code points, the code lines' high level at the run's VDD."""
    return spice.render("lna_cal.sp.j2", name=name, **circuit(chosen), points=entries,
                        fop=chosen.param("fop"), vdd=chosen.param("vdd"))


def code_runs(chosen: Setting, entries: list[Entry], name: str) -> dict[Entry, tuple[float, float]]:
    """Imbalances at each entry from one batch run."""
    output = spice.run(cal_deck(chosen, entries, name), chosen.folder / name, name)
    return code_table(output, entries)


def code_table(output: str, entries: list[Entry]) -> dict[Entry, tuple[float, float]]:
    """Imbalances at each entry from the output of a run of cal_deck."""
    names = [f"{side}_{part}_{entry.label}" for entry in entries
             for side in ("outp", "outn") for part in ("re", "im")]
    found = spice.parse(output, names)
    table = {}
    for entry in entries:
        outp = complex(found[f"outp_re_{entry.label}"], found[f"outp_im_{entry.label}"])
        outn = complex(found[f"outn_re_{entry.label}"], found[f"outn_im_{entry.label}"])
        table[entry] = (float(measure.gain_imbalance_db(outp, outn)),
                        float(measure.phase_imbalance_of(outp, outn)))
    return table


def at(found: dict[Entry, tuple[float, float]], temp_c: float) -> Table:
    return {(entry.dac, entry.trim): value for entry, value in found.items()
            if entry.temp_c == temp_c}


def full_grid(chosen: Setting) -> Table:
    """Imbalances at all 128 codes at 27 C, one run."""
    entries = [Entry(dac, trim, ROOM_C) for dac in range(1 << lna.DAC_BITS)
               for trim in range(1 << lna.TRIM_BITS)]
    return at(code_runs(chosen, entries, "codes_grid"), ROOM_C)


def agrees(grid: Table, code: tuple[int, int], gimb_max_db: float, pimb_max_deg: float) -> bool:
    """A code as good as the grid's choice: it, or as many thresholds met within TIE of least J."""
    best = choose(grid, gimb_max_db, pimb_max_deg)
    limits = gimb_max_db, pimb_max_deg
    most = met(grid[best], *limits)
    least = min(figure_j(value, *limits) for value in grid.values() if met(value, *limits) == most)
    return code == best or (met(grid[code], *limits) == most
                            and figure_j(grid[code], *limits) <= least + TIE)


def near(dac: int, trim: int) -> tuple[int, int]:
    """Centre of the neighbourhood: one code below the first past balance, at least 0."""
    return max(dac - 1, 0), max(trim - 1, 0)


def neighbourhood(dac: int, trim: int) -> list[tuple[int, int]]:
    return [(d, t) for d in (dac - 1, dac, dac + 1) for t in (trim - 1, trim, trim + 1)
            if 0 <= d < 1 << lna.DAC_BITS and 0 <= t < 1 << lna.TRIM_BITS]


# ----------------------------------------------------------------------
# Code search
# ----------------------------------------------------------------------
# One batch run on the header (lna_search.sp.j2): a bisection on the
# signed gain imbalance over the DAC codes at the default trim, one on
# the signed phase imbalance over the trim codes at the DAC code found,
# the DAC bisection again at that trim code, since the trim moves the
# gain, then the 3 x 3 neighbourhood of that point at 27 C and at the
# corner's temperature, and the default code at the corner for the raw
# flags.
# The control loop takes each step; Python replays every step from the
# printed outputs and fails on any that it would have taken otherwise.
# choose() then ranks the neighbourhood at 27 C.

@dataclass(frozen=True)
class Point:
    dac: int
    trim: int
    temp_c: float
    outp: complex
    outn: complex

    @property
    def imbalance(self) -> tuple[float, float]:
        return (float(measure.gain_imbalance_db(self.outp, self.outn)),
                float(measure.phase_imbalance_of(self.outp, self.outn)))


@dataclass(frozen=True)
class Calibration:
    dac: int
    trim: int
    room: tuple[float, float]           # chosen code at 27 C
    far: tuple[float, float]            # chosen code at the corner
    default_far: tuple[float, float]    # default code at the corner
    points: int
    seconds: float
    centre: tuple[int, int]             # first codes past balance
    supply_ma: float = math.nan         # chosen DAC code at the corner


POINT_FIGURES = ("dac", "trim", "temp", "outp_re", "outp_im", "outn_re", "outn_im")


def search_deck(chosen: Setting, name: str) -> str:
    return spice.render(
        "lna_search.sp.j2", name=name, **circuit(chosen), fop=chosen.param("fop"),
        vdd=chosen.param("vdd"), room_c=ROOM_C, temp_c=chosen.temp_c,
        default_dac=lna.DEFAULT_DAC_CODE, default_trim=lna.DEFAULT_TRIM_CODE,
        gain_falls=lna.GAIN_FALLS_WITH_DAC, phase_rises=lna.PHASE_RISES_WITH_TRIM,
        balance=BALANCE)


def whole(value: float, name: str) -> int:
    if value != round(value):
        raise CalibrationError(f"{name} is {value!r}, not a whole code")
    return int(round(value))


def search_points(output: str) -> list[Point]:
    """The points of a search run, in the order of the run."""
    count = whole(spice.parse(output, ["points"])["points"], "the count of points")
    names = [f"{figure}_{index}" for index in range(count) for figure in POINT_FIGURES]
    found = spice.parse(output, names)
    return [Point(whole(found[f"dac_{index}"], f"dac_{index}"),
                  whole(found[f"trim_{index}"], f"trim_{index}"), found[f"temp_{index}"],
                  complex(found[f"outp_re_{index}"], found[f"outp_im_{index}"]),
                  complex(found[f"outn_re_{index}"], found[f"outn_im_{index}"]))
            for index in range(count)]


def past(value: float, falls: bool) -> bool:
    """Past balance: a falling value at or below zero, a rising one at or above."""
    return value <= BALANCE if falls else value >= -BALANCE


def replay(steps: list[tuple[int, float]], codes: int, falls: bool, what: str) -> tuple[int, int]:
    """The first code past balance and the steps taken, replayed from the visited codes' values.

    The bisection takes up to one step more than the code's bits, since
    no code past balance is an outcome too; then the last code stands.
    """
    low, high, used = 0, codes, 0
    while low < high:
        if used == len(steps):
            raise CalibrationError(f"the {what} bisection stopped after {used} steps")
        code, value = steps[used]
        middle = (low + high) // 2
        if code != middle:
            raise CalibrationError(f"step {used + 1} of the {what} bisection took code {code}, "
                                   f"the replay takes {middle}")
        low, high = (low, middle) if past(value, falls) else (middle + 1, high)
        used += 1
    return min(low, codes - 1), used


def taken(points: list[Point], count: int, where: str) -> list[Point]:
    if len(points) < count:
        raise CalibrationError(f"the search run printed {len(points)} points too few for {where}")
    return [points.pop(0) for _ in range(count)]


def held(found: list[Point], codes: list[tuple[int, int]], temp_c: float, where: str) -> None:
    for point, code in zip(found, codes):
        if (point.dac, point.trim) != code or point.temp_c != temp_c:
            raise CalibrationError(f"{where} holds DAC {point.dac} trim {point.trim} at "
                                   f"{point.temp_c:g} C in place of {code} at {temp_c:g} C")


def searched(points: list[Point], chosen: Setting, seconds: float = 0.0) -> Calibration:
    """The chosen code and its imbalances from the points of one search run."""
    limits = chosen.param("gimb_max_db"), chosen.param("pimb_max_deg")
    left = list(points)
    dacs, trims = 1 << lna.DAC_BITS, 1 << lna.TRIM_BITS

    # DAC bisection at the default trim
    dac, used = replay([(point.dac, measure.signed_gain_imbalance_db(point.outp, point.outn))
                        for point in left], dacs, lna.GAIN_FALLS_WITH_DAC, "DAC")
    steps = taken(left, used, "the DAC bisection")
    held(steps, [(point.dac, lna.DEFAULT_TRIM_CODE) for point in steps], ROOM_C,
         "the DAC bisection")

    # trim bisection at that DAC code
    trim, used = replay([(point.trim, measure.signed_phase_imbalance_deg(point.outp, point.outn))
                         for point in left], trims, not lna.PHASE_RISES_WITH_TRIM, "trim")
    steps = taken(left, used, "the trim bisection")
    held(steps, [(dac, point.trim) for point in steps], ROOM_C, "the trim bisection")

    # DAC bisection again at that trim code
    dac, used = replay([(point.dac, measure.signed_gain_imbalance_db(point.outp, point.outn))
                        for point in left], dacs, lna.GAIN_FALLS_WITH_DAC, "second DAC")
    steps = taken(left, used, "the second DAC bisection")
    held(steps, [(point.dac, trim) for point in steps], ROOM_C, "the second DAC bisection")

    # neighbourhood, at 27 C and at the corner
    codes = neighbourhood(*near(dac, trim))
    room_points = taken(left, len(codes), "the neighbourhood at 27 C")
    held(room_points, codes, ROOM_C, "the neighbourhood at 27 C")
    far_points = room_points
    if chosen.temp_c != ROOM_C:
        far_points = taken(left, len(codes), "the neighbourhood at the corner")
        held(far_points, codes, chosen.temp_c, "the neighbourhood at the corner")
    default = taken(left, 1, "the default code")
    held(default, [(lna.DEFAULT_DAC_CODE, lna.DEFAULT_TRIM_CODE)], chosen.temp_c,
         "the default code")
    if left:
        raise CalibrationError(f"the search run printed {len(left)} points past its plan")

    room = {(point.dac, point.trim): point.imbalance for point in room_points}
    far = {(point.dac, point.trim): point.imbalance for point in far_points}
    final = choose(room, *limits, codes)
    return Calibration(final[0], final[1], room[final], far[final], default[0].imbalance,
                       len(points), seconds, (dac, trim))


def supplies(output: str, centre: tuple[int, int]) -> dict[int, float]:
    """Supply in mA at each DAC code of the neighbourhood, from a search run."""
    codes = sorted({dac for dac, _ in neighbourhood(*near(*centre))})
    found = spice.parse(output, [f"idd_{code}" for code in codes])
    table = {code: found[f"idd_{code}"] for code in codes}
    for code, value in table.items():
        if not math.isfinite(value) or value <= 0:
            raise CalibrationError(f"the supply at DAC code {code} reads {value!r} mA")
    return table


def search(chosen: Setting) -> Calibration:
    """Codes chosen at 27 C with the corner's process and the run's draw."""
    started = time.monotonic()
    output = spice.run(search_deck(chosen, "codes"), chosen.folder / "codes", "codes")
    found = searched(search_points(output), chosen, time.monotonic() - started)
    return replace(found, supply_ma=supplies(output, found.centre)[found.dac])


# ----------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------

def simulate(bench: str, chosen: Setting, dac_code: int = lna.DEFAULT_DAC_CODE,
             trim_code: int = lna.DEFAULT_TRIM_CODE) -> dict[str, float]:
    """Run one bench in its folder and return its figures."""
    folder = chosen.folder / bench
    text = deck(bench, chosen, dac_code, trim_code)
    output = spice.run(text, folder, bench)
    printed = spice.parse(output, ["supply_ma", "vdd_v"])
    table = folder / f"{bench}.txt"
    fop, rsrc = chosen.param("fop"), chosen.param("rsrc")

    if bench == "ac":
        found = measure.read_table(table, ["v(outp)", "v(outn)"], points=1)
        outp = measure.at_frequency(found, "v(outp)", fop)
        outn = measure.at_frequency(found, "v(outn)", fop)
        return {"gain_diff_db": measure.gain_diff_db(outp, outn),
                "gain_imb_db": measure.gain_imbalance_db(outp, outn),
                "phase_imb_deg": measure.phase_imbalance_of(outp, outn),
                "idd_ma": printed["supply_ma"], "vdd_v": printed["vdd_v"]}

    if bench == "s11":
        points = band_points(chosen.param("fmin"), chosen.param("fmax"))
        found = measure.read_table(table, ["v(in)", "iin"], points=points)
        values = measure.s11_db(found["v(in)"] / found["iin"], rsrc)
        return {"s11_db": [float(value) for value in values],
                "s11_worst_db": measure.worst_s11_db(values)}

    found = measure.read_table(table, ["v(outp)", "v(outn)"], points=1)
    noise = measure.read_table(folder / "noise_output.txt", ["onoise_spectrum"], points=1)
    transfer = measure.at_frequency(found, "v(outp)", fop) - measure.at_frequency(found, "v(outn)", fop)
    return {"nf_db": measure.nf_db(measure.at_frequency(noise, "onoise_spectrum", fop), transfer,
                                   rsrc)}


# ----------------------------------------------------------------------
# Calibration range
# ----------------------------------------------------------------------
# One run at the corner's process, passives and supply. At 27 C, where a
# code is set, every DAC code at the default trim, the top code with
# whole LSBs of extra current into the CS replica to find where the CS
# gain stops rising, and every trim code at the default DAC code. At the
# corner's temperature, the supply at the top DAC code with the trim at
# each end.

BEYOND_LSB = 4                      # extra LSBs tried past the top code


@dataclass(frozen=True)
class Range:
    dac: tuple[Point, ...]          # each DAC code at the default trim, 27 C
    beyond: tuple[Point, ...]       # the top code and 1 to BEYOND_LSB more
    trim: tuple[Point, ...]         # each trim code at the default DAC code, 27 C
    supply_ma: tuple[float, ...]    # at each DAC code, 27 C
    drain_v: tuple[float, ...]      # CS drain at each DAC code, 27 C
    top_supply_ma: tuple[float, float]      # top DAC code, trim 000b and 111b, corner

    @property
    def signed_gain_db(self) -> list[float]:
        return [measure.signed_gain_imbalance_db(point.outp, point.outn) for point in self.dac]

    @property
    def cs_gain_db(self) -> list[float]:
        """OUTN over the EMF at the top code and each extra LSB."""
        return [20 * math.log10(abs(point.outn)) for point in self.beyond]


def range_deck(chosen: Setting, name: str, lsb_a: float) -> str:
    return spice.render(
        "lna_range.sp.j2", name=name, **circuit(chosen), fop=chosen.param("fop"),
        vdd=chosen.param("vdd"), room_c=ROOM_C, temp_c=chosen.temp_c,
        default_dac=lna.DEFAULT_DAC_CODE, default_trim=lna.DEFAULT_TRIM_CODE,
        beyond=BEYOND_LSB, lsb_a=lsb_a)


def range_points(output: str, labels: list[str], codes: list[tuple[int, int]]) -> tuple[Point, ...]:
    names = [f"{side}_{part}_{label}" for label in labels for side in ("outp", "outn")
             for part in ("re", "im")]
    found = spice.parse(output, names)
    return tuple(Point(dac, trim, ROOM_C,
                       complex(found[f"outp_re_{label}"], found[f"outp_im_{label}"]),
                       complex(found[f"outn_re_{label}"], found[f"outn_im_{label}"]))
                 for label, (dac, trim) in zip(labels, codes))


def range_of(output: str) -> Range:
    """The calibration range from the output of a run of range_deck."""
    dacs, trims = 1 << lna.DAC_BITS, 1 << lna.TRIM_BITS
    top = dacs - 1
    names = [f"{kind}_dac{code}" for code in range(dacs) for kind in ("idd", "drain")]
    names += [f"idd_top_trim{code}" for code in (0, trims - 1)]
    found = spice.parse(output, names)
    supply = tuple(found[f"idd_dac{code}"] for code in range(dacs))
    top_supply = (found["idd_top_trim0"], found[f"idd_top_trim{trims - 1}"])
    for value in supply + top_supply:
        if not math.isfinite(value) or value <= 0:
            raise CalibrationError(f"a supply of the range run reads {value!r} mA")
    dac = range_points(output, [f"dac{code}" for code in range(dacs)],
                       [(code, lna.DEFAULT_TRIM_CODE) for code in range(dacs)])
    beyond = range_points(output, [f"beyond{extra}" for extra in range(1, BEYOND_LSB + 1)],
                          [(top, lna.DEFAULT_TRIM_CODE)] * BEYOND_LSB)
    trim = range_points(output, [f"trim{code}" for code in range(trims)],
                        [(lna.DEFAULT_DAC_CODE, code) for code in range(trims)])
    return Range(dac, (dac[top],) + beyond, trim, supply,
                 tuple(found[f"drain_dac{code}"] for code in range(dacs)), top_supply)


def gain_steps_db(signed_db: list[float], falls: bool = lna.GAIN_FALLS_WITH_DAC) -> list[float]:
    """Change of the signed gain imbalance at each DAC step, positive in the code's sense."""
    if len(signed_db) < 2 or not all(math.isfinite(value) for value in signed_db):
        raise CalibrationError(f"{len(signed_db)} gain imbalances give no usable DAC step")
    sense = -1 if falls else 1
    return [sense * (high - low) for low, high in zip(signed_db, signed_db[1:])]


def peak_margin_lsb(gains_db: list[float]) -> int:
    """Whole LSBs past the first entry over which the gain keeps rising, at most those given."""
    if len(gains_db) < 2 or not all(math.isfinite(value) for value in gains_db):
        raise CalibrationError(f"{len(gains_db)} gains give no rise past the top code")
    for count, (low, high) in enumerate(zip(gains_db, gains_db[1:])):
        if high <= low:
            return count
    return len(gains_db) - 1


def calibration_range(chosen: Setting, block: lna.Lna | None = None) -> Range:
    lsb_a = (block or lna.Lna()).lsb_a
    output = spice.run(range_deck(chosen, "range", lsb_a), chosen.folder / "range", "range")
    return range_of(output)


def range_figures(found: Range) -> dict[str, float]:
    """Figures of the calibration range rules at one corner."""
    steps = gain_steps_db(found.signed_gain_db)
    trim_phase = [measure.signed_phase_imbalance_deg(point.outp, point.outn)
                  for point in found.trim]
    return {"step_least_db": min(steps), "step_least_code": steps.index(min(steps)) + 1,
            "step_most_db": max(steps), "step_most_code": steps.index(max(steps)) + 1,
            "peak_margin_lsb": peak_margin_lsb(found.cs_gain_db),
            "top_idd_ma": max(found.top_supply_ma),
            "gain_span_db": found.signed_gain_db[0] - found.signed_gain_db[-1],
            "trim_span_deg": max(trim_phase) - min(trim_phase)}


# ----------------------------------------------------------------------
# Bias chain at every DAC code
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class DacPoint:
    code: int
    cs_a: float                     # into the CS replica
    cg_a: float                     # into the CG replica
    supply_ma: float
    replica_v: float                # CS replica's gate, the DAC's output
    line_v: float                   # PMOS mirror line


def gated(netlist: str, cell: str) -> list[str]:
    """Instances of a cell's nfets whose gate is its port G, schematic or extracted."""
    match = re.search(rf"^\.subckt {re.escape(cell)} .*?^\.ends", netlist,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    found = []
    for line in match.group(0).splitlines():
        words = line.split()
        if (len(words) > 5 and words[0][0] in "Xx" and words[5] == NFET
                and words[2].split("__")[0] == "G"):
            found.append(words[0].lower())
    if not found:
        raise BenchError(f"{cell} has no nfet on its gate port")
    return found


def dac_table(chosen: Setting, codes: list[int] | None = None,
              block: lna.Lna | None = None) -> list[DacPoint]:
    """Replica currents and supply at DAC codes, all 16 unless given, trim at its default."""
    block = block or lna.Lna()
    codes = list(range(1 << lna.DAC_BITS)) if codes is None else codes
    netlist = chosen.netlist.read_text()
    cells = block.parts()
    text = spice.render(
        "lna_dac.sp.j2", **circuit(chosen), vdd=chosen.param("vdd"), codes=codes, model=NFET,
        cs_fingers=gated(netlist, cells["cs_replica"].cell),
        cg_fingers=gated(netlist, cells["cg_replica"].cell))
    kinds = (("cs", "a"), ("cg", "a"), ("supply", "ma"), ("replica", "v"), ("line", "v"))
    names = [f"{kind}_{code}_{unit}" for code in codes for kind, unit in kinds]
    name = f"dac_{chosen.corner}".replace("@", "_at_")
    found = spice.parse(spice.run(text, chosen.folder / "dac", name), names)
    return [DacPoint(code, *(found[f"{kind}_{code}_{unit}"] for kind, unit in kinds))
            for code in codes]


@dataclass(frozen=True)
class Tones:
    step_s: float                   # time step, and the grid of the window
    reltol: float
    preroll_s: float                # start before the window


TONES = Tones(TONE_STEP_S, TONE_RELTOL, PREROLL_S)
WINDOWS = (("low", 0.0), ("high", measure.SLOPE_STEP_DB))


def child_cpu_s() -> float:
    """CPU time of this process's ended children, ngspice's runs."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def tone_deck(chosen: Setting, dac_code: int, trim_code: int, power_dbm: float, name: str,
              tones: Tones = TONES) -> str:
    """One two-tone window at a power, the tones of the corner's file."""
    f1, f2 = chosen.param("iip3_f1"), chosen.param("iip3_f2")
    return spice.render(
        "lna_iip3.sp.j2", name=name, **circuit(chosen, dac_code, trim_code), pin_dbm=power_dbm,
        tones={"emf_v": measure.tone_emf_v(power_dbm, chosen.param("rsrc")), "f1": f1, "f2": f2},
        step=tones.step_s, stop=tones.preroll_s + 1 / (f2 - f1), reltol=tones.reltol,
        table=f"{name}.txt")


def tone_window(chosen: Setting, folder: Path, name: str, tones: Tones = TONES,
                clearance_db: float = measure.IM3_CLEARANCE_DB) -> measure.TwoTone:
    """Tone and IM3 powers of the window that a run wrote, the IM3 clear of its neighbours."""
    f1, f2 = chosen.param("iip3_f1"), chosen.param("iip3_f2")
    spacing = f2 - f1
    table = measure.read_table(folder / f"{name}.txt", ["vdiff"], scale="time")
    time_s, vdiff = measure.on_grid(table["time"], table["vdiff"], tones.step_s)
    amplitudes = measure.window_spectrum(time_s, vdiff, tones.preroll_s, spacing,
                                         highest_hz=f2 + 2 * spacing * measure.IM3_NEIGHBOURS)
    return measure.two_tone(amplitudes, f1, f2, spacing, clearance_db)


def two_tones(chosen: Setting, dac_code: int, trim_code: int,
              tones: Tones = TONES) -> dict[str, float]:
    """IIP3 from one window at Pin, and the IM3 slope from one 10 dB higher."""
    pin = chosen.param("iip3_pin_dbm")
    found = {}
    started, used = time.monotonic(), child_cpu_s()
    for label, step_db in WINDOWS:
        name = f"iip3_{label}"
        folder = chosen.folder / name
        spice.run(tone_deck(chosen, dac_code, trim_code, pin + step_db, name, tones), folder, name)
        found[label] = tone_window(chosen, folder, name, tones)
    slope = measure.checked_slope(measure.im3_slope(found["low"].p3_db, found["high"].p3_db,
                                                    measure.SLOPE_STEP_DB))
    return {"iip3_dbm": measure.iip3_dbm(pin, found["low"].p1_db, found["low"].p3_db),
            "im3_slope": slope, "im3_height_db": min(found["low"].im3_height_db),
            "window_s": time.monotonic() - started, "window_cpu_s": child_cpu_s() - used}


def flags(value: tuple[float, float], chosen: Setting) -> tuple[int, int]:
    return (int(value[0] <= chosen.param("gimb_max_db")),
            int(value[1] <= chosen.param("pimb_max_deg")))


def bench(name: str, chosen: Setting) -> dict[str, float | list[float]]:
    """A bench at the codes that calibration chooses for this corner and draw."""
    if name not in BENCHES:
        raise BenchError(f"no bench '{name}', only {', '.join(BENCHES)}")
    if name == "range":
        return range_figures(calibration_range(chosen))
    found = search(chosen)
    codes = {"dac_code": found.dac, "ptrim_code": found.trim}
    if name == "cal":
        gain_ok, phase_ok = flags(found.far, chosen)
        raw_gain_ok, raw_phase_ok = flags(found.default_far, chosen)
        return {**codes, "gain_imb_db": found.far[0], "phase_imb_deg": found.far[1],
                "gain_imb_ok": gain_ok, "phase_imb_ok": phase_ok,
                "raw_gain_imb_db": found.default_far[0], "raw_phase_imb_deg": found.default_far[1],
                "raw_gain_imb_ok": raw_gain_ok, "raw_phase_imb_ok": raw_phase_ok,
                "idd_ma": found.supply_ma, "code_table_s": found.seconds,
                "code_points": found.points}
    if name == "reach":
        return {**codes, "trim_reach_ok": int(all(flags(found.room, chosen))),
                "gain_imb_db": found.room[0], "phase_imb_deg": found.room[1]}
    if name in TONE_BENCHES:
        return {**codes, **two_tones(chosen, found.dac, found.trim)}
    return {**codes, **simulate(name, chosen, found.dac, found.trim)}


def lines(figures: dict[str, float | list[float]]) -> list[str]:
    """name = value lines, one for each value of a list."""
    found = []
    for name, value in figures.items():
        for each in value if isinstance(value, list) else [value]:
            found.append(f"{name} = {each:.6g}")
    return found


def main(argv: list[str] | None = None) -> int:
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python -m yanbal.calibrate {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = bench(arguments[0], setting())
    except (BenchError, spice.SpiceError, measure.MeasureError) as error:
        print(f"{arguments[0]}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
