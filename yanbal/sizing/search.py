# ----------------------------------------------------------------------
# search.py                 candidate search at the screening corners
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass, replace
from pathlib import Path

from yanbal import build, lna, spice
from yanbal.sizing.model import SizingError, Specification, split
from yanbal.sizing.runs import (UNIT_A, Candidate, Point, balance, evaluate, model_at, pooled,
                                settled, views)

SHORT_FORM = ("tt", "ss_hot", "ff_cold")
AIM_CORNERS = SHORT_FORM + ("ss_hot_rcl", "ff_hot_rch")
SCREEN_CORNERS = ("ss_hot_rcl", "ff_hot_rch")          # worst NF, worst S11


# ----------------------------------------------------------------------
# Aims held for the layout
# ----------------------------------------------------------------------
# Margins to the specification's limits that the core keeps at its
# calibrated code, with the wiring budget on IN, at every aim corner.

S11_MARGIN_DB           = 1.0       # S11 at most -11 dB
NF_MARGIN_DB            = 0.5       # NF at most 5.0 dB
GAIN_MARGIN_DB          = 1.0       # gain at least 15 dB
SUPPLY_MARGIN_MA        = 1.0       # supply at most 7.0 mA
SAMPLE_SUPPLY_MARGIN_MA = 0.0       # each mismatch sample at its code
AIMS = {"s11": S11_MARGIN_DB, "nf": NF_MARGIN_DB, "gain_diff": GAIN_MARGIN_DB,
        "supply": SUPPLY_MARGIN_MA}
ROWS = ("gain_diff", "nf", "s11", "supply")


# ----------------------------------------------------------------------
# Margins of one design
# ----------------------------------------------------------------------

def margins(figures: dict[str, float], spec: Specification) -> dict[str, float]:
    """Distance of each binding row from its limit, positive when met."""
    try:
        found = {"gain_diff": figures["gain_diff_fop_db"] - spec.gain_diff_min_db,
                 "nf": spec.nf_max_db - figures["nf_fop_db"],
                 "s11": spec.s11_max_db - figures["s11_worst_db"],
                 "supply": spec.supply_max_ma - figures["supply_ma"]}
    except KeyError as error:
        raise SizingError(f"no figure {error} to judge") from error
    bad = [row for row, value in found.items() if not math.isfinite(value)]
    if bad:
        raise SizingError(f"the figure of {', '.join(bad)} is not a number")
    return found


def least_margin(table: dict[str, dict[str, float]], row: str) -> tuple[str, float]:
    """The corner where a row has the least margin."""
    if not table:
        raise SizingError("no corner to judge")
    missing = [name for name in table if row not in table[name]]
    if missing:
        raise SizingError(f"no {row} margin at {', '.join(missing)}")
    if any(not math.isfinite(table[name][row]) for name in table):
        raise SizingError(f"a {row} margin is not a number")
    corner = min(table, key=lambda name: table[name][row])
    return corner, table[corner][row]


@dataclass
class Judged:
    candidate: Candidate
    spec: Specification
    points: dict[str, Point]
    error: str = ""

    @property
    def table(self) -> dict[str, dict[str, float]]:
        return {corner: margins(point.ngspice, self.spec) for corner, point in self.points.items()}

    def least(self, row: str) -> float:
        return least_margin(self.table, row)[1]

    @property
    def lesser(self) -> float:
        """The lesser of the S11 and NF margins, each at its worst corner."""
        if self.error or not self.points:
            return -math.inf
        return min(self.least("s11"), self.least("nf"))

    @property
    def within(self) -> bool:
        """Gain and supply keep their aims at every judged corner."""
        return (not self.error and bool(self.points)
                and self.least("gain_diff") >= GAIN_MARGIN_DB
                and self.least("supply") >= SUPPLY_MARGIN_MA)


def ranked(judged: list["Judged"]) -> list["Judged"]:
    """Candidates within the gain and supply aims first, then by the lesser margin."""
    return sorted(judged, key=lambda item: (not item.within, -item.lesser, item.candidate.name))


# ----------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------
# The levers on the capacitance at IN and on the noise: the size and
# current density of m_cs, the CG current and how the input conductance
# is shared between m_cg and the sink, the CG load, the CS load that sets
# the balancing current, and the coupling array's kind, size and sense.
# Every candidate is first judged at ss_hot_rcl, where the NF is worst,
# and at ff_hot_rch, where the S11 is worst, and the best are then judged
# at every aim corner with their phase compensation settled.

