# ----------------------------------------------------------------------
# budget.py                 simulation cost of every LNA stage
# ----------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from yanbal import build, calibrate, lna, measure, sizing, spice

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
# Every stage runs on the LNA built from its parts' extracted views, the
# view before the layout, and its cost is the CPU time of the ngspice
# runs that it starts, one thread each. The default solver's figures
# come from the same decks with their .options klu line taken out.

KLU_LINE = ".options klu\n"
STAGE_CORNER = "ff_cold"            # the corner of the short form's cal samples
STAGE_SEED = 1
TONE_CORNER = "tt"
CODE_COUNT = 17                     # points of the longer code table
EQUATIONS = re.compile(r"^Circuit Equations\s*=\s*(\d+)\s*$", re.MULTILINE)

# stages that the projection reads
CODE_STAGE = "one code (alter, op, one-point ac)"
SEARCH_STAGE = "code table, one bisection run"
WINDOW_STAGE = "one two-tone window"
FAULT_STAGE = "cs_width_halved fault entry"


class BudgetError(RuntimeError):
    pass


def solver(deck: str, klu: bool) -> str:
    """The deck as written, or with the default solver."""
    if KLU_LINE not in deck:
        raise BudgetError("the deck selects no KLU solver")
    return deck if klu else deck.replace(KLU_LINE, "")


def cpu_of(function, *arguments) -> tuple[float, object]:
    """CPU seconds of the child processes that a call runs, and its result."""
    used = calibrate.child_cpu_s()
    result = function(*arguments)
    return calibrate.child_cpu_s() - used, result


def timed(deck: str, folder: Path, name: str, timeout_s: float = 7200) -> tuple[float, str]:
    """CPU seconds of one ngspice run, and what it printed."""
    return cpu_of(spice.run, deck, folder, name, timeout_s)


def load_deck(chosen: calibrate.Setting) -> str:
    """The bench circuit with no analysis, and ngspice's counts of it."""
    circuit = spice.render("lna_circuit.sp.j2", **calibrate.circuit(chosen))
    return "\n".join([f"{lna.BLOCK_CELL} models and circuit only", circuit, KLU_LINE,
                      ".control", "rusage everything", ".endc", ".end", ""])


def equations(output: str) -> int:
    found = EQUATIONS.search(output)
    if not found:
        raise BudgetError("ngspice printed no count of circuit equations")
    return int(found.group(1))


# ----------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Stage:
    name: str
    solver: str                     # klu or default
    cpu_s: float
    points: int = 0                 # code points, where the stage has them
    note: str = ""


def setting(netlist: str, folder: Path, corner: str = STAGE_CORNER,
            seed: int | None = STAGE_SEED) -> calibrate.Setting:
    return calibrate.standalone(corner, netlist, folder, seed=seed)


def load_stages(netlist: str, folder: Path) -> tuple[list[Stage], int]:
    """The model load with and without mismatch, and the block's equations."""
    found, count = [], 0
    for seed, label in ((None, "without mismatch"), (STAGE_SEED, "with mismatch")):
        chosen = setting(netlist, folder / f"load_{label.split()[0]}", seed=seed)
        cpu, output = timed(load_deck(chosen), chosen.folder, "load")
        count = equations(output)
        found.append(Stage(f"model load {label}", "klu", cpu))
    return found, count


def code_stages(netlist: str, folder: Path) -> list[Stage]:
    """One code of the table, from tables of 1 and CODE_COUNT points."""
    found = []
    for klu in (False, True):
        label = "klu" if klu else "default"
        cost = {}
        for count in (1, CODE_COUNT):
            chosen = setting(netlist, folder / f"codes_{label}_{count}")
            entries = [calibrate.Entry(code % 16, lna.DEFAULT_TRIM_CODE, calibrate.ROOM_C)
                       for code in range(count)]
            deck = solver(calibrate.cal_deck(chosen, entries, "codes"), klu)
            cost[count], _ = timed(deck, chosen.folder, "codes")
        found.append(Stage(CODE_STAGE, label,
                           (cost[CODE_COUNT] - cost[1]) / (CODE_COUNT - 1), 1,
                           f"tables of {CODE_COUNT} and 1 points"))
    return found


