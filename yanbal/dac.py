# ----------------------------------------------------------------------
# dac.py                    CS bias DAC where its code is set
# ----------------------------------------------------------------------

import argparse
import bisect
import math
import os
import re
import statistics
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from yanbal import build, calibrate, lna, measure, sizing, spice
from yanbal.primitives import module_of, ring, switch

# ----------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------
# The code is set once at 27 C with the corner's process, resistors,
# capacitors and supply, and must also step at the cold corners. Each
# condition is a corner of the full form or of the crossings, at its
# own temperature or moved to 27 C.

CONDITIONS = (
    "tt",
    "ss_hot@27",
    "ff_cold@27",
    "sf_cold@27",
    "fs_cold@27",
    "tt_cold",
    "ss_cold",
    "ff_cold",
    "sf_cold",
    "fs_cold",
    "ss_hot_lv@27",
    "ff_hot_lv@27",
)
LEAST_STEP_LSB = 0.5                # every code step, in nominal LSBs
SPREAD_CORNER = "tt"
SPREAD_SAMPLES = 40

# The kit's sf section models a fast nfet_01v8 and a slow pfet_01v8,
# whatever its header says, and fs the reverse.
MODELLED = {"tt": "typical", "ss": "slow", "ff": "fast", "sf": "fast nfet and slow pfet",
            "fs": "slow nfet and fast pfet"}


class DacError(RuntimeError):
    pass


def about(name: str) -> str:
    """A condition in words: process, passives, temperature and supply."""
    chosen = spice.corner(name)
    passives = {"nom": "nominal", "high": "high", "low": "low"}[chosen.res]
    return (f"{chosen.process} ({MODELLED[chosen.process]}), {passives} R and C, "
            f"{chosen.temp_c:g} °C, {chosen.vdd:g} V")


# ----------------------------------------------------------------------
# Least step
# ----------------------------------------------------------------------

def least_step_lsb(currents_a: list[float], lsb_a: float) -> tuple[float, int]:
    """The least rise between neighbouring codes in LSBs, and the code it leads to."""
    if not isinstance(lsb_a, (int, float)) or not math.isfinite(lsb_a) or lsb_a <= 0:
        raise DacError(f"an LSB of {lsb_a!r} A is no step to judge against")
    codes = 1 << lna.DAC_BITS
    if len(currents_a) != codes:
        raise DacError(f"{len(currents_a)} currents, the DAC has {codes} codes")
    for code, value in enumerate(currents_a):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise DacError(f"code {code} holds {value!r}, not a current")
    steps = [(high - low) / lsb_a for low, high in zip(currents_a, currents_a[1:])]
    least = min(steps)
    return least, steps.index(least) + 1


@dataclass(frozen=True)
class Row:
    condition: str
    currents_a: tuple[float, ...]
    supply_ma: tuple[float, ...]
    least_lsb: float
    least_code: int
    drive_v: float = math.nan       # the switch's gate drive at the top code

    @property
    def met(self) -> bool:
        return self.least_lsb >= LEAST_STEP_LSB


# ----------------------------------------------------------------------
# Switchings
# ----------------------------------------------------------------------
# The block switches a bit at its gates. The DAC as it was before kept
# every bit's drains on a line of its own, switched onto the CS replica
# by NMOS switch cells of 2 x 4 um, one for each LSB, each with its
# source at the replica's gate. It is kept here to show what the gate
# switching mends.

EARLIER_SWITCH = switch.Switch(finger_width_um=4.0, length_um=0.15, fingers=2, dummies=1)
DRIVES = {"gate": "VDD less the mirror line", "drain": "VDD less the replica's gate"}


def earlier_dac(block: lna.Lna) -> ring.Ring:
    return ring.Ring(kind="ntap", inner=replace(block.dac, gated=()), tie="VDD", port="VDD")


def earlier_netlist(block: lna.Lna) -> str:
    """The block with the earlier DAC: drains switched by NMOS cells, one for each LSB."""
    text = lna.netlist(block)
    dac = earlier_dac(block)
    bits = [f"DAC_BIT{bit}" for bit in range(lna.DAC_BITS)]
    lines = [f"XDAC VDD PMOS_REF IBCS {' '.join(bits)} IBCG {dac.cell}"]
    for bit in range(lna.DAC_BITS):
        lines += [f"XSDAC{bit}_{index + 1} DAC_BIT{bit} IBCS DAC{bit} VSS {EARLIER_SWITCH.cell}"
                  for index in range(2 ** bit)]
    text, found = re.subn(r"^XDAC .*\n(?:.*\n)*?(?:XGDAC\d+ .*\n)+", "\n".join(lines) + "\n", text,
                          count=1, flags=re.MULTILINE)
    if found != 1:
        raise DacError("the block's netlist holds no DAC with gate switches to replace")
    return "\n".join([text, ring.netlist(dac), switch.netlist(EARLIER_SWITCH)])