# the core of the last sizing, where the grid's other levers start
START = lna.Core(cg_fingers=80, cg_bodies=1, cs_fingers=50, cs_bodies=2, cascode_bodies=0,
                 cg_replica_fingers=16, cs_replica_fingers=6, load_cg_units=6,
                 load_cs_units=11, sink_units=5, sink_replica_series=1, cg_bias_units=35,
                 bias_units=4, coupling_units=20, coupling_kind="mim1", decoupling_units=20,
                 compensation_units=12, compensation_on="OUTN")
CS_SIZES = ((40, 2), (50, 2), (60, 2))                  # fingers, bodies
CG_SIZES = ((80, 5, 1), (80, 4, 2))                     # fingers, sink units, replica series
CG_CURRENTS_A = (1.1e-3, 1.3e-3)
CG_LOADS = (5, 6)
CS_LOADS = (11, 14, 17)
COUPLINGS = (("mim1", 20, False), ("mim2", 20, False),  # kind, 10 um units, C_BOTTOM on IN
             ("stack", 10, False), ("stack", 10, True))
FINALISTS = 8
SCREEN_CORNER = "ss_hot_rcl"                            # trade analysis and sink budget


def replica_fingers(total: int, ratio: int = 16) -> int:
    """An even replica near 1:ratio of a device."""
    return max(2, 2 * round(total / ratio / 2))


def candidate(core: lna.Core, cg_current_a: float, name: str = "") -> Candidate:
    if not math.isfinite(cg_current_a) or cg_current_a <= 0:
        raise SizingError(f"a CG current of {cg_current_a} A cannot bias m_cg")
    units = max(1, round(cg_current_a / core.cg_ratio / UNIT_A))
    core = replace(core, cg_bias_units=units)
    return Candidate(name or label(core), core)


def label(core: lna.Core) -> str:
    """CS bodies and fingers, CG fingers and sink units, CG mA, loads and the coupling."""
    current_ma = core.ibcg_a * core.cg_ratio * 1e3
    cascode = f"_cas{core.cascode_bodies}" if core.cascode_bodies else ""
    side = "n" if core.compensation_on == "OUTN" else "p"
    return (f"cs{core.cs_bodies}x{core.cs_fingers}{cascode}_cg{core.cg_fingers}s{core.sink_units}"
            f"_i{current_ma:.2f}_lcg{core.load_cg_units}_lcs{core.load_cs_units}"
            f"_{core.coupling_kind}{core.coupling_units}{'f' if core.coupling_flipped else ''}"
            f"_{side}{core.compensation_units}")


def grid() -> list[Candidate]:
    found = []
    for cs_fingers, cs_bodies in CS_SIZES:
        for cg_fingers, sink, series in CG_SIZES:
            for current in CG_CURRENTS_A:
                for load_cg in CG_LOADS:
                    for load_cs in CS_LOADS:
                        for kind, units, flipped in COUPLINGS:
                            core = replace(
                                START, cs_fingers=cs_fingers, cs_bodies=cs_bodies,
                                cs_replica_fingers=replica_fingers(cs_fingers * cs_bodies),
                                cg_fingers=cg_fingers, sink_units=sink,
                                sink_replica_series=series,
                                cg_replica_fingers=cg_fingers // (sink * series),
                                load_cg_units=load_cg, load_cs_units=load_cs,
                                coupling_units=units, coupling_kind=kind,
                                coupling_flipped=flipped)
                            found.append(candidate(core, current))
    return found


# ----------------------------------------------------------------------
# Phase compensation of a candidate
# ----------------------------------------------------------------------
# The compensation moves the output pole that it loads, and with it the
# CS bias that balances the gain, so each candidate is judged with the
# compensation that nulls its phase imbalance at tt. That compensation
# stands for the fixed part with the trim bank at 100b. The signed count
# is positive on OUTN and negative on OUTP.

PHASE_SETTLED_DEG = 0.5
PHASE_PER_UNIT_DEG = 0.6            # first guess, a unit on OUTN at tt
COMPENSATION_MOST = 40
SETTLE_STEPS = 3


def signed_compensation(core: lna.Core) -> int:
    sign = 1 if core.compensation_on == "OUTN" else -1
    return sign * core.compensation_units