def earlier_search(chosen: calibrate.Setting, klu: bool) -> tuple[float, int]:
    """The three-run search before the bisection: 16 DAC codes, 8 trim codes, 3 x 3."""
    limits = chosen.param("gimb_max_db"), chosen.param("pimb_max_deg")
    cpu, points = 0.0, 0

    def table(entries: list[calibrate.Entry], name: str) -> dict:
        nonlocal cpu, points
        used, output = timed(solver(calibrate.cal_deck(chosen, entries, name), klu),
                             chosen.folder / name, name)
        cpu, points = cpu + used, points + len(entries)
        return calibrate.code_table(output, entries)

    room = calibrate.ROOM_C
    first = table([calibrate.Entry(dac, lna.DEFAULT_TRIM_CODE, room) for dac in range(16)],
                  "codes_dac")
    dac, _ = calibrate.choose(calibrate.at(first, room), *limits)
    second = table([calibrate.Entry(dac, trim, room) for trim in range(8)], "codes_trim")
    _, trim = calibrate.choose(calibrate.at(second, room), *limits)
    codes = calibrate.neighbourhood(dac, trim)
    default = (lna.DEFAULT_DAC_CODE, lna.DEFAULT_TRIM_CODE)
    entries = [calibrate.Entry(*code, room) for code in codes]
    entries += [calibrate.Entry(*code, chosen.temp_c) for code in codes + [default]]
    table(list(dict.fromkeys(entries)), "codes_near")
    return cpu, points


def search_stages(netlist: str, folder: Path) -> list[Stage]:
    """The code table of one sample: the earlier search and the bisection."""
    found = []
    for klu in (False, True):
        label = "klu" if klu else "default"
        chosen = setting(netlist, folder / f"earlier_{label}")
        cpu, points = earlier_search(chosen, klu)
        found.append(Stage("code table, three runs (earlier)", label, cpu, points))
        chosen = setting(netlist, folder / f"bisection_{label}")
        cpu, output = timed(solver(calibrate.search_deck(chosen, "codes"), klu), chosen.folder,
                            "codes")
        calibration = calibrate.searched(calibrate.search_points(output), chosen)
        found.append(Stage(SEARCH_STAGE, label, cpu, calibration.points,
                           f"DAC {calibration.dac}, trim {calibration.trim}"))
    return found


def agreement(netlist: str, folder: Path) -> list[dict]:
    """The bisection against the full 128-code grid at tt and at one ss_hot sample."""
    found = []
    for corner, seed in (("tt", None), ("ss_hot", 7)):
        chosen = setting(netlist, folder / f"grid_{corner}", corner=corner, seed=seed)
        limits = chosen.param("gimb_max_db"), chosen.param("pimb_max_deg")
        searched = calibrate.search(chosen)
        grid = calibrate.full_grid(chosen)
        best = calibrate.choose(grid, *limits)
        code = (searched.dac, searched.trim)
        found.append({"corner": corner, "seed": seed, "searched": code, "best": best,
                      "agrees": calibrate.agrees(grid, code, *limits), "points": searched.points,
                      "searched_j": calibrate.figure_j(grid[code], *limits),
                      "best_j": calibrate.figure_j(grid[best], *limits)})
    return found


def bench_stages(netlist: str, folder: Path) -> list[Stage]:
    """The ac, s11 and noise benches at the default code, after their search."""
    found = []
    for klu in (False, True):
        label = "klu" if klu else "default"
        for bench in calibrate.MEASURED:
            chosen = setting(netlist, folder / f"{bench}_{label}", corner=TONE_CORNER, seed=None)
            cpu, _ = timed(solver(calibrate.deck(bench, chosen), klu), chosen.folder, bench)
            found.append(Stage(f"{bench} bench run", label, cpu))
    return found


# ----------------------------------------------------------------------
# Two-tone windows
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class ToneRun:
    name: str
    tones: calibrate.Tones
    klu: bool
    iip3_dbm: float
    slope: float
    height_db: float                # least IM3 height over neighbours
    cpu_s: tuple[float, ...]        # each window
    error: str = ""                 # why the setting gave no figures


# name, step, reltol, pre-roll, KLU
TONE_SETTINGS = (
    ("reference", 5e-12,  1e-5, 10e-9, True),
    ("earlier",   10e-12, 1e-4, 10e-9, True),
    ("s10_r1e-3", 10e-12, 1e-3, 10e-9, True),
    ("s20_r1e-4", 20e-12, 1e-4, 10e-9, True),
    ("s20_r1e-3", 20e-12, 1e-3, 10e-9, True),
    ("s20_p5",    20e-12, 1e-4, 5e-9,  True),
    ("s25_r1e-4", 25e-12, 1e-4, 10e-9, True),
    ("s40_r1e-4", 40e-12, 1e-4, 10e-9, True),
)