def drawn_area_um2(item) -> float:
    """Bounding box of the drawn boxes of a cell, without Magic."""
    if isinstance(item, ring.Ring):
        layout = ring.draw(item, ring.inner_layout(item))
    else:
        layout = module_of(item).draw(item)
    x0, y0, x1, y1 = layout.bbox()
    return (x1 - x0) * (y1 - y0)


def switch_area_um2(block: lna.Lna, switching: str) -> float:
    """The switches of the DAC, and for gate switching the mirror's growth."""
    if switching == "gate":
        grown = drawn_area_um2(block.parts()["dac"]) - drawn_area_um2(earlier_dac(block))
        return lna.DAC_BITS * drawn_area_um2(block.dac_switch) + grown
    if switching == "drain":
        return ((1 << lna.DAC_BITS) - 1) * drawn_area_um2(EARLIER_SWITCH)
    raise DacError(f"no switching '{switching}', only {', '.join(DRIVES)}")


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def drive_v(points: list[calibrate.DacPoint], vdd: float, switching: str) -> float:
    top = points[-1]
    if switching == "gate":
        return vdd - top.line_v
    if switching == "drain":
        return vdd - top.replica_v
    raise DacError(f"no switching '{switching}', only {', '.join(DRIVES)}")


def run_one(task: tuple[str, str, Path, lna.Lna, str]) -> Row | str:
    condition, netlist, folder, block, switching = task
    where = folder / condition.replace("@", "_at_")
    try:
        points = calibrate.dac_table(calibrate.standalone(condition, netlist, where), block=block)
        currents = [point.cs_a for point in points]
        least, code = least_step_lsb(currents, block.lsb_a)
        drive = drive_v(points, spice.corner(condition).vdd, switching)
    except (spice.SpiceError, calibrate.BenchError, DacError) as error:
        return f"{condition}: {error}"
    return Row(condition, tuple(currents), tuple(point.supply_ma for point in points), least, code,
               drive)


def settled(function, tasks: list, workers: int, what: str) -> list:
    """Each task's result through a pool of workers, or an error naming the first failure."""
    try:
        return sizing.settled(sizing.pooled(function, tasks, workers), what)
    except sizing.SizingError as error:
        raise DacError(str(error)) from error


def table(netlist: str, folder: Path, block: lna.Lna | None = None,
          conditions: tuple[str, ...] = CONDITIONS, workers: int = 1,
          switching: str = "gate") -> list[Row]:
    """The DAC at all 16 codes at each condition, one ngspice run a condition."""
    block = block or lna.Lna()
    tasks = [(condition, netlist, folder, block, switching) for condition in conditions]
    return settled(run_one, tasks, workers, "DAC tables")


@dataclass(frozen=True)
class Spread:
    samples: int
    step_sigma_lsb: float           # BIT0 step, over one nominal LSB
    default_sigma: float            # code 1000b, over its mean


def sample_one(task: tuple[int, str, Path, lna.Lna]) -> tuple[float, float] | str:
    seed, netlist, folder, block = task
    codes = [0, 1, lna.DEFAULT_DAC_CODE]
    try:
        chosen = calibrate.standalone(SPREAD_CORNER, netlist, folder / f"seed{seed}", seed=seed)
        points = calibrate.dac_table(chosen, codes=codes, block=block)
    except (spice.SpiceError, calibrate.BenchError) as error:
        return f"seed {seed}: {error}"
    return points[1].cs_a - points[0].cs_a, points[2].cs_a


def spread(netlist: str, folder: Path, block: lna.Lna, samples: int = SPREAD_SAMPLES,
           workers: int = 1) -> Spread:
    """Mismatch of the least bit and of the default code at tt, fixed seeds."""
    if samples < 2:
        raise DacError(f"{samples} samples give no spread")
    tasks = [(seed, netlist, folder, block) for seed in range(1, samples + 1)]
    found = settled(sample_one, tasks, workers, "mismatch samples")
    steps = [step for step, _ in found]
    defaults = [value for _, value in found]
    return Spread(samples, statistics.stdev(steps) / block.lsb_a,
                  statistics.stdev(defaults) / statistics.mean(defaults))


# ----------------------------------------------------------------------
# Calibration range
# ----------------------------------------------------------------------
# Ways of fitting the range, each a block of the parts' extracted
# netlists with the wiring budget on IN. A range run sweeps the codes at
# 27 C by itself, so a condition is named by its corner, whose own
# temperature then holds only for the supply at the top code.

RANGE_CONDITIONS = ("tt", "ss_hot", "ff_cold", "sf_cold", "fs_cold", "ss_hot_rcl", "ff_hot_rch",
                    "ss_hot_lv", "ff_hot_lv")
