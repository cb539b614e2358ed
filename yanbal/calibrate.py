# ----------------------------------------------------------------------
# calibrate.py              LNA bench commands run by signoff
# ----------------------------------------------------------------------

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from yanbal import lna, measure, spice

STEP_HZ = 100e6                     # S11 grid of the specification
PARAMETERS = ("cload", "fop", "fmin", "fmax", "rsrc")
BENCHES = ("ac", "s11", "noise")
NFET = "sky130_fd_pr__nfet_01v8"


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

    def param(self, name: str) -> float:
        return self.params[name]


def setting(environment: dict[str, str] | None = None) -> Setting:
    """The corner, folder and files that signoff hands a command bench."""
    found = os.environ if environment is None else environment
    needed = ["SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    needed += [f"SIGNOFF_{name.upper()}" for name in PARAMETERS]
    missing = [name for name in needed if not found.get(name)]
    if missing:
        raise BenchError(f"signoff set no {', '.join(missing)}")
    params = {}
    for name in PARAMETERS:
        text = found[f"SIGNOFF_{name.upper()}"]
        try:
            value = float(text)
        except ValueError as error:
            raise BenchError(f"SIGNOFF_{name.upper()} is '{text}', not a number") from error
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"SIGNOFF_{name.upper()} is {text}, not a positive number")
        params[name] = value
    if params["fmin"] >= params["fmax"]:
        raise BenchError(f"fmin {params['fmin']:g} lies at or above fmax {params['fmax']:g}")
    if not params["fmin"] <= params["fop"] <= params["fmax"]:
        raise BenchError(f"fop {params['fop']:g} lies outside fmin to fmax")
    paths = {name: Path(found[f"SIGNOFF_{name.upper()}"]) for name in ("header", "netlist")}
    for name, path in paths.items():
        if not path.is_file():
            raise BenchError(f"the {name} {path} does not exist")
    return Setting(found["SIGNOFF_CORNER"], Path(found["SIGNOFF_DIR"]), paths["header"],
                   paths["netlist"], params)


def standalone(corner: str, netlist: str, folder: Path, path: Path = spice.SHORT_FORM,
               seed: int | None = None) -> Setting:
    """A setting as signoff hands it, written by the project for its own runs."""
    chosen = spice.corner(corner, path)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    params = [f".param {name}={value!r}" for name, value in chosen.params]
    header.write_text("\n".join([spice.model_header(chosen, seed), *params]) + "\n")
    cells = folder / "cells.spice"
    cells.write_text(netlist)
    environment = {"SIGNOFF_CORNER": corner, "SIGNOFF_DIR": str(folder),
                   "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells)}
    environment.update({f"SIGNOFF_{name.upper()}": repr(value) for name, value in chosen.params})
    return setting(environment)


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

def deck(bench: str, chosen: Setting, dac_code: int = lna.DEFAULT_DAC_CODE,
         trim_code: int = lna.DEFAULT_TRIM_CODE) -> str:
    if bench not in BENCHES:
        raise BenchError(f"no bench '{bench}', only {', '.join(BENCHES)}")
    if not 0 <= dac_code < 1 << lna.DAC_BITS or not 0 <= trim_code < 1 << lna.TRIM_BITS:
        raise BenchError(f"codes {dac_code} and {trim_code} lie outside the DAC and the trim")
    return spice.render(
        "lna_bench.sp.j2", bench=bench, cell=lna.BLOCK_CELL, header=chosen.header,
        netlist=chosen.netlist, ibias_a=lna.IBIAS_A, dac_bits=lna.DAC_BITS,
        trim_bits=lna.TRIM_BITS, dac_code=dac_code, trim_code=trim_code,
        fop=chosen.param("fop"), fmin=chosen.param("fmin"), fmax=chosen.param("fmax"),
        points=band_points(chosen.param("fmin"), chosen.param("fmax")),
        table=f"{bench}.txt", noise_table="noise_output.txt")


# ----------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------

def simulate(bench: str, chosen: Setting, dac_code: int = lna.DEFAULT_DAC_CODE,
             trim_code: int = lna.DEFAULT_TRIM_CODE) -> dict[str, float]:
    """Run one bench in its folder and return its figures."""
    folder = chosen.folder / bench
    text = deck(bench, chosen, dac_code, trim_code)
    output = spice.run(text, folder, bench)
    printed = spice.parse(output, ["supply_ma"])
    table = folder / f"{bench}.txt"
    fop, rsrc = chosen.param("fop"), chosen.param("rsrc")

    if bench == "ac":
        found = measure.read_table(table, ["v(outp)", "v(outn)"], points=1)
        outp = measure.at_frequency(found, "v(outp)", fop)
        outn = measure.at_frequency(found, "v(outn)", fop)
        return {"gain_diff_db": measure.gain_diff_db(outp, outn),
                "gain_imb_db": measure.gain_imbalance_db(outp, outn),
                "phase_imb_deg": measure.phase_imbalance_of(outp, outn),
                "idd_ma": printed["supply_ma"]}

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
# Bias chain at every DAC code
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class DacPoint:
    code: int
    cs_a: float                     # into the CS replica
    cg_a: float                     # into the CG replica
    supply_ma: float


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


def dac_table(corner: str, netlist: Path, folder: Path, block: lna.Lna | None = None,
              path: Path = spice.SHORT_FORM, codes: list[int] | None = None) -> list[DacPoint]:
    """Replica currents and supply at DAC codes, all 16 unless given, trim at its default."""
    block = block or lna.Lna()
    chosen = spice.corner(corner, path)
    text = Path(netlist).read_text()
    cells = block.parts()
    text = spice.render(
        "lna_dac.sp.j2", cell=lna.BLOCK_CELL, header=spice.model_header(chosen),
        netlist=Path(netlist).resolve(), ibias_a=lna.IBIAS_A, dac_bits=lna.DAC_BITS,
        trim_bits=lna.TRIM_BITS, trim_code=lna.DEFAULT_TRIM_CODE, vdd=chosen.vdd,
        cs_fingers=gated(text, cells["cs_replica"].cell),
        cg_fingers=gated(text, cells["cg_replica"].cell), model=NFET,
        codes=list(range(1 << lna.DAC_BITS)) if codes is None else codes)
    codes = list(range(1 << lna.DAC_BITS)) if codes is None else codes
    names = [f"{kind}_{code}_{unit}" for code in codes
             for kind, unit in (("cs", "a"), ("cg", "a"), ("supply", "ma"))]
    found = spice.parse(spice.run(text, folder, f"dac_{corner}"), names)
    return [DacPoint(code, found[f"cs_{code}_a"], found[f"cg_{code}_a"], found[f"supply_{code}_ma"])
            for code in codes]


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
        figures = simulate(arguments[0], setting())
    except (BenchError, spice.SpiceError, measure.MeasureError) as error:
        print(f"{arguments[0]}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