def tone_run(task: tuple) -> ToneRun:
    """A setting's windows, its figures judged later; a run that fails keeps its reason."""
    name, step, reltol, preroll, klu, netlist, folder, codes, windows = task
    tones = calibrate.Tones(step, reltol, preroll)
    found, cpu = {}, []
    try:
        chosen = setting(netlist, folder / name, corner=TONE_CORNER, seed=None)
        pin = chosen.param("iip3_pin_dbm")
        for label, step_db in windows:
            window = f"iip3_{label}"
            deck = calibrate.tone_deck(chosen, *codes, pin + step_db, window, tones)
            used, _ = timed(solver(deck, klu), chosen.folder / window, window)
            cpu.append(used)
            found[label] = calibrate.tone_window(chosen, chosen.folder / window, window, tones,
                                                 clearance_db=-math.inf)
        low = found["low"]
        slope = (measure.im3_slope(low.p3_db, found["high"].p3_db, measure.SLOPE_STEP_DB)
                 if "high" in found else math.nan)
        return ToneRun(name, tones, klu, measure.iip3_dbm(pin, low.p1_db, low.p3_db), slope,
                       min(low.im3_height_db), tuple(cpu))
    except (spice.SpiceError, measure.MeasureError, BudgetError, calibrate.BenchError) as error:
        return ToneRun(name, tones, klu, math.nan, math.nan, math.nan, tuple(cpu), str(error))


def tone_study(netlist: str, folder: Path, workers: int) -> tuple[tuple[int, int], list[ToneRun]]:
    """Each setting's two windows at the code that the search chooses at the corner."""
    found = calibrate.search(setting(netlist, folder / "search", corner=TONE_CORNER, seed=None))
    codes = (found.dac, found.trim)
    tasks = [(*entry, netlist, folder, codes, calibrate.WINDOWS) for entry in TONE_SETTINGS]
    return codes, sizing.pooled(tone_run, tasks, workers)


def window_stages(netlist: str, folder: Path, codes: tuple[int, int]) -> list[Stage]:
    """One window at the bench's settings with KLU, and at the earlier ones without."""
    found = []
    for name, tones, klu in (("earlier", calibrate.Tones(10e-12, 1e-4, 10e-9), False),
                             ("bench", calibrate.TONES, True)):
        run = tone_run((name, tones.step_s, tones.reltol, tones.preroll_s, klu, netlist,
                        folder / "windows", codes, calibrate.WINDOWS[:1]))
        if run.error:
            raise BudgetError(f"the {name} window failed: {run.error}")
        found.append(Stage(WINDOW_STAGE, "klu" if klu else "default", run.cpu_s[0],
                           note=f"{tones.step_s * 1e12:g} ps, reltol {tones.reltol:g}"))
    return found


# The bench's settings are the cheapest whose intercept lies within
# TONE_ERROR_DB of the reference's, with each IM3 product TONE_HEIGHT_DB
# above its neighbours and the IM3 slope within measure's bounds.

TONE_ERROR_DB = 0.5
TONE_HEIGHT_DB = 20.0


def tone_met(run: ToneRun, reference: ToneRun) -> bool:
    return (not run.error and not reference.error
            and abs(run.iip3_dbm - reference.iip3_dbm) <= TONE_ERROR_DB
            and run.height_db >= TONE_HEIGHT_DB
            and abs(run.slope - measure.IM3_SLOPE) <= measure.IM3_SLOPE_MARGIN)


def chosen_tones(runs: list[ToneRun]) -> ToneRun:
    """The cheapest setting that meets the reference, the reference aside."""
    found = {run.name: run for run in runs}
    if "reference" not in found:
        raise BudgetError("the two-tone study holds no reference run")
    reference = found.pop("reference")
    if not tone_met(reference, reference):
        raise BudgetError("the reference run itself misses the IM3 height or slope")
    met = [run for run in found.values() if tone_met(run, reference)]
    if not met:
        raise BudgetError("no two-tone setting meets the reference")
    return min(met, key=lambda run: (sum(run.cpu_s), run.name))


# ----------------------------------------------------------------------
# Fault entry
# ----------------------------------------------------------------------
# The cs_width_halved entry builds the netlists and runs the reach bench
# at tt on the faulted block. Here the faulted CS cell is extracted and
# the block built from extracted parts, as for every other stage.