STEP_LEAST_DB = 0.1                 # window of each DAC step
STEP_MOST_DB = 0.5
PEAK_MARGIN_LSB = 2                 # 1111b below the CS gain peak
SAMPLE_CORNER = "ss_hot_rcl"
RANGE_SAMPLES = 10
SCAN_UNITS = (4, 4)                 # fixed and LSB units of a refit's sweep
BALANCE_CODES = (4, 11)             # where a refit puts the balancing currents
TOP_CODE = (1 << lna.DAC_BITS) - 1
TOP_TRIM = (1 << lna.TRIM_BITS) - 1
ROW_NAMES = {"gain_diff": "gain", "nf": "NF", "s11": "S11", "supply": "supply"}
LINEAR_POINTS = 160                 # grid of the best linear DAC


def numbers(values, what: str) -> list[float]:
    """Values as floats, or an error naming the first that is no finite number."""
    if not isinstance(values, (list, tuple)):
        raise DacError(f"the {what} are {values!r}, not a list")
    for index, value in enumerate(values):
        if (not isinstance(value, (int, float)) or isinstance(value, bool)
                or not math.isfinite(value)):
            raise DacError(f"{what} {index} is {value!r}, not a number")
    return [float(value) for value in values]


def extreme(table: dict[str, float], most: bool = False) -> tuple[str, float]:
    """The key of the least value of a table, or of the most, the first one on a tie."""
    if not isinstance(table, dict) or not table:
        raise DacError("an empty table has no least or most value")
    numbers(list(table.values()), "table value")
    key = (max if most else min)(table, key=table.get)
    return key, table[key]


def balance_code(signed_db: list[float]) -> float:
    """Code, in fractions, where the signed gain imbalance crosses zero, infinite past an end."""
    values = numbers(signed_db, "gain imbalance")
    if len(values) < 2:
        raise DacError(f"{len(values)} gain imbalances give no crossing")
    sense = -1 if lna.GAIN_FALLS_WITH_DAC else 1
    rising = [sense * value for value in values]
    if rising[0] > 0:
        return -math.inf
    for code, (low, high) in enumerate(zip(rising, rising[1:])):
        if low <= 0 <= high and high > low:
            return code - low / (high - low)
    return math.inf


def refit(balance_units: dict[str, float],
          codes: tuple[int, int] = BALANCE_CODES) -> tuple[int, int]:
    """Fixed and LSB units that hold the balancing currents between two codes, centred."""
    low, high = codes
    if not 0 <= low < high <= TOP_CODE:
        raise DacError(f"codes {low} to {high} are no span of the DAC")
    if not isinstance(balance_units, dict) or not balance_units:
        raise DacError("no balancing current to fit")
    values = numbers(list(balance_units.values()), "balancing current")
    if min(values) <= 0:
        raise DacError(f"a balancing current of {min(values):g} units has no code")

    # least whole LSB that spans the currents, then the fixed part centred
    lsb = max(1, math.ceil((max(values) - min(values)) / (high - low) - 1e-9))
    fixed = math.floor((max(values) + min(values)) / 2 - lsb * (low + high) / 2 + 0.5)
    if fixed < 1:
        raise DacError(f"the balancing currents down to {min(values):g} units leave no fixed "
                       f"part below code {low} with an LSB of {lsb} units")
    return fixed, lsb


def peak_code(gains_db: list[float]) -> int:
    """The code, counted on past the top in LSBs, after which the CS gain stops rising."""
    values = numbers(gains_db, "CS gain")
    try:
        return calibrate.peak_margin_lsb(values)
    except calibrate.CalibrationError as error:
        raise DacError(str(error)) from error


@dataclass(frozen=True)
class Linear:
    least_step_db: float            # of the best linear DAC over the conditions
    most_step_db: float
    least_condition: str            # where the least step falls
    start_units: float              # its 0000b
    end_units: float                # its 1111b
    clipped: bool                   # its range reaches an end of the sweep