def compensated(core: lna.Core, value: int) -> lna.Core:
    if value == 0:
        raise SizingError("a compensation of no units has no array to draw")
    return replace(core, compensation_on="OUTN" if value > 0 else "OUTP",
                   compensation_units=min(abs(value), COMPENSATION_MOST))


def compensation_cells() -> list:
    """Every compensation array that settling may reach, extracted before the workers start."""
    return [lna.Core(compensation_units=units).parts()["compensation"]
            for units in range(1, COMPENSATION_MOST + 1)]


def settle(item: Candidate, spec: Specification, folder: Path) -> Candidate:
    """The candidate with the compensation that brings its tt phase imbalance nearest zero."""
    where = folder / "settle" / item.name
    tried: dict[int, float] = {}
    unbalanced: set[int] = set()

    def phase(value: int) -> float:
        if value not in tried:
            core = compensated(item.core, value)
            found = balance(core, core.ibcg_a, spec, "tt", where / str(value),
                            views(core, folder))
            tried[value] = found.phase_deg
        return tried[value]

    def balances(value: int) -> bool:
        if value in unbalanced:
            return False
        try:
            phase(value)
        except SizingError:
            unbalanced.add(value)
            return False
        return True

    def step(value: int, guess: float) -> int:
        moved = round(value - phase(value) / guess)
        moved = max(-COMPENSATION_MOST, min(COMPENSATION_MOST, moved))
        return moved if moved != 0 else (1 if value > 0 else -1)

    # secant steps on the signed count
    value, guess = signed_compensation(item.core), PHASE_PER_UNIT_DEG
    for _ in range(SETTLE_STEPS):
        if abs(phase(value)) <= PHASE_SETTLED_DEG:
            break
        moved = step(value, guess)
        if moved in tried:
            break

        # A step that loads an output past the CS gain's reach is halved.
        while moved != value and not balances(moved):
            moved = value + int((moved - value) / 2)
        if moved == value:
            break
        slope = (phase(moved) - phase(value)) / (moved - value)
        guess = slope if slope > 0 else PHASE_PER_UNIT_DEG
        value = moved
    best = min(tried, key=lambda value: (abs(tried[value]), abs(value)))
    core = compensated(item.core, best)
    return Candidate(label(core) if item.name == label(item.core) else item.name, core)


def judge(task: tuple[Candidate, Specification, tuple[str, ...], Path, bool]) -> Judged:
    """One candidate at some corners, in a run folder of its own."""
    item, spec, corners, folder, settling = task
    points = {}
    try:
        if settling:
            item = settle(item, spec, folder)
        parts = views(item.core, folder)
        for corner in corners:
            points[corner] = evaluate(item, spec, corner, folder / "candidates" / item.name, parts)
    except (SizingError, spice.SpiceError) as error:
        return Judged(item, spec, points, str(error))
    return Judged(item, spec, points)


def judge_all(items: list[Candidate], spec: Specification, corners: tuple[str, ...],
              folder: Path, workers: int, settling: bool = True) -> list[Judged]:
    # extraction first and alone, since every cell shares one folder
    for item in items:
        views(item.core, folder)
    if settling:
        build.extract(compensation_cells(), folder / "cells")
    return pooled(judge, [(item, spec, corners, folder, settling) for item in items], workers)


# Steps of the walk from the grid's best, each lever in turn
MOVES = {"coupling_units": 2, "load_cs_units": 1, "load_cg_units": 1, "cg_bias_units": 2,
         "cs_fingers": 10}
WALK_ROUNDS = 8


def neighbours(item: Candidate) -> list[Candidate]:
    found = []
    for lever, step in MOVES.items():
        for sign in (-1, 1):
            value = getattr(item.core, lever) + sign * step
            try:
                core = replace(item.core, **{lever: value})
                if lever == "cs_fingers":
                    core = replace(core, cs_replica_fingers=replica_fingers(value * core.cs_bodies))
            except ValueError:
                continue
            found.append(Candidate(label(core), core))
    return found


def walk(start: Judged, spec: Specification, folder: Path, workers: int, log=print,
         known: frozenset[str] = frozenset()) -> list[Judged]:
    """Coordinate steps from a candidate while the lesser margin at the screen grows."""
    here, seen = start, [start]
    for _ in range(WALK_ROUNDS):
        names = {item.candidate.name for item in seen} | known
        fresh = [item for item in neighbours(here.candidate) if item.name not in names]
        judged = judge_all(fresh, spec, SCREEN_CORNERS, folder, workers, settling=False)
        seen += judged
        better = [item for item in ranked(judged) if item.within and item.lesser > here.lesser]
        if not better:
            break
        here = better[0]
        log(line(here))
    return seen