def fault_stage(folder: Path) -> tuple[Stage, int]:
    block = lna.Lna(core=replace(lna.Lna().core, cs_bodies=1))
    parts = build.extract(list(block.parts().values()), folder / "cells")
    chosen = setting(lna.netlist(block, parts), folder / "reach", corner="tt", seed=None)
    command = [sys.executable, "-m", "yanbal.build", "netlists", "--out", str(folder / "netlists")]
    netlists_s, _ = cpu_of(lambda: subprocess.run(command, cwd=build.ROOT, check=True,
                                                  capture_output=True))
    started = time.process_time()
    search_s, figures = cpu_of(calibrate.bench, "reach", chosen)
    cpu = netlists_s + search_s + time.process_time() - started
    return (Stage(FAULT_STAGE, "klu", cpu, note="netlists and the reach bench"),
            int(figures["trim_reach_ok"]))


# ----------------------------------------------------------------------
# Projection to the layout's extracted view on 2 cores
# ----------------------------------------------------------------------
# The layout's wiring, extracted with resistance, is taken to add
# WIRING_NODES equations for every pin that the block's top level
# joins: a contact stack, a bend and a branch of its route. Each
# simulation's cost is taken to grow in proportion to the equations.
# The wiring adds resistors and capacitors, cheap to evaluate, so the
# matrix grows and the device evaluation does not; the power that the
# per-code cost shows between the schematic and the extracted parts,
# which add devices' fingers and wiring together, is printed beside. The short form's runs
# are counted from the locked file: each corner runs ac, s11, noise and
# reach (a search and a bench run each, reach without the run) and iip3
# (a search and two windows); each cal sample runs one search.

WIRING_NODES = 3
GROWTH_POWER = 1.0                  # of the equations, for the wiring
CI_CORES = 2
CI_LIMIT_S = 3600
CI_STAGE = re.compile(r"^=== stage (\w+) (?:took (\d+) s|CPU ([\d.]+) s user, ([\d.]+) s system)$")
CI_CONFIG = re.compile(r"^=== signoff ([\w-]+) CPU ([\d.]+) s user, ([\d.]+) s system$")
CI_STAGES = ("install", "test", "signoff", "rules", "pending")
CI_CONFIGS = ("primitives", "lna")


def top_pins(netlist: str) -> int:
    """Pins of the instances at the block's top level."""
    found = re.search(rf"^\.subckt {lna.BLOCK_CELL} .*?^\.ends", netlist,
                      re.MULTILINE | re.DOTALL)
    if not found:
        raise BudgetError(f"the netlist holds no subcircuit {lna.BLOCK_CELL}")
    words = [line.split() for line in found.group(0).splitlines()]
    return sum(len(word) - 2 for word in words if word and word[0][0] in "Xx")


def exponent(cost_from: float, equations_from: int, cost_to: float, equations_to: int) -> float:
    """The power of the equation count that carries one cost to the other."""
    for name, value in (("cost", cost_from), ("cost", cost_to), ("equations", equations_from),
                        ("equations", equations_to)):
        if not value > 0:
            raise BudgetError(f"a {name} of {value!r} gives no growth")
    if equations_from == equations_to:
        raise BudgetError("two views of one equation count give no growth")
    return math.log(cost_to / cost_from) / math.log(equations_to / equations_from)


def ci_stages(text: str) -> dict[str, dict[str, float]]:
    """Wall and CPU seconds of each stage that a .ci/run printed, and each sign-off's CPU."""
    found: dict[str, dict[str, float]] = {}
    for line in (line.strip() for line in text.splitlines()):
        if line.startswith("=== signoff "):
            match = CI_CONFIG.match(line)
            if match is None:
                raise BudgetError(f"a sign-off line that reads '{line}'")
            found[f"signoff {match.group(1)}"] = {"cpu_s": float(match.group(2))
                                                  + float(match.group(3))}
            continue
        if not line.startswith("=== stage ") or line in (f"=== stage {name}"
                                                           for name in CI_STAGES):
            continue
        match = CI_STAGE.match(line)
        if match is None:
            raise BudgetError(f"a stage line that reads '{line}'")
        name, wall, user, system = match.groups()
        figures = found.setdefault(name, {})
        if wall is not None:
            figures["wall_s"] = float(wall)
        else:
            figures["cpu_s"] = float(user) + float(system)
    missing = [name for name in CI_STAGES if set(found.get(name, {})) != {"wall_s", "cpu_s"}]
    missing += [f"signoff {name}" for name in CI_CONFIGS if f"signoff {name}" not in found]
    if missing:
        raise BudgetError(f"the run printed no wall and CPU time of {', '.join(missing)}")
    return found


