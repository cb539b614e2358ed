# ----------------------------------------------------------------------
# spice.py                  deck templates, ngspice runner and figures
# ----------------------------------------------------------------------

import functools
import math
import re
import subprocess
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
# Kit models
# ----------------------------------------------------------------------

CORNERS = ("tt", "ss", "ff", "sf", "fs")


def kit_header(corner: str = "tt", seed: int | None = None) -> str:
    """The kit's models of a corner, with mismatch drawn from seed if one is given."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner '{corner}', expected one of {', '.join(CORNERS)}")
    library = pdk.kit().combined_lib
    if seed is None:
        return f"* kit models, {corner} corner\n.lib \"{library}\" {corner}"
    return (f"* kit models, {corner} corner with mismatch, seed {seed}\n"
            f".lib \"{library}\" {corner}_mm\n.option seed={seed}")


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
