# ----------------------------------------------------------------------
# spice.py                  deck templates, ngspice runner and figures
# ----------------------------------------------------------------------

import functools
import math
import re
import subprocess
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import jinja2
from spicelib.sim.simulator import SpiceSimulatorError
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from yanbal import pdk


class SpiceError(RuntimeError):
    pass


PACKAGE = Path(__file__).resolve().parent
REPOSITORY = PACKAGE.parent


# ----------------------------------------------------------------------
# Templates
# ----------------------------------------------------------------------

@functools.cache
def environment() -> jinja2.Environment:
    folders = [PACKAGE / "primitives", PACKAGE, REPOSITORY / "benches"]
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader([str(folder) for folder in folders]),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )


def render(template_name: str, **values) -> str:
    return environment().get_template(template_name).render(**values)


# ----------------------------------------------------------------------
# Corners of the locked specification
# ----------------------------------------------------------------------

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = {"low": "low", "high": "high", None: "nom"}
RESCAP = {"low": "low", "high": "high", "nom": "typical"}
SHORT_FORM = REPOSITORY / "signoff" / "lna.limits.toml"
FULL_FORM = REPOSITORY / "signoff" / "lna_full.limits.toml"
CROSSINGS = REPOSITORY / "signoff" / "lna_crossings.toml"
SEARCHED = (FULL_FORM, CROSSINGS)
CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap", "params"}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp_c: float
    vdd: float = 1.8
    res: str = "nom"
    cap: str = "nom"
    params: tuple[tuple[str, float], ...] = ()

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise ValueError(f"corner {self.name}: process '{self.process}' is not one of "
                             f"{', '.join(PROCESSES)}")
        for name, value in (("res", self.res), ("cap", self.cap)):
            if value not in RESCAP:
                raise ValueError(f"corner {self.name}: {name} '{value}' is not one of "
                                 f"{', '.join(RESCAP)}")

    def param(self, name: str) -> float:
        found = dict(self.params)
        if name not in found:
            raise KeyError(f"corner {self.name} has no parameter {name}")
        return found[name]


def entries(path: Path, seen: tuple[Path, ...] = ()) -> list[dict]:
    """Corner entries of a file and of the files it includes, included first."""
    if path.resolve() in seen:
        raise ValueError(f"{path.name} includes itself")
    table = tomllib.loads(path.read_text())
    included = table.get("include", [])
    found = []
    for name in [included] if isinstance(included, str) else included:
        found += entries(REPOSITORY / name, seen + (path.resolve(),))
    return found + table.get("corner", [])


def corners(path: Path = FULL_FORM) -> dict[str, Corner]:
    """The corners of a limits file or configuration, includes first, in order."""
    try:
        found = {}
        for entry in entries(path):
            unknown = set(entry) - CORNER_KEYS
            if unknown:
                raise ValueError(f"corner {entry.get('name')} has unknown keys {sorted(unknown)}")
            if entry["name"] in found:
                raise ValueError(f"corner {entry['name']} is given twice")
            found[entry["name"]] = Corner(
                name=entry["name"], process=entry["process"], temp_c=float(entry["temp"]),
                vdd=float(entry["vdd"]), res=PASSIVES[entry.get("res")],
                cap=PASSIVES[entry.get("cap")],
                params=tuple(sorted((key, float(value))
                                    for key, value in entry.get("params", {}).items())))
        if not found:
            raise ValueError("no corner")
        return found
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read the corners of {path}: {error}") from error


def corner(name: str, path: Path | None = None) -> Corner:
    """A corner by name, or NAME@TEMP: that corner's process, R, C and VDD at TEMP.

    Without a path the full form is searched, then the crossings.
    """
    base, at, temp = name.partition("@")
    found = {}
    for searched in (path,) if path else SEARCHED:
        found = {**corners(searched), **found}
    if base not in found:
        files = path.name if path else " or ".join(searched.name for searched in SEARCHED)
        raise SpiceError(f"{files} has no corner '{base}', only {', '.join(found)}")
    if not at:
        return found[base]
    try:
        temp_c = float(temp)
    except ValueError as error:
        raise SpiceError(f"corner '{name}' names no temperature after @") from error
    if not math.isfinite(temp_c):
        raise SpiceError(f"corner '{name}' names no temperature after @")
    return replace(found[base], name=name, temp_c=temp_c)


# ----------------------------------------------------------------------
# Model header
# ----------------------------------------------------------------------
# The kit's continuous models chosen file by file, as signoff's deck
# header loads them. The combined library's .lib sections cannot serve:
# its ss and ff keep resistors and capacitors nominal.

MODEL_FILES = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
               "models_capacitors")


