# ----------------------------------------------------------------------
# sizing.py                 balun LNA sizing on extracted primitives
# ----------------------------------------------------------------------

import argparse
import cmath
import concurrent.futures
import copy
import json
import math
import os
import pickle
import re
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy
import sympy

from yanbal import build, lna, measure, spice
from yanbal.primitives import nfet

BOLTZMANN = 1.380649e-23
SOURCE_K = 290.0
LIMITS = spice.SHORT_FORM
SHORT_FORM = ("tt", "ss_hot", "ff_cold")
TERMINALS = ("g", "d", "s")


class SizingError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Specification
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Specification:
    rsrc: float
    cload: float
    fop: float
    fmin: float
    fmax: float
    gain_diff_min_db: float
    nf_max_db: float
    s11_max_db: float
    supply_max_ma: float
    gimb_max_db: float = 0.5
    pimb_max_deg: float = 4.0

    @property
    def sweep(self) -> numpy.ndarray:
        """Every 100 MHz from fmin to fmax."""
        points = round((self.fmax - self.fmin) / 100e6) + 1
        return numpy.linspace(self.fmin, self.fmax, points)


def specification(path: Path = LIMITS) -> Specification:
    try:
        locked = tomllib.loads(path.read_text())
        params = {corner["name"]: corner["params"] for corner in locked["corner"]}["tt"]
        rows = {row["name"]: row for row in locked["spec"]}
        return Specification(
            rsrc=params["rsrc"], cload=params["cload"], fop=params["fop"],
            fmin=params["fmin"], fmax=params["fmax"],
            gain_diff_min_db=rows["gain_diff"]["min"], nf_max_db=rows["nf"]["max"],
            s11_max_db=rows["s11"]["max"], supply_max_ma=rows["supply"]["max"],
            gimb_max_db=params["gimb_max_db"], pimb_max_deg=params["pimb_max_deg"])
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the LNA specification from {path}: {error}") from error


# ----------------------------------------------------------------------
# Aims held for the layout
# ----------------------------------------------------------------------
# Margins to the specification's limits that the core keeps before its
# top-level wiring exists.

S11_MARGIN_DB = 2.0
NF_MARGIN_DB = 1.0
GAIN_MARGIN_DB = 2.0
SUPPLY_MARGIN_MA = 1.5
AIMS = {"s11": S11_MARGIN_DB, "nf": NF_MARGIN_DB, "gain_diff": GAIN_MARGIN_DB,
        "supply": SUPPLY_MARGIN_MA}
ROWS = ("gain_diff", "nf", "s11", "supply")

# Bias chain beyond the core's own IBCG and IBCS: the 50 uA reference into
# the NMOS diode and the turnaround's 50 uA into the PMOS diode.
BIAS_CHAIN_A = 100e-6
UNIT_A = lna.BIAS_UNIT_A


# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

def corner_of(name: str) -> spice.Corner:
    """A corner of the full form or the crossings, or NAME@TEMP at another temperature."""
    try:
        return spice.corner(name)
    except spice.SpiceError as error:
        raise SizingError(f"unknown corner '{name}': {error}") from error


def full_form() -> list[str]:
    return list(spice.corners())


def deck(template: str, corner: str, netlist: str, seed: int | None = None, **values) -> str:
    """A bench with the corner's models and supply, and the netlist before its body."""
    chosen = corner_of(corner)
    text = spice.render(template, vdd=chosen.vdd, **values)
    title, body = text.split("\n", 1)
    return "\n".join([title, spice.model_header(chosen, seed), netlist, body])


def run_name(corner: str, seed: int | None) -> str:
    return corner.replace("@", "_at_") + ("" if seed is None else f"_seed{seed}")


# ----------------------------------------------------------------------
# Extracted parts
# ----------------------------------------------------------------------
# Every part of the core is drawn by its primitive and extracted by
# signoff with resistance, so plates, junctions, gate and wiring
# resistance and resistor heads are in every figure.

def views(core: lna.Core, folder: Path) -> dict[str, str]:
    try:
        return build.extract(list(core.parts().values()), folder / "cells")
    except (build.ExtractError, OSError) as error:
        raise SizingError(f"no extracted parts for the core: {error}") from error


# ----------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Bias:
    ibcg_a: float
    ibcs_a: float


def core_run(core: lna.Core, bias: Bias, spec: Specification, corner: str, folder: Path,
             parts: dict[str, str], seed: int | None = None) -> dict[str, float]:
    """Operating point, gains, S11 at every 100 MHz and NF of the core."""
    picks = [("fmin", 0), ("fop", int(numpy.argmin(abs(spec.sweep - spec.fop)))),
             ("fmax", len(spec.sweep) - 1)]
    text = deck("lna_core.sp.j2", corner, lna.netlist(core, parts), seed, cell=lna.CELL,
                bench="lna_core", ibcg_a=bias.ibcg_a, ibcs_a=bias.ibcs_a, rsrc=spec.rsrc,
                cload=spec.cload, fmin=spec.fmin, fmax=spec.fmax, points=len(spec.sweep),
                picks=picks, cascode=bool(core.cascode_bodies))
    output = spice.run(text, folder / f"core_{run_name(corner, seed)}", "core")
    expected = ["idd_ma", "vdd_v", "in_v", "outp_v", "outn_v", "gcg_v", "gcs_v", "s11_worst_db"]
    expected += ["csd_v"] if core.cascode_bodies else []
    expected += [f"{name}_{label}_db" for label, _ in picks
                 for name in ("gain_p", "gain_n", "gain_diff", "s11", "nf")]
    figures = spice.parse(output, expected)
    figures["supply_ma"] = figures["idd_ma"] + BIAS_CHAIN_A * 1e3
    return figures


BALANCE_LOW_A = 30e-6
BALANCE_HIGH_A = 600e-6
COARSE_STEPS = 9
FINE_STEPS = 6


@dataclass(frozen=True)
class Balance:
    ibcs_a: float
    phase_deg: float                    # signed, wrap(OUTP - OUTN - 180)
    currents_a: tuple[float, ...]
    gain_imb_db: tuple[float, ...]


def crossing(currents_a: list[float], gain_imb_db: list[float],
             phase_deg: list[float]) -> tuple[int, float, float]:
    """Step before the zero of the signed gain imbalance, the current there and the phase."""
    if not currents_a or len(currents_a) != len(gain_imb_db) or len(currents_a) != len(phase_deg):
        raise SizingError("the balance table is empty or ragged")
    if any(not math.isfinite(value) for value in [*currents_a, *gain_imb_db, *phase_deg]):
        raise SizingError("the balance table holds a value that is not a number")
    if any(current <= 0 for current in currents_a):
        raise SizingError("the balance table holds a current that is not positive")
    if any(later <= earlier for earlier, later in zip(currents_a, currents_a[1:])):
        raise SizingError("the balance table's currents do not rise")
    for index in range(len(currents_a)):
        if gain_imb_db[index] == 0:
            return index, currents_a[index], phase_deg[index]
        if index + 1 < len(currents_a) and gain_imb_db[index] * gain_imb_db[index + 1] < 0:
            first, second = gain_imb_db[index], gain_imb_db[index + 1]
            share = first / (first - second)
            low, high = math.log(currents_a[index]), math.log(currents_a[index + 1])
            phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
            return index, math.exp(low + share * (high - low)), phase
    raise SizingError(f"the gain imbalance keeps its sign from {gain_imb_db[0]:+.2f} to "
                      f"{gain_imb_db[-1]:+.2f} dB over {currents_a[0] * 1e6:.0f} to "
                      f"{currents_a[-1] * 1e6:.0f} uA of IBCS")