def best_linear(units: list[float], sweeps: dict[str, list[float]], low_units: float,
                high_units: float, most_db: float = STEP_MOST_DB,
                points: int = LINEAR_POINTS) -> Linear:
    """The linear DAC from low to high units with the greatest least step, none past most_db."""
    units = numbers(units, "current")
    if len(units) < 3:
        raise DacError(f"{len(units)} currents give no slope")
    if any(high <= low for low, high in zip(units, units[1:])):
        raise DacError("the currents do not rise from code to code")
    if not isinstance(sweeps, dict) or not sweeps:
        raise DacError("no sweep to read")
    middles = [(low + high) / 2 for low, high in zip(units, units[1:])]
    low_units, high_units = numbers([low_units, high_units], "spanned current")
    if not middles[0] <= low_units <= high_units <= middles[-1]:
        raise DacError(f"{low_units:g} to {high_units:g} units is no span inside the sweep's "
                       f"{middles[0]:g} to {middles[-1]:g}")

    # imbalance moved in the code's sense, from the slope at each step's middle
    sense = -1 if lna.GAIN_FALLS_WITH_DAC else 1
    spacing = (middles[-1] - middles[0]) / (points - 1)
    grid = [middles[0] + spacing * index for index in range(points)]
    moved = {}
    for condition, signed_db in sweeps.items():
        values = numbers(signed_db, f"gain imbalance of {condition}")
        if len(values) != len(units):
            raise DacError(f"{condition} holds {len(values)} gain imbalances for {len(units)} "
                           "currents")
        slopes = [sense * (b - a) / (high - low) for low, high, a, b
                  in zip(units, units[1:], values, values[1:])]
        found = []
        for where in grid:
            index = min(max(bisect.bisect_right(middles, where) - 1, 0), len(middles) - 2)
            share = (where - middles[index]) / (middles[index + 1] - middles[index])
            found.append(slopes[index] + share * (slopes[index + 1] - slopes[index]))
        total = [0.0]
        for index in range(points - 1):
            total.append(total[-1] + spacing * (found[index] + found[index + 1]) / 2)
        moved[condition] = total

    def at(total: list[float], where: float) -> float:
        place = (where - grid[0]) / spacing
        index = min(int(place), points - 2)
        return total[index] + (place - index) * (total[index + 1] - total[index])

    # every range from a start at or below low to an end at or above high
    best = None
    starts = [index for index in range(points) if grid[index] <= low_units]
    ends = [index for index in range(points) if grid[index] >= high_units]
    for start in starts:
        for end in ends:
            if end <= start:
                continue
            codes = [grid[start] + (grid[end] - grid[start]) * code / TOP_CODE
                     for code in range(TOP_CODE + 1)]
            least = {}
            most = -math.inf
            for condition, total in moved.items():
                values = [at(total, where) for where in codes]
                steps = [high - low for low, high in zip(values, values[1:])]
                least[condition] = min(steps)
                most = max(most, *steps)
            condition, step = extreme(least)
            if most <= most_db and (best is None or step > best.least_step_db):
                best = Linear(step, most, condition, grid[start], grid[end],
                              start == 0 or end == points - 1)
    if best is None:
        raise DacError(f"no linear DAC spans {low_units:g} to {high_units:g} units with steps "
                       f"of at most {most_db:g} dB")
    return best


# ----------------------------------------------------------------------
# Ways and their runs
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Way:
    name: str
    change: str                     # to the core, in words
    block: lna.Lna
    refitted: bool = False          # DAC refitted from a sweep of its core

    @property
    def folder(self) -> str:
        return re.sub(r"\W+", "_", self.name.lower()).strip("_")

    @property
    def units(self) -> list[int]:
        return [self.block.dac_fixed_units + self.block.dac_lsb_units * code
                for code in range(TOP_CODE + 1)]


def ways() -> list[Way]:
    """The ways at their own sizes, the block's among them."""
    block = lna.Lna(dac_fixed_units=16, dac_lsb_units=2, trim_side_um=3.4, counter_units=1)
    present = replace(block, dac_fixed_units=10, dac_lsb_units=4, trim_side_um=2.75,
                      counter_units=0)
    parts = replace(block, dac_fixed_units=20, counter_units=2)
    fitted = replace(block, dac_fixed_units=15, counter_units=0)
    return [Way("present", "none", present),
            Way("block", "none", block),
            Way("fitted to the parts", "none", parts),
            Way("wider CS", "cs_bodies 3", replace(fitted, core=replace(fitted.core, cs_bodies=3)),
                refitted=True),
            Way("CS load 9", "load_cs_units 9",
                replace(fitted, core=replace(fitted.core, load_cs_units=9)), refitted=True)]


@dataclass(frozen=True)
class RangeRow:
    condition: str
    signed_db: tuple[float, ...]    # each DAC code, trim 100b, 27 C
    step_least_db: float
    step_least_code: int
    step_most_db: float
    step_most_code: int
    peak_code: int                  # where the CS gain stops rising
    top_supply_ma: float            # 1111b, worse trim end, corner
    drain_v: tuple[float, float]    # CS drain at 0000b and 1111b
    gain_span_db: float
    trim_span_deg: float
    trim_phase_deg: tuple[float, float]     # signed, 000b and 111b at 1000b

    @property
    def peak_margin_lsb(self) -> int:
        return self.peak_code - TOP_CODE

    @property
    def steps_db(self) -> list[float]:
        return calibrate.gain_steps_db(list(self.signed_db))

    @property
    def window_db(self) -> float:
        """Imbalance moved by the steps that lie in the window."""
        return sum(step for step in self.steps_db if STEP_LEAST_DB <= step <= STEP_MOST_DB)

    @property
    def balance_code(self) -> float:
        return balance_code(list(self.signed_db))

    @property
    def steps_met(self) -> bool:
        return STEP_LEAST_DB <= self.step_least_db and self.step_most_db <= STEP_MOST_DB