def model_header(chosen: Corner, seed: int | None = None) -> str:
    """Models, mismatch switch, seed, temperature and vdd of one corner."""
    combined = pdk.kit().combined_lib.parent
    rescap = f"res_{RESCAP[chosen.res]}__cap_{RESCAP[chosen.cap]}"
    passives = f"res {chosen.res}, cap {chosen.cap}"
    drawn = "" if seed is None else f", mismatch seed {seed}"
    lines = [f"* models of {chosen.name}: {chosen.process}, {chosen.temp_c:g} C, {passives}{drawn}",
             f".param MC_MM_SWITCH={0 if seed is None else 1}",
             ".param MC_PR_SWITCH=0",
             ".param corner_factor=1",
             ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{chosen.process}",
             f"continuous/parameters_res_{chosen.res}",
             f"continuous/parameters_cap_{chosen.cap}"]
    files += [f"continuous/{name}" for name in MODEL_FILES]
    files += [f"corners/{chosen.process}", f"corners/{chosen.process}/specialized_cells",
              f"rescap/{rescap}", f"rescap/{rescap}__lin"]
    for name in files:
        path = combined / f"{name}.spice"
        if not path.is_file():
            raise SpiceError(f"the kit has no model file {path}")
        lines.append(f".include \"{path}\"")
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {chosen.temp_c:g}", f".param vdd={chosen.vdd:g}"]
    return "\n".join(lines)


def header(name: str, seed: int | None = None, path: Path | None = None) -> str:
    """The model header of a corner named as its file names it."""
    return model_header(corner(name, path), seed)


# ----------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------

SPICEINIT = [
    "set ngbehavior=hsa",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set num_threads=1",
]


class Ngspice(NGspiceSimulator):
    spice_exe = ["ngspice"]
    process_name = "ngspice"


# Set the mode on a subclass: spicelib keeps it in a class attribute and
# its default kiltpsa makes the kit's combined library fail to load.
Ngspice.set_compatibility_mode("hsa")

# Treat "No .measure possible" as an error: spicelib always passes -r,
# with which batch ngspice skips every .meas card. Measure with meas
# inside .control instead.
ERROR_LINE = re.compile(
    r"^\s*(Error|ERROR)\b"
    r"|[Ee]rror:"
    r"|[Cc]ould not find"
    r"|can't find model"
    r"|can't parse"
    r"|instance line, ignored"
    r"|simulation\(s\) aborted"
    r"|Simulation interrupted"
    r"|[Tt]imestep too small"
    r"|no such (vector|command)"
    r"|is not available or has zero length"
    r"|\bmeas(ure)?\b.*\bfailed"
    r"|No \.measure possible"
)


def error_lines(text: str) -> list[str]:
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def run(deck: str, folder: Path, name: str = "deck", timeout_s: float = 600) -> str:
    # deck and .spiceinit
    folder.mkdir(parents=True, exist_ok=True)
    netlist = (folder / f"{name}.sp").resolve()
    netlist.write_text(deck)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    printed = [netlist.with_suffix(".exe.log"), netlist.with_suffix(".log")]
    for path in printed:
        path.unlink(missing_ok=True)

    # spicelib run
    if not Ngspice.is_available():
        raise SpiceError("ngspice is not on PATH")
    try:
        code = Ngspice.run(netlist, timeout=timeout_s, cwd=netlist.parent, exe_log=True)
    except (SpiceSimulatorError, FileNotFoundError) as error:
        raise SpiceError(f"ngspice could not start on {netlist}: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice ran past {timeout_s} s on {netlist}") from error

    # printed output
    output = "".join(path.read_text(errors="replace") for path in printed if path.exists())

    # failure checks
    found = error_lines(output)
    if code != 0 or found:
        shown = "; ".join(found[:5]) or "no error line"
        raise SpiceError(f"ngspice failed on {netlist} with exit code {code}: {shown}")
    return output


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

FIGURE_LINE = re.compile(r"^\s*([A-Za-z0-9_.]+)\s*=(.*)$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")

# ngspice's multi-word reports (Reference value, Doing analysis at TEMP,
# No. of Data Rows, Total analysis time) never fit the one-word shape;
# the one-word reports below (memory and matrix statistics) are dropped.
NGSPICE_OWN = {"Stack", "Density", "Size"}


def parse(text: str, expected: list[str] | None = None) -> dict[str, float]:
    figures: dict[str, float] = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) in NGSPICE_OWN:
            continue
        name, rest = match.group(1), match.group(2).split()

        # value check
        if not rest or not NUMBER.fullmatch(rest[0]):
            raise SpiceError(f"figure line without a number: '{line.strip()}'")
        value = float(rest[0])
        if not math.isfinite(value):
            raise SpiceError(f"figure line without a finite number: '{line.strip()}'")

        # repeated names
        if name in figures and figures[name] != value:
            raise SpiceError(f"figure {name} printed as {figures[name]!r} and {value!r}")
        figures[name] = value

    missing = [name for name in expected or [] if name not in figures]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing)}")
    return figures