def imbalance_table(core: lna.Core, ibcg_a: float, spec: Specification, corner: str,
                    folder: Path, parts: dict[str, str], currents: list[float],
                    seed: int | None, name: str) -> tuple[list[float], list[float]]:
    """Signed gain and phase imbalance at fop for each IBCS."""
    text = deck("sizing_balance.sp.j2", corner, lna.netlist(core, parts), seed, cell=lna.CELL,
                ibcg_a=ibcg_a, currents=[f"{current:.6e}" for current in currents],
                rsrc=spec.rsrc, cload=spec.cload, fop=spec.fop)
    output = spice.run(text, folder / f"{name}_{run_name(corner, seed)}", "balance")
    found = spice.parse(output, [f"{kind}_{index}" for index in range(len(currents))
                                 for kind in ("gain_imb_db", "phase_deg")])
    gains = [found[f"gain_imb_db_{index}"] for index in range(len(currents))]
    phases = [measure.wrap_deg(found[f"phase_deg_{index}"] - 180.0)
              for index in range(len(currents))]
    return gains, phases


def balance(core: lna.Core, ibcg_a: float, spec: Specification, corner: str, folder: Path,
            parts: dict[str, str], seed: int | None = None) -> Balance:
    """The IBCS that balances the gain at fop, and the phase imbalance there."""
    # Two batch runs: a coarse table, then a fine one inside the bracket,
    # because each step solves the extracted core's operating point again.
    coarse = [float(value) for value in numpy.geomspace(BALANCE_LOW_A, BALANCE_HIGH_A, COARSE_STEPS)]
    gains, phases = imbalance_table(core, ibcg_a, spec, corner, folder, parts, coarse, seed,
                                    "coarse")
    try:
        index, _, _ = crossing(coarse, gains, phases)
        low, high = coarse[index], coarse[min(index + 1, len(coarse) - 1)]
        fine = [float(value) for value in numpy.geomspace(low, high, FINE_STEPS + 2)[1:-1]]
        fine_gains, fine_phases = imbalance_table(core, ibcg_a, spec, corner, folder, parts, fine,
                                                  seed, "fine")
        table = sorted(zip(coarse + fine, gains + fine_gains, phases + fine_phases))
        currents = [row[0] for row in table]
        gains = [row[1] for row in table]
        phases = [row[2] for row in table]
        _, current, phase = crossing(currents, gains, phases)
    except SizingError as error:
        raise SizingError(f"{corner}: {error}") from error
    return Balance(current, phase, tuple(currents), tuple(gains))