def range_row(condition: str, found: calibrate.Range) -> RangeRow:
    figures = calibrate.range_figures(found)
    gains = [20 * math.log10(abs(point.outn)) for point in found.dac] + found.cs_gain_db[1:]
    phases = [measure.signed_phase_imbalance_deg(point.outp, point.outn) for point in found.trim]
    return RangeRow(condition, tuple(found.signed_gain_db), figures["step_least_db"],
                    int(figures["step_least_code"]), figures["step_most_db"],
                    int(figures["step_most_code"]), peak_code(gains), figures["top_idd_ma"],
                    (found.drain_v[0], found.drain_v[-1]), figures["gain_span_db"],
                    figures["trim_span_deg"], (phases[0], phases[-1]))


@dataclass(frozen=True)
class Aim:
    corner: str
    dac: int
    trim: int
    gain_diff_db: float
    nf_db: float
    s11_worst_db: float
    supply_ma: float

    def margins(self, spec: sizing.Specification) -> dict[str, float]:
        return sizing.margins({"gain_diff_fop_db": self.gain_diff_db, "nf_fop_db": self.nf_db,
                               "s11_worst_db": self.s11_worst_db, "supply_ma": self.supply_ma},
                              spec)


@dataclass(frozen=True)
class Sample:
    seed: int
    dac: int
    trim: int
    supply_ma: float                # chosen DAC code, corner
    nf_db: float                    # chosen codes, corner


def study_one(task: tuple[str, lna.Lna, str, Path, str | int]) -> RangeRow | Aim | Sample | str:
    kind, block, netlist, folder, item = task
    wiring = sizing.WIRING_IN_F
    try:
        if kind == "range":
            chosen = calibrate.standalone(item, netlist, folder, wiring_f=wiring)
            return range_row(item, calibrate.calibration_range(chosen, block))
        if kind == "aim":
            chosen = calibrate.standalone(item, netlist, folder, wiring_f=wiring)
            found = calibrate.search(chosen)
            figures = {}
            for bench in calibrate.MEASURED:
                figures.update(calibrate.simulate(bench, chosen, found.dac, found.trim))
            return Aim(item, found.dac, found.trim, figures["gain_diff_db"], figures["nf_db"],
                       figures["s11_worst_db"], figures["idd_ma"])
        if kind == "sample":
            chosen = calibrate.standalone(SAMPLE_CORNER, netlist, folder, seed=item,
                                          wiring_f=wiring)
            found = calibrate.search(chosen)
            noise = calibrate.simulate("noise", chosen, found.dac, found.trim)
            return Sample(item, found.dac, found.trim, found.supply_ma, noise["nf_db"])
    except (spice.SpiceError, calibrate.BenchError, measure.MeasureError, DacError) as error:
        return f"{kind} {item} in {folder}: {error}"
    return f"no study task '{kind}'"


def range_tasks(block: lna.Lna, netlist: str, folder: Path) -> list[tuple]:
    return [("range", block, netlist, folder / condition, condition)
            for condition in RANGE_CONDITIONS]


def way_tasks(way: Way, netlist: str, folder: Path) -> list[tuple]:
    """Range runs, then the aim corners and the samples at their chosen codes."""
    where = folder / way.folder
    tasks = range_tasks(way.block, netlist, where / "range")
    tasks += [("aim", way.block, netlist, where / "aim" / corner, corner)
              for corner in sizing.AIM_CORNERS]
    tasks += [("sample", way.block, netlist, where / "sample" / f"seed{seed}", seed)
              for seed in range(1, RANGE_SAMPLES + 1)]
    return tasks


@dataclass(frozen=True)
class Rule:
    name: str
    figure: str                     # the worst case, in words
    met: bool


def binary(code: int, bits: int = lna.DAC_BITS) -> str:
    return f"{code:0{bits}b}b"