@dataclass(frozen=True)
class Item:
    name: str
    runs: int
    each_s: float                   # CPU on the extracted parts

    @property
    def cpu_s(self) -> float:
        return self.runs * self.each_s


def cal_samples() -> int:
    """Mismatch samples of the cal bench, those of its gain yield row."""
    rows = [row for row in tomllib.loads(spice.SHORT_FORM.read_text()).get("spec", [])
            if row.get("figure") == "cal.gain_imb_ok"]
    if len(rows) != 1:
        raise BudgetError(f"the locked file holds {len(rows)} rows of cal.gain_imb_ok")
    return rows[0]["samples"] * len(rows[0]["corners"])


def short_form_items(cost: dict[str, float]) -> list[Item]:
    """The short form's ngspice and Python runs, counted from the locked file."""
    corners = len(spice.corners(spice.SHORT_FORM))
    search = cost["search"] + cost["python"]
    return [
        Item("ac, s11 and noise at each corner", 3 * corners,
             search + (cost["ac"] + cost["s11"] + cost["noise"]) / 3),
        Item("reach at each corner", corners, search),
        Item("iip3 at each corner, two windows", corners, search + 2 * cost["window"]),
        Item("cal, each mismatch sample", cal_samples(), search),
        Item("cs_width_halved fault entry", 1, cost["fault"]),
    ]


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def stage_cost(found: dict, view: str, name: str, solver_name: str = "klu") -> Stage:
    rows = [Stage(**row) for row in found["stages"][view]
            if row["name"] == name and row["solver"] == solver_name]
    if len(rows) != 1:
        raise BudgetError(f"the stages hold {len(rows)} rows of '{name}' with {solver_name} "
                          f"on the {view} view")
    return rows[0]


def projection(found: dict, ci: dict[str, dict[str, float]], pins: int) -> dict:
    """The short form on the layout's extracted view, and the whole .ci/run on 2 cores."""
    counts = found["equations"]
    alpha = exponent(stage_cost(found, "schematic", CODE_STAGE).cpu_s, counts["schematic"],
                     stage_cost(found, "extracted", CODE_STAGE).cpu_s, counts["extracted"])
    layout = counts["extracted"] + WIRING_NODES * pins
    cost = {"search": stage_cost(found, "extracted", SEARCH_STAGE).cpu_s,
            "window": stage_cost(found, "extracted", WINDOW_STAGE).cpu_s,
            "fault": stage_cost(found, "extracted", FAULT_STAGE).cpu_s,
            "python": found["python_s"]}
    cost.update({bench: stage_cost(found, "extracted", f"{bench} bench run").cpu_s
                 for bench in calibrate.MEASURED})
    items = short_form_items(cost)
    parts_s = sum(item.cpu_s for item in items)
    runs = sum(item.runs for item in items)
    views = {}
    for name, equations_count in (("extracted parts", counts["extracted"]),
                                  ("layout", layout), ("layout, wiring doubled",
                                                       counts["extracted"] + 2 * WIRING_NODES * pins)):
        growth = (equations_count / counts["extracted"]) ** GROWTH_POWER
        lna_s = runs * cost["python"] + (parts_s - runs * cost["python"]) * growth
        checks_s = 0.0 if name == "extracted parts" else ci["signoff primitives"]["cpu_s"]
        signoff_s = ci["signoff primitives"]["cpu_s"] + lna_s + checks_s
        wall_s = (ci["install"]["wall_s"] + ci["test"]["cpu_s"] + ci["rules"]["wall_s"]
                  + ci["pending"]["wall_s"] + signoff_s / CI_CORES)
        views[name] = {"equations": equations_count, "growth": growth, "lna_s": lna_s,
                       "checks_s": checks_s, "signoff_s": signoff_s, "wall_s": wall_s,
                       "within": wall_s <= CI_LIMIT_S}
    return {"alpha": alpha, "items": [asdict(item) | {"cpu_s": item.cpu_s} for item in items],
            "views": views, "pins": pins}