def noise_breakdown(core: lna.Core, bias: Bias, spec: Specification, corner: str, folder: Path,
                    parts: dict[str, str]) -> dict[str, float]:
    """Share of the noise factor less one of each instance of the core, from ngspice."""
    text = deck("sizing_noise.sp.j2", corner, lna.netlist(core, parts), None, cell=lna.CELL,
                ibcg_a=bias.ibcg_a, ibcs_a=bias.ibcs_a, rsrc=spec.rsrc, cload=spec.cload,
                fop=spec.fop)
    where = folder / f"noise_{run_name(corner, None)}"
    source = spice.parse(spice.run(text, where, "noise"), ["source_v2"])["source_v2"]
    try:
        lines = (where / "contributions.txt").read_text().splitlines()
    except OSError as error:
        raise SizingError(f"ngspice wrote no noise contributions: {error}") from error
    found: dict[str, float] = {}
    total = None
    for text_line in lines:
        match = CONTRIBUTION.match(text_line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name == "onoise_spectrum":
            total = value ** 2
            continue
        instance = instance_of(name)
        if instance:
            found[instance] = found.get(instance, 0.0) + value ** 2
    if total is None or not found:
        raise SizingError("the noise contributions hold no total or no device")
    if abs(sum(found.values()) - total) > 1e-3 * total:
        raise SizingError(f"the contributions add up to {sum(found.values()):.4g} V^2/Hz, "
                          f"not the total {total:.4g}")
    return {name: value / source for name, value in found.items()}


CONTRIBUTION = re.compile(r"^\s*(onoise\S*)\s*=\s*(\S+)\s*$")


def instance_of(name: str) -> str | None:
    """The core's instance of one device's total contribution, None for its parts."""
    # onoise.m.xdut.INSTANCE...msky130..., onoise_r.xdut.INSTANCE...rw0; the
    # parts of a contribution end in .id, .rg, _thermal and the like.
    if name.startswith("onoise.m.xdut."):
        fields = name.split(".")
        if not fields[-1].startswith("msky130"):
            return None
        return fields[3]
    if name.startswith("onoise_r.xdut."):
        if name.endswith(("_thermal", "_1overf")):
            return None
        return name.split(".")[2]
    return None


# ----------------------------------------------------------------------
# Parts of the core
# ----------------------------------------------------------------------

@dataclass
class Device:
    conductance: numpy.ndarray          # g, d, s rows and columns, S
    capacitance: numpy.ndarray          # g, d, s rows and columns, F
    noise_a2: float                     # drain noise, terminals at ac ground, A^2/Hz
    current_a: float

    @property
    def gm(self) -> float:
        return self.conductance[1, 0]

    @property
    def gds(self) -> float:
        return self.conductance[1, 1]

    @property
    def gmb(self) -> float:
        return -(self.conductance[1, 2] + self.gm + self.gds)


@dataclass
class Passive:
    series_s: float                     # conductance between the ends
    series_f: float                     # capacitance between the ends
    shunt_a_f: float                    # end A to VSS
    shunt_b_f: float                    # end B to VSS
    esr_ohm: float                      # real part of the series impedance at fop

    @property
    def resistance(self) -> float:
        return 1 / self.series_s


@dataclass
class Parts:
    corner: str
    temp_k: float
    devices: dict[str, Device]
    passives: dict[str, Passive]

    @property
    def cg(self) -> Device:
        return self.devices["cg"]

    @property
    def cs(self) -> Device:
        return self.devices["cs"]


RESISTORS = ("load_cg", "load_cs", "sink", "bias_cs", "bias_cg")
CAPACITORS = ("coupling", "decoupling", "compensation")
LOW_HZ = 1e6


def device_bias(core: lna.Core, operating: dict[str, float]) -> list[dict]:
    """Every RF device of the core, as a whole, at the core's bias."""
    cells = core.parts()
    found = [dict(name="cg", cell=cells["cg_body"].cell, count=core.cg_bodies,
                  vg=operating["gcg_v"], vd=operating["outp_v"], vs=operating["in_v"])]
    cs_drain = operating["csd_v"] if core.cascode_bodies else operating["outn_v"]
    found.append(dict(name="cs", cell=cells["cs_body"].cell, count=core.cs_bodies,
                      vg=operating["gcs_v"], vd=cs_drain, vs=0.0))
    if core.cascode_bodies:
        found.append(dict(name="cascode", cell=cells["cs_body"].cell, count=core.cascode_bodies,
                          vg=operating["vdd_v"], vd=operating["outn_v"],
                          vs=operating["csd_v"]))
    return found


def characterise(core: lna.Core, operating: dict[str, float], spec: Specification, corner: str,
                 folder: Path, parts: dict[str, str]) -> Parts:
    """Admittance matrices and noise of every part of the core at its operating point."""
    cells = core.parts()
    devices = device_bias(core, operating)
    passives = [dict(name=name, cell=cells[name].cell) for name in RESISTORS + CAPACITORS]
    netlist = "\n".join(dict.fromkeys(parts[cell.cell] for cell in cells.values()))
    text = deck("sizing_parts.sp.j2", corner, netlist, title="sizing parts", devices=devices,
                passives=passives, low=LOW_HZ, frequency=spec.fop)
    figures = spice.parse(spice.run(text, folder / f"parts_{run_name(corner, None)}", "parts"))
    temp_k = corner_of(corner).temp_c + 273.15

    try:
        found = {}
        for device in devices:
            name, count = device["name"], device["count"]
            conductance = numpy.array([[figures[f"{name}_g_{row}{column}"] for column in TERMINALS]
                                       for row in TERMINALS]) * count
            capacitance = numpy.array([[figures[f"{name}_c_{row}{column}"] for column in TERMINALS]
                                       for row in TERMINALS]) * count
            found[name] = Device(conductance, capacitance, figures[f"{name}_noise_a2"] * count,
                                 figures[f"{name}_id"] * count)
        values = {}
        for part in passives:
            name = part["name"]
            values[name] = Passive(
                series_s=-figures[f"{name}_g_ba"], series_f=-figures[f"{name}_c_ba"],
                shunt_a_f=figures[f"{name}_c_aa"] + figures[f"{name}_c_ba"],
                shunt_b_f=figures[f"{name}_c_bb"] + figures[f"{name}_c_ba"],
                esr_ohm=figures[f"{name}_esr"])
    except KeyError as error:
        raise SizingError(f"ngspice printed no {error} at {corner}") from error
    return Parts(corner, temp_k, found, values)


# ----------------------------------------------------------------------
# Nodal equations
# ----------------------------------------------------------------------
# The nodes are IN, OUTP, OUTN, the CS gate GCS, the CG gate GCG and,
# with a cascode, the CS drain CSD. VDD, VSS and the replica gates are
# ac ground. The source is a Norton current Vs/Rs into IN beside the
# conductance 1/Rs. Each part enters with the admittance that ngspice
# gives its extracted view at the core's operating point.

def nodes(cascode: bool) -> tuple[str, ...]:
    return ("IN", "OUTP", "OUTN", "GCS", "GCG") + (("CSD",) if cascode else ())


def ends(compensation_on: str) -> dict[str, tuple[str | None, str | None]]:
    """The nodes at ends A and B of every passive part, None for ac ground."""
    return {"load_cg": (None, "OUTP"), "load_cs": (None, "OUTN"), "sink": ("IN", None),
            "bias_cs": (None, "GCS"), "bias_cg": (None, "GCG"), "coupling": ("IN", "GCS"),
            "decoupling": ("GCG", None), "compensation": (compensation_on, None)}


def terminals(cascode: bool) -> dict[str, dict[str, str | None]]:
    """Gate, drain and source node of every device."""
    found = {"cg": {"g": "GCG", "d": "OUTP", "s": "IN"},
             "cs": {"g": "GCS", "d": "CSD" if cascode else "OUTN", "s": None}}
    if cascode:
        found["cascode"] = {"g": None, "d": "OUTN", "s": "CSD"}
    return found


def symbols(cascode: bool) -> dict[str, sympy.Symbol]:
    names = ["s", "Rs", "CL"]
    for part in RESISTORS + CAPACITORS:
        names += [f"G_{part}", f"C_{part}", f"Ca_{part}", f"Cb_{part}"]
    for device in terminals(cascode):
        names += [f"{kind}{row}{column}_{device}" for kind in ("G", "C")
                  for row in TERMINALS for column in TERMINALS]
    return {name: sympy.Symbol(name) for name in names}


def stamp(matrix: sympy.Matrix, a: int | None, b: int | None, admittance) -> None:
    if a is not None:
        matrix[a, a] += admittance
    if b is not None:
        matrix[b, b] += admittance
    if a is not None and b is not None:
        matrix[a, b] -= admittance
        matrix[b, a] -= admittance


def nodal_matrix(sym: dict, cascode: bool = False, compensation_on: str = "OUTN") -> sympy.Matrix:
    names = nodes(cascode)
    index = {name: position for position, name in enumerate(names)}
    index[None] = None
    matrix = sympy.zeros(len(names), len(names))
    s = sym["s"]

    # port and loads
    stamp(matrix, index["IN"], None, 1 / sym["Rs"])
    stamp(matrix, index["OUTP"], None, s * sym["CL"])
    stamp(matrix, index["OUTN"], None, s * sym["CL"])

    # passive parts, series element and shunt at each end
    for part, (a, b) in ends(compensation_on).items():
        stamp(matrix, index[a], index[b], sym[f"G_{part}"] + s * sym[f"C_{part}"])
        stamp(matrix, index[a], None, s * sym[f"Ca_{part}"])
        stamp(matrix, index[b], None, s * sym[f"Cb_{part}"])

    # devices, full admittance with the bulk at ac ground
    for device, pins in terminals(cascode).items():
        for row in TERMINALS:
            for column in TERMINALS:
                r, c = index[pins[row]], index[pins[column]]
                if r is not None and c is not None:
                    matrix[r, c] += (sym[f"G{row}{column}_{device}"]
                                     + s * sym[f"C{row}{column}_{device}"])
    return matrix


# ----------------------------------------------------------------------
# Closed forms at mid band
# ----------------------------------------------------------------------
# Mid band: coupling and decoupling capacitors short, bias resistors
# open, every other capacitance open.

def closed_forms() -> dict[str, sympy.Expr]:
    gm, gmb, gds, Rcg = sympy.symbols("gm_cg gmb_cg gds_cg Rcg", positive=True)
    gm_cs, gds_cs, Rcs, Rsink, Rs = sympy.symbols("gm_cs gds_cs Rcs Rsink Rs", positive=True)
    vin, vp, vn, current, noise = sympy.symbols("v_in v_p v_n i_in i_n")

    # CG node equations, IN driven by a test current
    drain = gm * (0 - vin) + gmb * (0 - vin) + gds * (vp - vin)
    equations = [sympy.Eq(current, vin / Rsink - drain),
                 sympy.Eq(0, vp / Rcg + drain)]
    solved = sympy.solve(equations, [vin, vp], dict=True)[0]
    rin = sympy.simplify(solved[vin] / current)
    gain_p = sympy.simplify(solved[vp] / solved[vin])

    # CS gain from IN
    gain_n = sympy.simplify(-gm_cs / (gds_cs + 1 / Rcs))

    # balance: equal and opposite outputs
    balance = sympy.solve(sympy.Eq(gain_p, -gain_n), gm_cs)[0]

    # cancelling: CG channel noise gives no differential output
    drain = gm * (0 - vin) + gmb * (0 - vin) + gds * (vp - vin) + noise
    equations = [sympy.Eq(0, vin / Rs + vin / Rsink - drain), sympy.Eq(0, vp / Rcg + drain)]
    solved = sympy.solve(equations, [vin, vp], dict=True)[0]
    output_n = -gm_cs * solved[vin] / (gds_cs + 1 / Rcs)
    cancel = sympy.solve(sympy.Eq(solved[vp] - output_n, 0), gm_cs)[0]
    return {"rin": rin, "gain_p": gain_p, "gain_n": gain_n,
            "gm_cs_balance": sympy.simplify(balance), "gm_cs_cancel": sympy.simplify(cancel)}


# ----------------------------------------------------------------------
# Numeric model
# ----------------------------------------------------------------------

@dataclass
class Noise:
    shares: dict[str, float]                # F - 1 of each part
    nf_db: float


NOISE_NAMES = {"cg": "m_cg", "cs": "m_cs", "cascode": "cascode", "load_cg": "r_load_cg",
               "load_cs": "r_load_cs", "sink": "sink", "bias_cs": "CS gate bias",
               "bias_cg": "CG gate bias", "coupling": "coupling ESR",
               "decoupling": "decoupling ESR", "compensation": "compensation ESR"}


class Model:
    """The nodal equations with the values of one corner."""

    def __init__(self, parts: Parts, spec: Specification, scale: dict[str, float] | None = None,
                 compensation_on: str = "OUTN"):
        self.parts, self.spec = parts, spec
        self.cascode = "cascode" in parts.devices
        self.compensation_on = compensation_on
        self.names = nodes(self.cascode)
        sym = symbols(self.cascode)
        self.values = self.numbers(scale or {})
        matrix = nodal_matrix(sym, self.cascode, compensation_on)
        matrix = matrix.subs({sym[name]: value for name, value in self.values.items()})
        self.matrix = sympy.lambdify(sym["s"], matrix, "numpy")

    def numbers(self, scale: dict[str, float]) -> dict[str, float]:
        parts = self.parts
        values = {"Rs": self.spec.rsrc, "CL": self.spec.cload}
        for name, part in parts.passives.items():
            values.update({f"G_{name}": part.series_s, f"C_{name}": part.series_f,
                           f"Ca_{name}": part.shunt_a_f, f"Cb_{name}": part.shunt_b_f})
        for name, device in parts.devices.items():
            for i, row in enumerate(TERMINALS):
                for j, column in enumerate(TERMINALS):
                    values[f"G{row}{column}_{name}"] = device.conductance[i, j]
                    values[f"C{row}{column}_{name}"] = device.capacitance[i, j]
        for name, factor in scale.items():
            if name in ("gm_cg", "gm_cs"):
                transconductance(values, name.split("_")[1], factor)
            elif name in values:
                values[name] *= factor
            else:
                raise SizingError(f"the model has no value {name} to scale")
        return values

    def solve(self, frequency: float, injection: numpy.ndarray) -> numpy.ndarray:
        matrix = numpy.array(self.matrix(2j * math.pi * frequency), dtype=complex)
        return numpy.linalg.solve(matrix, injection)

    def node(self, name: str) -> int:
        return self.names.index(name)

    def drive(self, frequency: float) -> numpy.ndarray:
        """Node voltages for 1 V of source EMF."""
        injection = numpy.zeros(len(self.names), dtype=complex)
        injection[self.node("IN")] = 1 / self.spec.rsrc
        return self.solve(frequency, injection)

    def response(self, frequency: float) -> dict[str, complex]:
        voltages = self.drive(frequency)
        vin, vp, vn = (voltages[self.node(name)] for name in ("IN", "OUTP", "OUTN"))
        source_current = (1 - vin) / self.spec.rsrc
        return {"gain_p": vp / 0.5, "gain_n": vn / 0.5, "diff": (vp - vn) / 0.5,
                "zin": vin / source_current}

    def sources(self, frequency: float) -> dict[str, tuple[str | None, str | None, float]]:
        """Every noise current: from node, to node, density in A^2/Hz."""
        parts = self.parts
        four_kt = 4 * BOLTZMANN * parts.temp_k
        found = {}
        for name, device in parts.devices.items():
            pins = terminals(self.cascode)[name]
            found[name] = (pins["d"], pins["s"], device.noise_a2)
        omega = 2 * math.pi * frequency
        for name, (a, b) in ends(self.compensation_on).items():
            part = parts.passives[name]
            if name in RESISTORS:
                found[name] = (a, b, four_kt * part.series_s)
            else:
                found[name] = (a, b, four_kt * part.esr_ohm * omega ** 2 * part.series_f ** 2)
        return found

    def noise(self, frequency: float) -> Noise:
        diff = self.response(frequency)["diff"] * 0.5
        source = 4 * BOLTZMANN * SOURCE_K * self.spec.rsrc * abs(diff) ** 2
        shares = {}
        for name, (a, b, density) in self.sources(frequency).items():
            injection = numpy.zeros(len(self.names), dtype=complex)
            if a is not None:
                injection[self.node(a)] = 1
            if b is not None:
                injection[self.node(b)] = -1
            voltages = self.solve(frequency, injection)
            transfer = voltages[self.node("OUTP")] - voltages[self.node("OUTN")]
            shares[NOISE_NAMES[name]] = abs(transfer) ** 2 * density / source
        return Noise(shares, 10 * math.log10(1 + sum(shares.values())))

    def mid_band(self) -> dict[str, float]:
        """Values of the closed forms' symbols."""
        parts = self.parts
        return {"gm_cg": parts.cg.gm, "gmb_cg": parts.cg.gmb, "gds_cg": parts.cg.gds,
                "gm_cs": parts.cs.gm, "gds_cs": parts.cs.gds,
                "Rcg": parts.passives["load_cg"].resistance,
                "Rcs": parts.passives["load_cs"].resistance,
                "Rsink": parts.passives["sink"].resistance, "Rs": self.spec.rsrc}


def transconductance(values: dict[str, float], device: str, factor: float) -> None:
    """Scale gm alone, gmb and gds kept, in both rows of the device."""
    gm = values[f"Gdg_{device}"]
    values[f"Gdg_{device}"] = gm * factor
    values[f"Gsg_{device}"] = -gm * factor
    values[f"Gds_{device}"] += gm * (1 - factor)
    values[f"Gss_{device}"] -= gm * (1 - factor)


# ----------------------------------------------------------------------
# Figures of one corner
# ----------------------------------------------------------------------

def balance_figures(model: Model, frequency: float) -> dict[str, float]:
    """Gains and phase imbalance at one frequency."""
    at = model.response(frequency)
    p, n = at["gain_p"], at["gain_n"]
    signed = measure.wrap_deg(math.degrees(cmath.phase(p)) - math.degrees(cmath.phase(n)) - 180.0)
    return {"gain_p_db": 20 * math.log10(abs(p)), "gain_n_db": 20 * math.log10(abs(n)),
            "gain_diff_db": 20 * math.log10(abs(at["diff"])),
            "gain_imb_signed_db": 20 * math.log10(abs(p) / abs(n)),
            "phase_imb_signed_deg": signed, "phase_imb_deg": abs(signed)}


def figures(model: Model) -> dict[str, float]:
    spec = model.spec
    s11 = []
    for frequency in spec.sweep:
        zin = model.response(frequency)["zin"]
        s11.append(20 * math.log10(abs((zin - spec.rsrc) / (zin + spec.rsrc))))
    found = balance_figures(model, spec.fop)
    found["gain_imb_db"] = abs(found["gain_imb_signed_db"])
    found["s11_worst_db"] = max(s11)
    found["nf_db"] = model.noise(spec.fop).nf_db
    return found


# ----------------------------------------------------------------------
# Workers
# ----------------------------------------------------------------------
# Each task runs in a folder of its own with one ngspice thread. A task
# that fails returns its reason as a string.

def pooled(function, tasks: list, workers: int) -> list:
    """Each task through function, in a pool of workers, in the tasks' order."""
    if workers <= 1:
        return [function(task) for task in tasks]
    with concurrent.futures.ProcessPoolExecutor(workers) as pool:
        return list(pool.map(function, tasks))


def settled(found: list, what: str) -> list:
    """The results, or an error naming the first task that failed."""
    failed = [text for text in found if isinstance(text, str)]
    if failed:
        raise SizingError(f"{len(failed)} of {len(found)} {what} failed, first: {failed[0]}")
    return found


# ----------------------------------------------------------------------
# One design at one corner
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Candidate:
    name: str
    core: lna.Core

    @property
    def ibcg_a(self) -> float:
        return self.core.ibcg_a

    @property
    def cg_current_a(self) -> float:
        return self.ibcg_a * self.core.cg_ratio


@dataclass
class Point:
    corner: str
    balance: Balance | None
    ngspice: dict[str, float]
    ibcs_a: float

    @property
    def gain_imb_signed_db(self) -> float:
        return self.ngspice["gain_p_fop_db"] - self.ngspice["gain_n_fop_db"]

    @property
    def phase_imb_signed_deg(self) -> float:
        return measure.wrap_deg(self.ngspice["phase_p_fop_deg"] - self.ngspice["phase_n_fop_deg"]
                                - 180.0)


def evaluate(candidate: Candidate, spec: Specification, corner: str, folder: Path,
             parts: dict[str, str], ibcs_a: float | None = None) -> Point:
    """The core at a corner, at the IBCS that balances its gain unless one is given."""
    found = None
    if ibcs_a is None:
        found = balance(candidate.core, candidate.ibcg_a, spec, corner, folder, parts)
        ibcs_a = found.ibcs_a
    figures = core_run(candidate.core, Bias(candidate.ibcg_a, ibcs_a), spec, corner, folder, parts)
    return Point(corner, found, figures, ibcs_a)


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
# the balancing current, and the coupling array. Every candidate is first
# judged at ss_hot, where both the NF and the S11 are worst, and the best
# are then judged at every corner of the short form.

# the core of the schematic sizing, where the grid's other levers start
START = lna.Core(cg_fingers=80, cg_bodies=1, cs_fingers=80, cs_bodies=2, cascode_bodies=0,
                 cg_replica_fingers=16, cs_replica_fingers=10, load_cg_units=7,
                 load_cs_units=15, sink_units=5, sink_replica_series=1, cg_bias_units=35,
                 bias_units=4, coupling_units=20, decoupling_units=20, compensation_units=13,
                 compensation_on="OUTN")
CS_SIZES = ((40, 2), (50, 2), (60, 2), (80, 2), (80, 1), (120, 1))      # fingers, bodies
CG_SIZES = ((80, 5, 1), (80, 4, 2), (96, 4, 2))      # fingers, sink units, replica series
CG_CURRENTS_A = (1.1e-3, 1.3e-3)
CG_LOADS = (6, 7)
CS_LOADS = (8, 11, 14)
COUPLINGS = (20,)
FINALISTS = 8
SCREEN_CORNER = "ss_hot"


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
    """CS bodies and fingers, CG fingers and sink units, CG mA, loads and coupling units."""
    current_ma = core.ibcg_a * core.cg_ratio * 1e3
    cascode = f"_cas{core.cascode_bodies}" if core.cascode_bodies else ""
    side = "n" if core.compensation_on == "OUTN" else "p"
    return (f"cs{core.cs_bodies}x{core.cs_fingers}{cascode}_cg{core.cg_fingers}s{core.sink_units}"
            f"_i{current_ma:.2f}_lcg{core.load_cg_units}_lcs{core.load_cs_units}"
            f"_cc{core.coupling_units}_{side}{core.compensation_units}")


def grid() -> list[Candidate]:
    found = []
    for cs_fingers, cs_bodies in CS_SIZES:
        for cg_fingers, sink, series in CG_SIZES:
            for current in CG_CURRENTS_A:
                for load_cg in CG_LOADS:
                    for load_cs in CS_LOADS:
                        for coupling in COUPLINGS:
                            core = replace(
                                START, cs_fingers=cs_fingers, cs_bodies=cs_bodies,
                                cs_replica_fingers=replica_fingers(cs_fingers * cs_bodies),
                                cg_fingers=cg_fingers, sink_units=sink,
                                sink_replica_series=series,
                                cg_replica_fingers=cg_fingers // (sink * series),
                                load_cg_units=load_cg, load_cs_units=load_cs,
                                coupling_units=coupling)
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

    def phase(value: int) -> float:
        if value not in tried:
            core = compensated(item.core, value)
            found = balance(core, core.ibcg_a, spec, "tt", where / str(value),
                            views(core, folder))
            tried[value] = found.phase_deg
        return tried[value]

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


def walk(start: Judged, spec: Specification, folder: Path, workers: int,
         log=print) -> list[Judged]:
    """Coordinate steps from a candidate while the lesser margin at ss_hot grows."""
    here, seen = start, [start]
    for _ in range(WALK_ROUNDS):
        judged = judge_all(neighbours(here.candidate), spec, (SCREEN_CORNER,), folder, workers)
        seen += judged
        better = [item for item in ranked(judged) if item.within and item.lesser > here.lesser]
        if not better:
            break
        here = better[0]
        log(line(here))
    return seen


def search(spec: Specification, folder: Path, workers: int,
           log=print) -> tuple[list[Judged], list[Judged]]:
    """Every candidate at ss_hot, a walk from the best, then the best at the short form."""
    screened = judge_all(grid(), spec, (SCREEN_CORNER,), folder, workers)
    for item in ranked(screened):
        log(line(item))
    log("\nwalk from the grid's best")
    screened += walk(ranked(screened)[0], spec, folder, workers, log)[1:]
    chosen = [item.candidate for item in ranked(screened)[:FINALISTS]]
    finals = judge_all(chosen, spec, SHORT_FORM, folder, workers, settling=False)
    log("\nfinalists at the short form")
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
# Three moves on each aim from the core of the schematic sizing, each
# judged at the short form on the extracted parts.

def attempts() -> dict[str, list[Candidate]]:
    current = START.ibcg_a * START.cg_ratio
    return {
        "reference": [candidate(START, current, "schematic_sizing")],
        "s11": [
            candidate(replace(START, cascode_bodies=2, compensation_units=2,
                              compensation_on="OUTP"), current, "s11_cascode"),
            candidate(replace(START, cs_bodies=1, cs_replica_fingers=6, load_cs_units=8),
                      current, "s11_one_cs_body"),
            candidate(replace(START, coupling_units=12, cg_fingers=64, cg_replica_fingers=8,
                              sink_units=4, sink_replica_series=2), 1.1e-3,
                      "s11_fewer_coupling_smaller_cg"),
        ],
        "nf": [
            candidate(replace(START, sink_units=4, sink_replica_series=2, cg_replica_fingers=10),
                      1.2 * current, "nf_more_cg_current"),
            candidate(replace(START, load_cg_units=5, load_cs_units=11), current,
                      "nf_higher_cg_load"),
            candidate(replace(START, cs_fingers=100, cs_replica_fingers=12), current,
                      "nf_larger_cs"),
        ],
    }


# ----------------------------------------------------------------------
# Spread from mismatch at 27 C
# ----------------------------------------------------------------------
# The DAC code and the trim are set once at room temperature, so the
# spread that they must cover is that of the extreme processes, with
# their resistors and capacitors, at 27 C.

SPREAD_CORNERS = ("ss_hot@27", "ff_cold@27")
HOLD_V = 0.75                       # replica gate, the DAC's output


@dataclass(frozen=True)
class Sample:
    corner: str
    seed: int
    ibcs_a: float                   # balancing IBCS, core mismatch only
    phase_deg: float                # signed, at that IBCS
    chain: float                    # the chain's 1000b current over its nominal

    @property
    def needed_a(self) -> float:
        """The nominal DAC current that balances this sample with its chain."""
        return self.ibcs_a / self.chain


def chain_cells() -> list:
    return [build.MIRRORS["mirror_turn"], build.MIRRORS["mirror_dac"],
            build.GATE_SWITCHES["gate_switch"]]


def chain_gain(corner: str, seed: int, folder: Path) -> float:
    """The 1000b current of the signed-off bias chain over its nominal, one sample."""
    cells = chain_cells()
    turn, dac, switch = cells
    parts = build.extract(cells, folder / "chain_cells")
    groups = [name.lower() for name, _ in build.DAC.groups]
    bits = [name for name, _ in build.DAC.bits]
    code = {name: (lna.DEFAULT_DAC_CODE >> bit) & 1 for bit, name in enumerate(bits)}
    text = deck("sizing_chain.sp.j2", corner, "\n".join(parts.values()), seed,
                title="sizing chain", turn=turn.cell, dac=dac.cell, switch=switch.cell,
                groups=groups, gated=[(name.lower(), code[name]) for name in build.DAC.gated],
                hold_v=HOLD_V)
    found = spice.parse(spice.run(text, folder / f"chain_{run_name(corner, seed)}", "chain"),
                        [f"{group}_a" for group in groups])
    units = dict(build.DAC.groups)
    nominal = UNIT_A * (units["FIXED"] + units["BIT3"])
    return (found["fixed_a"] + found["bit3_a"]) / nominal


def sample(task: tuple[Candidate, Specification, str, int, Path]) -> Sample | str:
    item, spec, corner, seed, folder = task
    parts = views(item.core, folder)
    try:
        found = balance(item.core, item.ibcg_a, spec, corner, folder / "spread", parts, seed)
        chain = chain_gain(corner, seed, folder / "spread")
    except (SizingError, spice.SpiceError, build.ExtractError) as error:
        return f"{corner} seed {seed}: {error}"
    return Sample(corner, seed, found.ibcs_a, found.phase_deg, chain)


def spread(item: Candidate, spec: Specification, folder: Path, samples: int,
           workers: int) -> list[Sample]:
    views(item.core, folder)
    build.extract(chain_cells(), folder / "spread" / "chain_cells")
    tasks = [(item, spec, corner, seed, folder) for corner in SPREAD_CORNERS
             for seed in range(1, samples + 1)]
    return settled(pooled(sample, tasks, workers), "mismatch samples")


# ----------------------------------------------------------------------
# DAC and trim
# ----------------------------------------------------------------------

CODES = 16
SPARE_CODES = 2
TRIM_CODES = 8
TRIM_STEP_MAX_DEG = 1.0


@dataclass(frozen=True)
class Dac:
    fixed_units: int
    lsb_units: int

    def current_a(self, code: int) -> float:
        if not 0 <= code < CODES:
            raise SizingError(f"DAC code {code} lies outside 0 to {CODES - 1}")
        return UNIT_A * (self.fixed_units + self.lsb_units * code)

    def code_for(self, current_a: float) -> int:
        """The code nearest a current, clamped to the DAC's codes."""
        if not math.isfinite(current_a):
            raise SizingError(f"no DAC code for a current of {current_a}")
        code = round((current_a / UNIT_A - self.fixed_units) / self.lsb_units)
        return min(CODES - 1, max(0, code))

    def reach(self, current_a: float) -> float:
        """Position of a current in codes, unclamped."""
        return (current_a / UNIT_A - self.fixed_units) / self.lsb_units


def choose_dac(needed_a: list[float]) -> Dac:
    """The least LSB whose codes 2 to 13 hold every need, 1000b nearest the middle."""
    if not needed_a or any(not math.isfinite(value) or value <= 0 for value in needed_a):
        raise SizingError("no usable DAC current to cover")
    low, high = min(needed_a) / UNIT_A, max(needed_a) / UNIT_A
    middle = (low + high) / 2
    top = CODES - 1 - SPARE_CODES
    for lsb in range(1, 64):
        most = math.floor(low - SPARE_CODES * lsb + 1e-9)
        least = max(0, math.ceil(high - top * lsb - 1e-9))
        if least > most:
            continue
        return Dac(min(max(round(middle - 8 * lsb), least), most), lsb)
    raise SizingError(f"no DAC of up to 63-unit steps covers {low:.1f} to {high:.1f} units")


@dataclass(frozen=True)
class Trim:
    step_deg: float
    step_ff: float
    unit_ff: float
    side_um: float
    fixed_ff: float                 # beside the bank, negative on the other output
    at_default_ff: float            # fixed and the bank at 100b, as plain capacitance
    output: str


MIM_FF_PER_UM2 = 2.0                # kit model, sw_cap_mim_ca
MIM_DELTA_UM = 0.15                 # kit model, sw_cap_mim_dw on each side
MIM_SIDE_MIN_UM = 2.0


def trim_unit_ff(step_ff: float, coff_ff: float, plate_ff: float) -> float:
    """Unit capacitance whose on-off step is step_ff behind a switch."""
    values = {"step_ff": step_ff, "coff_ff": coff_ff, "plate_ff": plate_ff}
    for name, value in values.items():
        if not math.isfinite(value) or value < 0:
            raise SizingError(f"{name} {value} is not a capacitance")
    shunt = coff_ff + plate_ff
    # step = Cu - Cu*shunt/(Cu+shunt) = Cu^2/(Cu+shunt)
    return (step_ff + math.sqrt(step_ff ** 2 + 4 * step_ff * shunt)) / 2


def unit_side_um(unit_ff: float) -> float:
    if not math.isfinite(unit_ff) or unit_ff <= 0:
        raise SizingError(f"a unit of {unit_ff} fF has no side")
    side = math.sqrt(unit_ff / MIM_FF_PER_UM2) - 2 * MIM_DELTA_UM
    return max(MIM_SIDE_MIN_UM, round(side * 20) / 20)


def choose_trim(phases_deg: list[float], deg_per_ff: float, present_ff: float, coff_ff: float,
                plate_ff: float, output: str) -> Trim:
    """Unit and fixed compensation so that the bank spans the phases, 100b in the middle.

    deg_per_ff is the change of the signed phase imbalance for capacitance
    added on output, and present_ff the compensation on it while the
    phases were taken.
    """
    if not phases_deg or any(not math.isfinite(value) for value in phases_deg):
        raise SizingError("no usable phase imbalance to cover")
    if not math.isfinite(deg_per_ff) or deg_per_ff == 0:
        raise SizingError(f"the phase does not move with capacitance on {output}")
    for name, value in (("coff_ff", coff_ff), ("plate_ff", plate_ff), ("present_ff", present_ff)):
        if not math.isfinite(value) or value < 0:
            raise SizingError(f"{name} {value} is not a capacitance")
    span = max(phases_deg) - min(phases_deg)
    step_deg = max(span / (TRIM_CODES - 2), 0.1)
    if step_deg >= TRIM_STEP_MAX_DEG:
        raise SizingError(f"a phase spread of {span:.2f} deg needs a step of {step_deg:.2f} deg, "
                          f"not under {TRIM_STEP_MAX_DEG:g}")
    step_ff = step_deg / abs(deg_per_ff)
    middle = (max(phases_deg) + min(phases_deg)) / 2

    # capacitance on the output that brings the middle to zero at 100b
    # A negative fixed part sits on the other output.
    centre_ff = present_ff - middle / deg_per_ff
    fixed_ff = centre_ff - (TRIM_CODES - 1) / 2 * step_ff
    unit_ff = trim_unit_ff(step_ff, coff_ff, plate_ff)
    default_ff = centre_ff + 0.5 * step_ff
    return Trim(step_deg, step_ff, unit_ff, unit_side_um(unit_ff), fixed_ff, default_ff, output)


def phase_per_farad(model: Model, output: str) -> float:
    """Change of the signed phase imbalance for capacitance added on an output, deg/F."""
    step = 1e-15
    base = balance_figures(model, model.spec.fop)["phase_imb_signed_deg"]
    index = model.node(output)
    original = model.matrix

    def loaded(s):
        found = numpy.array(original(s), dtype=complex)
        found[index, index] += s * step
        return found

    shifted = copy.copy(model)
    shifted.matrix = loaded
    return (balance_figures(shifted, model.spec.fop)["phase_imb_signed_deg"] - base) / step


# ----------------------------------------------------------------------
# Codes held from 27 C
# ----------------------------------------------------------------------

@dataclass
class Held:
    corner: str
    code: int
    room: Point                         # at 27 C with the corner's process, R and C
    far: Point                          # at the corner's temperature, same code
    balance: Balance                    # where the code was found


def room_of(corner: str) -> str:
    return corner if corner_of(corner).temp_c == 27 else f"{corner}@27"


def hold(task: tuple[Candidate, Specification, Dac, str, bool, Path]) -> Held | str:
    """The DAC code that balances at 27 C (or at the corner), held at the corner."""
    item, spec, dac, corner, at_room, folder = task
    parts = views(item.core, folder)
    where = folder / "final" / ("held" if at_room else "balanced") / corner
    try:
        setting = room_of(corner) if at_room else corner
        found = balance(item.core, item.ibcg_a, spec, setting, where, parts)
        code = dac.code_for(found.ibcs_a)
        room = evaluate(item, spec, setting, where, parts, dac.current_a(code))
        far = room if setting == corner else evaluate(item, spec, corner, where, parts,
                                                       dac.current_a(code))
    except (SizingError, spice.SpiceError) as error:
        return f"{corner}: {error}"
    return Held(corner, code, room, far, found)


def hold_all(item: Candidate, spec: Specification, dac: Dac, corners: list[str], at_room: bool,
             folder: Path, workers: int) -> dict[str, Held]:
    views(item.core, folder)
    tasks = [(item, spec, dac, corner, at_room, folder) for corner in corners]
    found = settled(pooled(hold, tasks, workers), "held codes")
    return {entry.corner: entry for entry in found}


# ----------------------------------------------------------------------
# Sign-off figures of the primitives
# ----------------------------------------------------------------------

PRIMITIVES_RUN = build.ROOT / "build" / "signoff" / "primitives" / "report.json"


def primitive_figures(path: Path = PRIMITIVES_RUN) -> dict[str, float]:
    """Trim switch Coff and the trim unit's bottom plate, at tt, from the primitives run."""
    try:
        found = json.loads(path.read_text())["figures"]
        return {"coff_ff": float(found["spec.switch_trim_coff"]),
                "plate_ff": float(found["spec.mim_trim_bottom"])}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SizingError(f"no primitives sign-off figures in {path}: {error}; "
                          "run make primitives first") from error


# ----------------------------------------------------------------------
# Capacitance on IN against the CS noise
# ----------------------------------------------------------------------

def input_capacitance_f(model: Model, frequency: float) -> float:
    """Capacitance that the core shows at IN, the source removed."""
    zin = model.response(frequency)["zin"]
    return (1 / zin).imag / (2 * math.pi * frequency)


def split(model: Model) -> dict[str, float]:
    """Capacitance on IN through the coupling array and beside it, at fmax, and NF shares."""
    spec = model.spec
    total = input_capacitance_f(model, spec.fmax)
    scale = {"G_coupling": 0.0, "C_coupling": 0.0}
    bare = Model(model.parts, spec, scale=scale, compensation_on=model.compensation_on)
    rest = input_capacitance_f(bare, spec.fmax)
    shares = model.noise(spec.fop).shares
    cs = shares["m_cs"] + shares.get("cascode", 0.0)
    return {"cs_path_ff": (total - rest) * 1e15, "rest_ff": rest * 1e15, "cs_share": cs,
            "rest_share": sum(shares.values()) - cs, "gm_cs_ms": model.parts.cs.gm * 1e3}


def analyse(task: tuple[Candidate, Point, Specification, Path]) -> dict[str, float] | str:
    item, point, spec, folder = task
    try:
        model = model_at(item, point, spec, folder, folder / "analysis" / item.name)
    except (SizingError, spice.SpiceError) as error:
        return f"{item.name}: {error}"
    return split(model)


def analyse_all(judged: list[Judged], spec: Specification, folder: Path,
                workers: int) -> dict[str, dict[str, float]]:
    """The split of every judged candidate at ss_hot."""
    chosen = [item for item in judged if not item.error and SCREEN_CORNER in item.points]
    tasks = [(item.candidate, item.points[SCREEN_CORNER], spec, folder) for item in chosen]
    found = settled(pooled(analyse, tasks, workers), "analyses")
    return {item.candidate.name: values for item, values in zip(chosen, found)}


# ----------------------------------------------------------------------
# Sink budget
# ----------------------------------------------------------------------
# The sink's noise enters at IN like the source's, so noise cancelling
# leaves it. A long NMOS fed by a mirror is set against the res_high_po
# sink at the same current and input voltage.

SINK_LENGTH_UM = 1.0
SINK_WIDTH_UM = 40.0


def sink_budget(model: Model, point: Point, folder: Path) -> dict[str, dict[str, float]]:
    """NF share and capacitance on IN of the resistor sink and of a long NMOS."""
    spec = model.spec
    sink = model.parts.passives["sink"]
    current = model.parts.cg.current_a
    text = deck("sizing_sink.sp.j2", point.corner, "", title="sizing sink", current_a=current,
                vd=point.ngspice["in_v"], model=nfet.DEVICE, width=SINK_WIDTH_UM,
                length=SINK_LENGTH_UM, frequency=spec.fop)
    found = spice.parse(spice.run(text, folder / f"sink_{run_name(point.corner, None)}", "sink"),
                        ["sink_gm", "sink_gds", "sink_id", "sink_c", "sink_noise_a2"])
    share = model.noise(spec.fop).shares["sink"]
    density = 4 * BOLTZMANN * model.parts.temp_k * sink.series_s
    return {
        "resistor": {"share": share, "in_ff": (sink.shunt_a_f + sink.series_f) * 1e15,
                     "conductance_ms": sink.series_s * 1e3},
        "nmos": {"share": share * found["sink_noise_a2"] / density, "in_ff": found["sink_c"] * 1e15,
                 "conductance_ms": found["sink_gds"] * 1e3},
    }


# ----------------------------------------------------------------------
# Phase compensation
# ----------------------------------------------------------------------

COMPENSATION_UNIT_SIDE_UM = 2.0


def compensation_unit_ff() -> float:
    """One 2 um compensation unit at nominal capacitance."""
    side = COMPENSATION_UNIT_SIDE_UM + 2 * MIM_DELTA_UM
    return MIM_FF_PER_UM2 * side * side


def place_trim(item: Candidate, model: Model, phases_deg: list[float],
               found: dict[str, float]) -> tuple[Trim, Candidate]:
    """The bank on the output that leads without compensation, and the core at 100b."""
    core = item.core
    present_ff = core.compensation_units * compensation_unit_ff()
    slopes = {output: phase_per_farad(model, output) * 1e-15 for output in lna.OUTPUTS}
    bare = [phase - slopes[core.compensation_on] * present_ff for phase in phases_deg]
    middle = (max(bare) + min(bare)) / 2
    output = "OUTP" if middle > 0 else "OUTN"
    trim = choose_trim(bare, slopes[output], 0.0, found["coff_ff"], found["plate_ff"], output)

    # the compensation at 100b as one array
    units = round(trim.at_default_ff / compensation_unit_ff())
    if units < 1:
        raise SizingError(f"the bank at 100b on {output} needs {trim.at_default_ff:.1f} fF, "
                          "under one compensation unit")
    settled = replace(core, compensation_on=output, compensation_units=units)
    return trim, Candidate(item.name + "_trimmed", settled)


# ----------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------

@dataclass
class Report:
    spec: Specification
    forms: dict[str, str]
    screened: list[Judged]
    finals: list[Judged]
    edge: list[Judged]                  # the trade at ss_hot, judged at the short form
    attempts: dict[str, list[Judged]]
    choices: list["Choice"]
    choice: "Choice"
    held: dict[str, Held]
    models: dict[str, dict[str, float]]
    shares: dict[str, dict[str, float]]
    primitives: dict[str, float]
    workers: int
    analysis: dict[str, dict[str, float]]
    budget: dict[str, dict[str, float]]
    chain: list[str]

    @property
    def short_table(self) -> dict[str, dict[str, float]]:
        return self.choice.table

    @property
    def held_table(self) -> dict[str, dict[str, float]]:
        return {corner: margins(entry.far.ngspice, self.spec) for corner, entry in self.held.items()}

    def least(self, table: dict[str, dict[str, float]]) -> list[tuple[str, str, float]]:
        return [(row, *least_margin(table, row)) for row in ROWS]

    @property
    def needed(self) -> tuple[float, float]:
        values = [entry.needed_a for entry in self.choice.samples]
        return min(values), max(values)


def model_at(item: Candidate, point: Point, spec: Specification, folder: Path,
             where: Path) -> Model:
    """The model at a point, its parts from the cells of folder, its run in where."""
    parts = views(item.core, folder)
    found = characterise(item.core, point.ngspice, spec, point.corner, where, parts)
    return Model(found, spec, compensation_on=item.core.compensation_on)


def run(folder: Path, samples: int, workers: int, log=print) -> Report:
    spec = specification()
    found = primitive_figures()
    forms = {name: sympy.sstr(expression) for name, expression in closed_forms().items()}

    # candidates
    log("candidates at ss_hot, least margin of each row")
    screened, finals = search(spec, folder, workers, log)
    edge = judge_all([item.candidate for item in front(screened)], spec, SHORT_FORM, folder,
                     workers, settling=False)

    # recorded attempts
    tried = attempts()
    judged = judge_all([item for group in tried.values() for item in group], spec, SHORT_FORM,
                       folder, workers)
    by_name = {item.candidate.name: item for item in judged}
    recorded = {aim: [by_name[item.name] for item in group] for aim, group in tried.items()}
    log("\nrecorded attempts")
    for aim, group in recorded.items():
        for item in group:
            log(f"{aim:<9} {line(item)}")

    # choice, the finalists in turn until one keeps the gain and supply aims
    choices = []
    for chosen in [item for item in ranked(finals) if item.within][:CHOICE_TRIES]:
        log(f"\nfinalist {chosen.candidate.name}: spread of {samples} samples at "
            f"{', '.join(SPREAD_CORNERS)}")
        choice = settle_choice(chosen, spec, folder, samples, workers, found)
        choices.append(choice)
        log(f"DAC {choice.dac}, trim {choice.trim}, {choice.verdict}")
        if choice.kept:
            break
    if not choices:
        raise SizingError("no finalist keeps the gain and supply aims at ss_hot")
    choice = next((entry for entry in choices if entry.kept), choices[0])

    # analysis of the trade
    log("\nanalysis of the finalists, the trade and the attempts at ss_hot")
    analysis = analyse_all(finals + edge + judged, spec, folder, workers)
    for name, values in analysis.items():
        log(f"{name:<42} " + "  ".join(f"{key} {value:.3g}" for key, value in values.items()))

    # the final core with the code held from 27 C, and its model
    held = hold_all(choice.final, spec, choice.dac, full_form(), True, folder, workers)
    models, shares = {}, {}
    for corner, entry in choice.short.items():
        where = folder / "final" / "models" / corner
        model = model_at(choice.final, entry.far, spec, folder, where)
        models[corner] = figures(model)
        shares[corner] = model.noise(spec.fop).shares
        if corner == SCREEN_CORNER:
            budget = sink_budget(model, entry.far, where)
    chain = [item.cell for item in chain_cells()]
    return Report(spec, forms, screened, finals, edge, recorded, choices, choice, held, models,
                  shares, found, workers, analysis, budget, chain)


CHOICE_TRIES = 3


@dataclass
class Choice:
    chosen: Judged
    samples: list[Sample]
    dac: Dac
    trim: Trim
    final: Candidate
    short: dict[str, Held]

    @property
    def table(self) -> dict[str, dict[str, float]]:
        return {corner: margins(entry.far.ngspice, self.chosen.spec)
                for corner, entry in self.short.items()}

    @property
    def kept(self) -> bool:
        return (least_margin(self.table, "gain_diff")[1] >= GAIN_MARGIN_DB
                and least_margin(self.table, "supply")[1] >= SUPPLY_MARGIN_MA)

    @property
    def verdict(self) -> str:
        cells = ", ".join(f"{row} {least_margin(self.table, row)[1]:+.2f}" for row in ROWS)
        return f"{'keeps' if self.kept else 'misses'} the gain and supply aims: {cells}"


def settle_choice(chosen: Judged, spec: Specification, folder: Path, samples: int, workers: int,
                  found: dict[str, float]) -> Choice:
    """DAC and trim from the spread, then the core at 100b at the short form."""
    spread_found = spread(chosen.candidate, spec, folder, samples, workers)
    dac = choose_dac([entry.needed_a for entry in spread_found])
    tt = model_at(chosen.candidate, chosen.points["tt"], spec, folder,
                  folder / "chosen" / chosen.candidate.name)
    trim, final = place_trim(chosen.candidate, tt, [entry.phase_deg for entry in spread_found],
                             found)
    short = hold_all(final, spec, dac, list(SHORT_FORM), False, folder, workers)
    return Choice(chosen, spread_found, dac, trim, final, short)


def gain_per_lsb_db(found: Balance, dac: Dac) -> float:
    """Change of the gain imbalance for one LSB, from the balance table at its zero."""
    index, current, _ = crossing(list(found.currents_a), list(found.gain_imb_db),
                                 [0.0] * len(found.currents_a))
    index = min(index, len(found.currents_a) - 2)
    low, high = found.currents_a[index], found.currents_a[index + 1]
    slope = (found.gain_imb_db[index + 1] - found.gain_imb_db[index]) / (high - low)
    return slope * dac.lsb_units * UNIT_A


def capacitance_limit_f(spec: Specification, s11_db: float) -> float:
    """The most capacitance on IN that any input conductance can match to s11_db at fmax."""
    # With the conductance at its best, sqrt(G0^2 + B^2), the reflection
    # is r^2 = (t - 1) / (t + 1) where t = sqrt(G0^2 + B^2) / G0.
    if not math.isfinite(s11_db) or s11_db >= 0:
        raise SizingError(f"an S11 of {s11_db} dB is no match to aim for")
    r = 10 ** (s11_db / 20)
    susceptance = 2 * r / (1 - r * r) / spec.rsrc
    return susceptance / (2 * math.pi * spec.fmax)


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


def document(report: Report) -> str:
    spec = report.spec
    usable = [item for item in report.finals + report.edge
              + [entry for group in report.attempts.values() for entry in group]
              if not item.error and item.points]
    best = {"s11": max(usable, key=lambda item: item.least("s11")),
            "nf": max(usable, key=lambda item: item.least("nf"))}
    analysis = sorted(report.analysis.items(), key=lambda pair: pair[1]["cs_path_ff"])
    rests = [values["rest_ff"] for _, values in analysis]
    rows = {}
    for corner in SPREAD_CORNERS:
        chosen = [entry for entry in report.choice.samples if entry.corner == corner]
        rows[corner] = {"need_low": min(entry.needed_a for entry in chosen),
                        "need_high": max(entry.needed_a for entry in chosen),
                        "phase_low": min(entry.phase_deg for entry in chosen),
                        "phase_high": max(entry.phase_deg for entry in chosen),
                        "chain_low": min(entry.chain for entry in chosen),
                        "chain_high": max(entry.chain for entry in chosen)}
    phases = [entry.phase_deg for entry in report.choice.samples]
    other = [output for output in lna.OUTPUTS if output != report.choice.trim.output][0]
    return spice.render(
        "sizing.rst.j2", report=report, rows=ROWS, aims=AIMS,
        front=sorted(report.edge, key=lambda item: -item.least("s11") if not item.error else 0),
        cs_share_low=min(values["cs_share"] for _, values in analysis),
        product_low=min(values["cs_share"] * values["cs_path_ff"] for _, values in analysis),
        lsb_db=gain_per_lsb_db(report.choice.short["tt"].balance, report.choice.dac),
        finals=ranked(report.finals), best=best, analysis=analysis,
        report_limit_ff=capacitance_limit_f(spec, spec.s11_max_db - S11_MARGIN_DB) * 1e15,
        rest_low=min(rests), rest_high=max(rests),
        nf_budget=10 ** ((spec.nf_max_db - NF_MARGIN_DB) / 10) - 1,
        rest_share_low=min(values["rest_share"] for _, values in analysis),
        spread_rows=list(rows.items()), unit_ua=UNIT_A * 1e6, phase_span=max(phases) - min(phases),
        other_output=other, bias_chain_ua=BIAS_CHAIN_A * 1e6,
        balance_low_ua=BALANCE_LOW_A * 1e6, balance_high_ua=BALANCE_HIGH_A * 1e6,
        sink_width_um=SINK_WIDTH_UM, sink_length_um=SINK_LENGTH_UM)


def load(path: Path) -> Report:
    try:
        report = pickle.loads(path.read_bytes())
    except (OSError, pickle.UnpicklingError, EOFError, AttributeError, ValueError,
            ImportError) as error:
        raise SizingError(f"no sizing run in {path}: {error}") from error
    if not isinstance(report, Report):
        raise SizingError(f"{path} holds no sizing report")
    return report


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m yanbal.sizing")
    parser.add_argument("--folder", type=Path, default=build.ROOT / "build" / "sizing")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--doc", type=Path)
    parser.add_argument("--from-run", action="store_true",
                        help="write the report of the last run in the folder without running")
    options = parser.parse_args(argv)
    saved = options.folder / "report.pickle"
    try:
        if options.from_run:
            report = load(saved)
        else:
            report = run(options.folder, options.samples, options.workers)
            saved.write_bytes(pickle.dumps(report))
    except (SizingError, spice.SpiceError, build.ExtractError) as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1

    print("\nshort form at the balancing code, least margin of each row")
    for row, corner, margin in report.least(report.short_table):
        verdict = "reaches" if margin >= AIMS[row] else "falls short of"
        print(f"{row:<10} {margin:+.2f} at {corner}, {verdict} the aim of {AIMS[row]:g}")
    print("\nfull form with the code set at 27 C")
    for row, corner, margin in report.least(report.held_table):
        print(f"{row:<10} {margin:+.2f} at {corner}")
    if options.doc:
        options.doc.write_text(document(report))
        print(options.doc)
    return 0


if __name__ == "__main__":
    # Run through the package's module, so that a saved run names its
    # classes as yanbal.sizing and not as __main__.
    from yanbal.sizing import main as package_main
    sys.exit(package_main())