@dataclass(frozen=True)
class Study:
    way: Way
    rows: tuple[RangeRow, ...]
    aims: tuple[Aim, ...]
    samples: tuple[Sample, ...]
    scan: tuple[RangeRow, ...] = ()     # the sweep that a refit read

    def figure(self, name: str) -> dict[str, float]:
        return {row.condition: getattr(row, name) for row in self.rows}

    @property
    def peak_met(self) -> bool:
        return extreme(self.figure("peak_margin_lsb"))[1] >= PEAK_MARGIN_LSB

    def supply_met(self, spec: sizing.Specification) -> bool:
        return extreme(self.figure("top_supply_ma"), most=True)[1] <= spec.supply_max_ma

    @property
    def unbalanced(self) -> int:
        """Conditions whose gain balances outside the DAC at trim 100b."""
        return sum(not math.isfinite(row.balance_code) for row in self.rows)

    def balance_units(self) -> dict[str, float]:
        block = self.way.block
        return {row.condition: block.dac_fixed_units + block.dac_lsb_units * row.balance_code
                for row in self.rows}

    def linear(self) -> Linear | None:
        """The best linear DAC over the balancing currents, none when one lies past the sweep."""
        currents = list(self.balance_units().values())
        if not all(math.isfinite(value) for value in currents):
            return None
        sweeps = {row.condition: list(row.signed_db) for row in self.rows}
        return best_linear(self.way.units, sweeps, min(currents), max(currents))

    def shortfall_db(self) -> float:
        """Worst distance of a step outside the window, zero when every step is in."""
        return max(max(STEP_LEAST_DB - row.step_least_db, row.step_most_db - STEP_MOST_DB, 0.0)
                   for row in self.rows)

    def least_margins(self, spec: sizing.Specification) -> dict[str, tuple[str, float]]:
        table = {aim.corner: aim.margins(spec) for aim in self.aims}
        return {row: extreme({corner: found[row] for corner, found in table.items()})
                for row in sizing.ROWS}

    @property
    def codes(self) -> list[tuple[int, int]]:
        return [(item.dac, item.trim) for item in (*self.aims, *self.samples)]

    @property
    def ends(self) -> int:
        """Chosen codes at an end of the DAC or the trim."""
        return sum(dac in (0, TOP_CODE) or trim in (0, TOP_TRIM) for dac, trim in self.codes)

    @property
    def median_offset(self) -> tuple[float, float]:
        """Median code of the aim corners less the default, DAC and trim."""
        return (statistics.median(aim.dac for aim in self.aims) - lna.DEFAULT_DAC_CODE,
                statistics.median(aim.trim for aim in self.aims) - lna.DEFAULT_TRIM_CODE)

    def rules(self, spec: sizing.Specification) -> list[Rule]:
        """Each rule of the range and each row of the specification, with its worst case."""
        least = min(self.rows, key=lambda row: row.step_least_db)
        most = max(self.rows, key=lambda row: row.step_most_db)
        peak = min(self.rows, key=lambda row: row.peak_margin_lsb)
        top = max(self.rows, key=lambda row: row.top_supply_ma)
        dac_offset, trim_offset = self.median_offset
        sample_supply = max(sample.supply_ma for sample in self.samples)
        noisy = self.least_sample
        beyond = TOP_CODE + calibrate.BEYOND_LSB
        peak_figure = (f"at least {calibrate.BEYOND_LSB} LSBs" if peak.peak_code == beyond
                       else f"{peak.peak_margin_lsb} LSBs at {peak.condition}")
        found = [
            Rule("step floor", f"{least.step_least_db:.3f} dB into {binary(least.step_least_code)} "
                 f"at {least.condition}", least.step_least_db >= STEP_LEAST_DB),
            Rule("step ceiling", f"{most.step_most_db:.3f} dB into {binary(most.step_most_code)} "
                 f"at {most.condition}", most.step_most_db <= STEP_MOST_DB),
            Rule("gain peak", peak_figure, self.peak_met),
            Rule("top supply", f"{top.top_supply_ma:.2f} mA at {top.condition}",
                 self.supply_met(spec)),
            Rule("code ends", f"{self.ends} of {len(self.codes)} choices at an end",
                 self.ends == 0),
            Rule("default code", f"median {binary(round(lna.DEFAULT_DAC_CODE + dac_offset))}/"
                 f"{binary(round(lna.DEFAULT_TRIM_CODE + trim_offset), lna.TRIM_BITS)}",
                 abs(dac_offset) <= 1 and abs(trim_offset) <= 1),
            Rule("sample supply", f"{sample_supply:.2f} mA", sample_supply <= spec.supply_max_ma),
        ]
        for row, (corner, margin) in self.least_margins(spec).items():
            unit = "mA" if row == "supply" else "dB"
            found.append(Rule(ROW_NAMES[row], f"{margin:+.2f} {unit} at {corner}", margin >= 0))
        found.append(Rule("sample NF", f"{noisy.nf_db:.2f} dB at {binary(noisy.dac)}",
                          noisy.nf_db <= spec.nf_max_db))
        return found

    @property
    def least_sample(self) -> Sample:
        """The sample of the least chosen DAC code, the noisiest on a tie."""
        least = min(sample.dac for sample in self.samples)
        return max((sample for sample in self.samples if sample.dac == least),
                   key=lambda sample: sample.nf_db)


def extracted_views(blocks: list[lna.Lna], folder: Path) -> dict[str, str]:
    items = {part.cell: part for block in blocks for part in block.parts().values()}
    return build.extract(list(items.values()), folder)