def document(tones: dict, found: dict, ci: dict, ci_run: tuple[str, str]) -> str:
    """The datasheet; ci_run is the date and commit of the CI run that ci holds."""
    runs = [ToneRun(**(run | {"tones": calibrate.Tones(**run["tones"]),
                              "cpu_s": tuple(run["cpu_s"])})) for run in tones["runs"]]
    chosen = chosen_tones(runs)
    reference = next(run for run in runs if run.name == "reference")
    block = lna.Lna()
    stages = {view: [Stage(**row) for row in rows] for view, rows in found["stages"].items()}
    pairs = []
    for view, rows in stages.items():
        for name in dict.fromkeys(row.name for row in rows):
            pairs.append((view, name, *(next((row for row in rows if row.name == name
                                              and row.solver == kind), None)
                                        for kind in ("default", "klu"))))
    return spice.render(
        "budget.rst.j2", tones=tones, runs=runs, pairs=pairs, chosen=chosen, reference=reference,
        met={run.name: tone_met(run, reference) for run in runs}, found=found, ci=ci,
        ci_run=ci_run, projected=projection(found, ci, top_pins(lna.netlist(block))),
        stages=stages,
        bench_tones=calibrate.TONES, error_db=TONE_ERROR_DB, height_db=TONE_HEIGHT_DB,
        slope=measure.IM3_SLOPE, slope_margin=measure.IM3_SLOPE_MARGIN, wiring=WIRING_NODES,
        cores=CI_CORES, limit_s=CI_LIMIT_S, stage_corner=STAGE_CORNER, tone_corner=TONE_CORNER,
        generator="yanbal.budget")


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------



def provenance(command: str) -> dict:
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=build.ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    return {"command": command, "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()),
            "commit": commit, "cores": os.cpu_count(), "load_before": os.getloadavg()[0]}


def python_start_s() -> float:
    """CPU of one bench command's Python start, the imports of yanbal.calibrate."""
    command = [sys.executable, "-c", "import yanbal.calibrate"]
    return cpu_of(lambda: subprocess.run(command, cwd=build.ROOT, check=True))[0]


def stages(netlist: str, block: lna.Lna, folder: Path) -> dict:
    """Every stage alone, one after the other, on both views where the projection needs it."""
    found, counts = {}, {}
    views = {"schematic": lna.netlist(block), "extracted": netlist}
    for view, text in views.items():
        loads, counts[view] = load_stages(text, folder / view)
        found[view] = loads + code_stages(text, folder / view)
    found["extracted"] += search_stages(netlist, folder / "extracted")
    found["extracted"] += bench_stages(netlist, folder / "extracted")
    search = calibrate.search(setting(netlist, folder / "tone_code", corner=TONE_CORNER,
                                      seed=None))
    found["extracted"] += window_stages(netlist, folder / "extracted", (search.dac, search.trim))
    fault, caught = fault_stage(folder / "fault")
    found["extracted"].append(fault)
    return {"equations": counts, "caught": caught, "python_s": python_start_s(),
            "agreement": agreement(netlist, folder / "extracted"),
            "stages": {view: [asdict(stage) for stage in rows] for view, rows in found.items()}}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m yanbal.budget")
    parser.add_argument("part", choices=["tones", "stages", "doc"])
    parser.add_argument("--folder", type=Path, default=build.ROOT / "build" / "budget")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--ci", type=Path, help="output of a .ci/run, for the doc")
    parser.add_argument("--ci-commit", default="not named", help="commit of that run")
    parser.add_argument("--ci-date", default="not named", help="date of that run")
    parser.add_argument("--doc", type=Path, default=build.ROOT / "doc" / "budget.rst")
    options = parser.parse_args(argv)
    folder = options.folder.resolve()
    block = lna.Lna()
    command = "python -m yanbal.budget " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        if options.part == "doc":
            if options.ci is None:
                raise BudgetError("the doc needs --ci, the output of a .ci/run")
            tones = json.loads((folder / "tones.json").read_text())
            found = json.loads((folder / "stages.json").read_text())
            text = options.ci.read_text()
            options.doc.write_text(document(tones, found, ci_stages(text),
                                             (options.ci_date, options.ci_commit)))
            print(options.doc)
            return 0
        result = provenance(command)
        parts = build.extract(list(block.parts().values()), folder / "cells")
        netlist = lna.netlist(block, parts)
        if options.part == "tones":
            codes, runs = tone_study(netlist, folder / "tones", options.workers)
            result |= {"codes": codes, "runs": [asdict(run) for run in runs],
                       "workers": options.workers}
        else:
            result |= stages(netlist, block, folder / "stages")
    except (OSError, json.JSONDecodeError, TypeError, KeyError, BudgetError, build.ExtractError,
            spice.SpiceError, calibrate.BenchError, measure.MeasureError,
            subprocess.CalledProcessError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    result["load_after"] = os.getloadavg()[0]
    path = folder / f"{options.part}.json"
    path.write_text(json.dumps(result, indent=1))
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