def search(spec: Specification, folder: Path, workers: int,
           log=print) -> tuple[list[Judged], list[Judged]]:
    """Every candidate at the screen, a walk from the best, then the best at the aim corners."""
    screened = judge_all(grid(), spec, SCREEN_CORNERS, folder, workers, settling=False)
    for item in ranked(screened):
        log(line(item))
    log("\nwalk from the grid's best")
    known = frozenset(item.candidate.name for item in screened)
    screened += walk(ranked(screened)[0], spec, folder, workers, log, known)[1:]
    chosen = list({item.candidate.name: item.candidate for item in ranked(screened)
                   if not item.error}.values())[:FINALISTS]
    finals = judge_all(chosen, spec, AIM_CORNERS, folder, workers)
    log("\nfinalists at the aim corners")
    for item in ranked(finals):
        log(line(item))
    return screened, finals


def line(item: Judged) -> str:
    name = item.candidate.name
    if item.error:
        return f"{name:<42} {item.error}"
    cells = "  ".join(f"{row} {item.least(row):+.2f}" for row in ROWS)
    return f"{name:<42} lesser {item.lesser:+.2f}  {cells}"


# ----------------------------------------------------------------------
# Recorded attempts on each aim
# ----------------------------------------------------------------------
# Three moves on each aim from the search's best, each judged at the aim
# corners with its compensation settled, beside the core of the last
# sizing.

def attempts(best: Candidate) -> dict[str, list[Candidate]]:
    core, current = best.core, best.cg_current_a

    def cs_fingers(fingers: int) -> lna.Core:
        return replace(core, cs_fingers=fingers,
                       cs_replica_fingers=replica_fingers(fingers * core.cs_bodies))

    return {
        "reference": [candidate(START, START.ibcg_a * START.cg_ratio, "last_sizing")],
        "s11": [
            candidate(replace(core, coupling_units=max(1, round(0.75 * core.coupling_units))),
                      current, "s11_fewer_coupling"),
            candidate(cs_fingers(core.cs_fingers - 10), current, "s11_smaller_cs"),
            candidate(replace(core, coupling_flipped=not core.coupling_flipped), current,
                      "s11_coupling_turned"),
        ],
        "nf": [
            candidate(core, 1.2 * current, "nf_more_cg_current"),
            candidate(replace(core, load_cg_units=max(1, core.load_cg_units - 1)), current,
                      "nf_higher_cg_load"),
            candidate(cs_fingers(core.cs_fingers + 10), current, "nf_larger_cs"),
        ],
    }


# ----------------------------------------------------------------------
# Trade at the NF corner
# ----------------------------------------------------------------------

def analyse(task: tuple[Candidate, Point, Specification, Path]) -> dict[str, float] | str:
    item, point, spec, folder = task
    try:
        model = model_at(item, point, spec, folder, folder / "analysis" / item.name)
    except (SizingError, spice.SpiceError) as error:
        return f"{item.name}: {error}"
    return split(model)


def analyse_all(judged: list[Judged], spec: Specification, folder: Path,
                workers: int) -> dict[str, dict[str, float]]:
    """The split of every judged candidate at the NF corner."""
    chosen = [item for item in judged if not item.error and SCREEN_CORNER in item.points]
    tasks = [(item.candidate, item.points[SCREEN_CORNER], spec, folder) for item in chosen]
    found = settled(pooled(analyse, tasks, workers), "analyses")
    return {item.candidate.name: values for item, values in zip(chosen, found)}


# ----------------------------------------------------------------------
# Pareto front
# ----------------------------------------------------------------------

def front(judged: list[Judged]) -> list[Judged]:
    """Candidates that no other beats on both the S11 and the NF margin."""
    usable = [item for item in judged if not item.error and item.points]
    found = []
    for item in usable:
        beaten = any(other.least("s11") >= item.least("s11") and other.least("nf") >= item.least("nf")
                     and (other.least("s11"), other.least("nf")) != (item.least("s11"), item.least("nf"))
                     for other in usable)
        if not beaten:
            found.append(item)
    return sorted(found, key=lambda item: -item.least("s11"))