def range_study(folder: Path, workers: int = 1) -> list[Study]:
    """Each way at each condition, its aim corners and samples, refits from a sweep first."""
    cells, runs = folder / "cells", folder / "range"
    chosen = ways()
    scans = {way.name: replace(way.block, dac_fixed_units=SCAN_UNITS[0],
                               dac_lsb_units=SCAN_UNITS[1]) for way in chosen if way.refitted}

    # ways as given, and the sweeps of the refitted ones
    views = extracted_views([way.block for way in chosen] + list(scans.values()), cells)
    given = [way for way in chosen if not way.refitted]
    tasks = {way.name: way_tasks(way, lna.netlist(way.block, views), runs) for way in given}
    tasks.update({way.name: range_tasks(scans[way.name], lna.netlist(scans[way.name], views),
                                        runs / way.folder / "scan")
                  for way in chosen if way.refitted})
    found = pooled_groups(tasks, workers)

    # refits from the sweeps, then their runs
    refitted = []
    for way in chosen:
        if way.refitted:
            units = {row.condition: SCAN_UNITS[0] + SCAN_UNITS[1] * row.balance_code
                     for row in found[way.name]}
            fixed, lsb = refit(units)
            refitted.append(replace(way, block=replace(way.block, dac_fixed_units=fixed,
                                                       dac_lsb_units=lsb)))
    views.update(extracted_views([way.block for way in refitted], cells))
    later = pooled_groups({way.name: way_tasks(way, lna.netlist(way.block, views), runs)
                           for way in refitted}, workers)

    studies = []
    for way in given + refitted:
        results = later.get(way.name) or found[way.name]
        count = len(RANGE_CONDITIONS) + len(sizing.AIM_CORNERS)
        studies.append(Study(way, tuple(results[:len(RANGE_CONDITIONS)]),
                             tuple(results[len(RANGE_CONDITIONS):count]), tuple(results[count:]),
                             tuple(found[way.name]) if way.refitted else ()))
    order = [way.name for way in chosen]
    return sorted(studies, key=lambda study: order.index(study.way.name))


def pooled_groups(groups: dict[str, list[tuple]], workers: int) -> dict[str, list]:
    """Each group's results from one pool, the range runs taking turns with the others."""
    tasks = [(name, position, task) for name, items in groups.items()
             for position, task in enumerate(items)]

    # A range run holds near 3 GB in ngspice, so six of them at once can
    # exhaust the memory; they alternate with the lighter runs instead.
    heavy = [item for item in tasks if item[2][0] == "range"]
    light = [item for item in tasks if item[2][0] != "range"]
    ranked = []
    while heavy or light:
        ranked += heavy[:1] + light[:1]
        heavy, light = heavy[1:], light[1:]
    results = settled(study_one, [task for _, _, task in ranked], workers, "range study runs")
    found = {name: [None] * len(items) for name, items in groups.items()}
    for (name, position, _), result in zip(ranked, results):
        found[name][position] = result
    return found


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class View:
    name: str
    switching: str
    rows: list[Row]

    @property
    def least(self) -> Row:
        return min(self.rows, key=lambda row: row.least_lsb)


def balance_words(code: float) -> str:
    if code == math.inf:
        return "above 1111b"
    if code == -math.inf:
        return "below 0000b"
    return f"{code:.2f}"


def words(names: list[str]) -> str:
    """Names in a sentence, the last two joined by and."""
    return " and ".join([", ".join(names[:-1]), names[-1]] if len(names) > 1 else names)


def peak_words(row: RangeRow) -> str:
    if row.peak_code >= TOP_CODE + calibrate.BEYOND_LSB:
        return f"at least +{calibrate.BEYOND_LSB}"
    return f"{row.peak_margin_lsb:+d}"


def document(views: list[View], spreads: dict[str, Spread], areas: dict[str, float],
             block: lna.Lna, workers: int, studies: list[Study]) -> str:
    spec = sizing.specification()
    return spice.render("dac.rst.j2", views=views, spreads=spreads, areas=areas, block=block,
                        about=about, drives=DRIVES, earlier=EARLIER_SWITCH,
                        lsb_ua=block.lsb_a * 1e6, unit_ua=lna.BIAS_UNIT_A * 1e6,
                        least_bar=LEAST_STEP_LSB, conditions=CONDITIONS, workers=workers,
                        codes=1 << lna.DAC_BITS, spread_corner=SPREAD_CORNER,
                        studies=studies, rules=[study.rules(spec) for study in studies],
                        linears=[study.linear() for study in studies], spec=spec,
                        range_conditions=RANGE_CONDITIONS, step_least=STEP_LEAST_DB,
                        step_most=STEP_MOST_DB, peak_lsb=PEAK_MARGIN_LSB,
                        wiring_ff=sizing.WIRING_IN_F * 1e15, scan_units=SCAN_UNITS,
                        balance_codes=BALANCE_CODES, sample_corner=SAMPLE_CORNER,
                        samples=RANGE_SAMPLES, binary=binary, balance=balance_words,
                        peak=peak_words, words=words, beyond=calibrate.BEYOND_LSB,
                        default_dac=lna.DEFAULT_DAC_CODE,
                        best=min(attempts(studies), key=lambda study: study.shortfall_db()),
                        generator="yanbal.dac")


# ----------------------------------------------------------------------
# Recorded attempts at the step window
# ----------------------------------------------------------------------
# The block and the two changed cores are the three attempts that
# signoff/lna.toml names as out of reach for the least step.

ATTEMPTS = ("block", "wider CS", "CS load 9")
RECORDS = build.ROOT / "doc" / "attempts"


def attempts(studies: list["Study"]) -> list["Study"]:
    found = [study for study in studies if study.way.name in ATTEMPTS]
    if len(found) != len(ATTEMPTS):
        raise DacError(f"the study holds {len(found)} of the {len(ATTEMPTS)} attempts")
    return found


def record(study: "Study", command: str) -> str:
    """A short record of one attempt: its sizes and its steps at each condition."""
    block = study.way.block
    lines = [f"# dac_step_{study.way.folder}.txt: generated by yanbal.dac ({command})",
             f"attempt    {study.way.name}, core change: {study.way.change}",
             f"DAC        {block.dac_fixed_units} fixed and {block.dac_lsb_units} LSB units of "
             f"{lna.BIAS_UNIT_A * 1e6:g} uA",
             f"trim       {block.trim_side_um:g} um units",
             f"counter    {block.counter_units} x 2 um on {block.counter_on}",
             "condition      least dB  into  most dB  into  peak LSB  top mA"]
    for row in study.rows:
        lines.append(f"{row.condition:<14} {row.step_least_db:8.3f}  {row.step_least_code:4d}  "
                     f"{row.step_most_db:7.3f}  {row.step_most_code:4d}  "
                     f"{row.peak_margin_lsb:8d}  {row.top_supply_ma:6.2f}")
    least = min(row.step_least_db for row in study.rows)
    verdict = "meets" if least >= STEP_LEAST_DB else "misses"
    lines.append(f"least step {least:.4f} dB, {verdict} the floor of {STEP_LEAST_DB:g} dB")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m yanbal.dac")
    parser.add_argument("--folder", type=Path, default=build.ROOT / "build" / "dac")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--doc", type=Path)
    options = parser.parse_args(argv)
    block = lna.Lna()
    folder, workers = options.folder, options.workers
    try:
        parts = build.extract(list(block.parts().values()), folder / "cells")
        netlists = {"gate": lna.netlist(block), "drain": earlier_netlist(block)}
        views = [
            View("gate switches, schematic", "gate",
                 table(netlists["gate"], folder / "schematic", block, workers=workers)),
            View("gate switches, extracted parts", "gate",
                 table(lna.netlist(block, parts), folder / "extracted", block, workers=workers)),
            View("NMOS drain switches, schematic", "drain",
                 table(netlists["drain"], folder / "earlier", block, workers=workers,
                       switching="drain")),
        ]
        spreads = {switching: spread(text, folder / "spread" / switching, block, workers=workers)
                   for switching, text in netlists.items()}
        areas = {switching: switch_area_um2(block, switching) for switching in netlists}
        studies = range_study(folder, workers)
    except (DacError, build.ExtractError, spice.SpiceError, sizing.SizingError) as error:
        print(f"dac: {error}", file=sys.stderr)
        return 1
    for view in views:
        print(f"{view.name}: least step of each condition, in LSBs of {block.lsb_a * 1e6:g} uA")
        for row in view.rows:
            verdict = "meets" if row.met else "misses"
            print(f"  {row.condition:<14} {row.least_lsb:6.3f} into code {row.least_code:2d}, "
                  f"{verdict} {LEAST_STEP_LSB:g}, switch drive {row.drive_v:.3f} V")
    for switching, found in spreads.items():
        print(f"{switching} switching at {SPREAD_CORNER}: BIT0 step sigma "
              f"{found.step_sigma_lsb:.4f} LSB, 1000b sigma {100 * found.default_sigma:.2f} %, "
              f"switch area {areas[switching]:.1f} um2")
    spec = sizing.specification()
    for study in studies:
        fitted = study.way.block
        print(f"{study.way.name}: DAC {fitted.dac_fixed_units} + {fitted.dac_lsb_units} units, "
              f"trim {fitted.trim_side_um:g} um")
        for rule in study.rules(spec):
            print(f"  {rule.name:<14} {'met   ' if rule.met else 'missed'} {rule.figure}")
    if options.doc:
        options.doc.write_text(document(views, spreads, areas, block, workers, studies))
        print(options.doc)
        RECORDS.mkdir(parents=True, exist_ok=True)
        command = f"python -m yanbal.dac --doc {options.doc} --workers {workers}"
        for study in attempts(studies):
            path = RECORDS / f"dac_step_{study.way.folder}.txt"
            path.write_text(record(study, command))
            print(path)
    return 0 if all(row.met for row in views[0].rows + views[1].rows) else 1


if __name__ == "__main__":
    sys.exit(main())
