# ----------------------------------------------------------------------
# sizing.py                 balun LNA sizing from its nodal equations
# ----------------------------------------------------------------------

import argparse
import cmath
import json
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy
import sympy

from yanbal import build, lna, measure, spice
from yanbal.primitives import module_of, nfet

BOLTZMANN = 1.380649e-23
SOURCE_K = 290.0
LIMITS = build.ROOT / "signoff" / "lna.limits.toml"
CORNERS = {"tt": ("tt", 27.0), "ss_hot": ("ss", 125.0), "ff_cold": ("ff", -40.0)}
NODES = ("IN", "OUTP", "OUTN", "GCS", "GCG")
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
            s11_max_db=rows["s11"]["max"], supply_max_ma=rows["supply"]["max"])
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the LNA specification from {path}: {error}") from error


# ----------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Bias:
    ibcg_a: float = 218.75e-6
    ibcs_a: float = 150e-6


# the choice of python -m yanbal.sizing
BIAS = Bias()


# ----------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------

def condition(corner: str) -> tuple[str, float]:
    """Process and temperature of a corner name, or of process@temperature."""
    if corner in CORNERS:
        return CORNERS[corner]
    process, _, temp = corner.partition("@")
    try:
        return process, float(temp)
    except ValueError as error:
        raise SizingError(f"unknown corner '{corner}'") from error


def deck(template: str, corner: str, netlist: str, seed: int | None = None, **values) -> str:
    process, temp_c = condition(corner)
    text = spice.render(template, **values)
    title, body = text.split("\n", 1)
    return "\n".join([title, spice.kit_header(process, seed), f".temp {temp_c:g}", netlist, body])


def core_run(core: lna.Core, bias: Bias, spec: Specification, corner: str,
             folder: Path, seed: int | None = None) -> dict[str, float]:
    picks = [("fmin", 0), ("fop", int(numpy.argmin(abs(spec.sweep - spec.fop)))),
             ("fmax", len(spec.sweep) - 1)]
    text = deck("lna_core.sp.j2", corner, lna.netlist(core), seed, cell=lna.CELL, bench="lna_core",
                ibcg_a=bias.ibcg_a, ibcs_a=bias.ibcs_a, rsrc=spec.rsrc, cload=spec.cload,
                fmin=spec.fmin, fmax=spec.fmax, points=len(spec.sweep), picks=picks)
    name = corner.replace("@", "_") + ("" if seed is None else f"_seed{seed}")
    output = spice.run(text, folder / f"core_{name}", "core")
    expected = ["idd_ma", "in_v", "outp_v", "outn_v", "gcg_v", "gcs_v", "s11_worst_db"]
    expected += [f"{name}_{label}_db" for label, _ in picks
                 for name in ("gain_p", "gain_n", "gain_diff", "s11", "nf")]
    return spice.parse(output, expected)


# ----------------------------------------------------------------------
# Parts of the core
# ----------------------------------------------------------------------

@dataclass
class Device:
    gm: float
    gmb: float
    gds: float
    current_a: float
    capacitance: numpy.ndarray          # g, d, s rows and columns, F
    gamma: float


@dataclass
class Parts:
    corner: str
    temp_k: float
    cg: Device
    cs: Device
    resistance: dict[str, float]
    capacitance: dict[str, float]
    bodies: dict[str, int]
    bias: dict[str, float] = field(default_factory=dict)


RESISTORS = ("load_cg", "load_cs", "sink", "bias_cs", "bias_cg")
CAPACITORS = ("coupling", "decoupling", "compensation")


def characterise(core: lna.Core, operating: dict[str, float], spec: Specification, corner: str,
                 folder: Path) -> Parts:
    """Small-signal values of every part at the core's operating point."""
    parts = core.parts()
    body = core.body
    devices = [
        dict(name="cg", vg=operating["gcg_v"], vd=operating["outp_v"], vs=operating["in_v"]),
        dict(name="cs", vg=operating["gcs_v"], vd=operating["outn_v"], vs=0.0),
    ]
    resistors = [dict(name=name, cell=parts[name].cell) for name in RESISTORS]
    capacitors = [dict(name=name, cell=parts[name].cell) for name in CAPACITORS]
    netlist = "\n".join(dict.fromkeys(module_of(parts[name]).netlist(parts[name])
                                      for name in RESISTORS + CAPACITORS))
    text = deck("sizing_parts.sp.j2", corner, netlist, title="sizing parts", devices=devices,
                resistors=resistors, capacitors=capacitors, model=nfet.DEVICE,
                width=body.finger_width_um, length=body.length_um, frequency=spec.fop)
    figures = spice.parse(spice.run(text, folder / f"parts_{corner.replace('@', '_')}", "parts"))

    fingers = {"cg": body.fingers * core.cg_bodies, "cs": body.fingers * core.cs_bodies}
    temp_k = condition(corner)[1] + 273.15
    found = {}
    for name, count in fingers.items():
        try:
            gm = figures[f"{name}_gm"] * count
            capacitance = numpy.array([[figures[f"{name}_c_{row}{column}"] for column in TERMINALS]
                                       for row in TERMINALS]) * count
            noise_a2 = figures[f"{name}_noise_a2"] * count
            found[name] = Device(gm=gm, gmb=figures[f"{name}_gmb"] * count,
                                 gds=figures[f"{name}_gds"] * count,
                                 current_a=figures[f"{name}_id"] * count, capacitance=capacitance,
                                 gamma=noise_a2 / (4 * BOLTZMANN * temp_k * gm))
        except KeyError as error:
            raise SizingError(f"ngspice printed no {error} for {name} at {corner}") from error
    try:
        resistance = {name: figures[f"{name}_ohm"] for name in RESISTORS}
        capacitance = {name: figures[f"{name}_f"] for name in CAPACITORS}
    except KeyError as error:
        raise SizingError(f"ngspice printed no {error} at {corner}") from error
    return Parts(corner, temp_k, found["cg"], found["cs"], resistance, capacitance,
                 {"cg": core.cg_bodies, "cs": core.cs_bodies},
                 {key: operating[key] for key in ("in_v", "outp_v", "outn_v", "gcg_v", "gcs_v")})


# ----------------------------------------------------------------------
# Nodal equations
# ----------------------------------------------------------------------
# The nodes are IN, OUTP, OUTN, the CS gate GCS and the CG gate GCG.
# VDD, VSS and the replica gates are ac ground. The source is a Norton
# current Vs/Rs into IN beside the conductance 1/Rs.

def symbols() -> dict[str, sympy.Symbol]:
    names = ["s", "Rs", "Rcg", "Rcs", "Rsink", "Rbcs", "Rbcg", "Cc", "Cdec", "Ccomp", "CL"]
    for device in ("cg", "cs"):
        names += [f"gm_{device}", f"gmb_{device}", f"gds_{device}"]
        names += [f"C{row}{column}_{device}" for row in TERMINALS for column in TERMINALS]
    return {name: sympy.Symbol(name) for name in names}


def stamp(matrix: sympy.Matrix, a: int | None, b: int | None, admittance) -> None:
    if a is not None:
        matrix[a, a] += admittance
    if b is not None:
        matrix[b, b] += admittance
    if a is not None and b is not None:
        matrix[a, b] -= admittance
        matrix[b, a] -= admittance


def stamp_device(matrix: sympy.Matrix, sym: dict, device: str, nodes: dict[str, int | None]) -> None:
    gm, gmb, gds = sym[f"gm_{device}"], sym[f"gmb_{device}"], sym[f"gds_{device}"]

    # drain current, bulk at ac ground
    drain = {"g": gm, "d": gds, "s": -(gm + gmb + gds)}
    for column, value in drain.items():
        if nodes["d"] is not None and nodes[column] is not None:
            matrix[nodes["d"], nodes[column]] += value
        if nodes["s"] is not None and nodes[column] is not None:
            matrix[nodes["s"], nodes[column]] -= value

    # charge, every terminal pair
    for row in TERMINALS:
        for column in TERMINALS:
            if nodes[row] is not None and nodes[column] is not None:
                matrix[nodes[row], nodes[column]] += sym["s"] * sym[f"C{row}{column}_{device}"]


def nodal_matrix(sym: dict) -> sympy.Matrix:
    index = {name: position for position, name in enumerate(NODES)}
    matrix = sympy.zeros(len(NODES), len(NODES))
    IN, OUTP, OUTN, GCS, GCG = (index[name] for name in NODES)
    s = sym["s"]
    stamp(matrix, IN, None, 1 / sym["Rs"])
    stamp(matrix, IN, None, 1 / sym["Rsink"])
    stamp(matrix, OUTP, None, 1 / sym["Rcg"] + s * sym["CL"])
    stamp(matrix, OUTN, None, 1 / sym["Rcs"] + s * (sym["CL"] + sym["Ccomp"]))
    stamp(matrix, IN, GCS, s * sym["Cc"])
    stamp(matrix, GCS, None, 1 / sym["Rbcs"])
    stamp(matrix, GCG, None, 1 / sym["Rbcg"] + s * sym["Cdec"])
    stamp_device(matrix, sym, "cg", {"g": GCG, "d": OUTP, "s": IN})
    stamp_device(matrix, sym, "cs", {"g": GCS, "d": OUTN, "s": None})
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


class Model:
    """The nodal equations with the values of one corner."""

    def __init__(self, parts: Parts, spec: Specification, gate_resistance_ohm: float = 0.0,
                 scale: dict[str, float] | None = None):
        self.parts, self.spec = parts, spec
        self.gate_resistance_ohm = gate_resistance_ohm
        sym = symbols()
        values = self.values(scale or {})
        matrix = nodal_matrix(sym).subs({sym[name]: value for name, value in values.items()})
        self.matrix = sympy.lambdify(sym["s"], matrix, "numpy")

    def values(self, scale: dict[str, float]) -> dict[str, float]:
        parts = self.parts
        values = {"Rs": self.spec.rsrc, "CL": self.spec.cload,
                  "Rcg": parts.resistance["load_cg"], "Rcs": parts.resistance["load_cs"],
                  "Rsink": parts.resistance["sink"], "Rbcs": parts.resistance["bias_cs"],
                  "Rbcg": parts.resistance["bias_cg"], "Cc": parts.capacitance["coupling"],
                  "Cdec": parts.capacitance["decoupling"],
                  "Ccomp": parts.capacitance["compensation"]}
        for name, device in (("cg", parts.cg), ("cs", parts.cs)):
            values[f"gm_{name}"] = device.gm
            values[f"gmb_{name}"] = device.gmb
            values[f"gds_{name}"] = device.gds
            for i, row in enumerate(TERMINALS):
                for j, column in enumerate(TERMINALS):
                    values[f"C{row}{column}_{name}"] = device.capacitance[i, j]
        for name, factor in scale.items():
            if name not in values:
                raise SizingError(f"the model has no value {name} to scale")
            values[name] *= factor
        return values

    def solve(self, frequency: float, injection: numpy.ndarray) -> numpy.ndarray:
        matrix = numpy.array(self.matrix(2j * math.pi * frequency), dtype=complex)
        return numpy.linalg.solve(matrix, injection)

    def drive(self, frequency: float) -> numpy.ndarray:
        """Node voltages for 1 V of source EMF."""
        injection = numpy.zeros(len(NODES), dtype=complex)
        injection[NODES.index("IN")] = 1 / self.spec.rsrc
        return self.solve(frequency, injection)

    def response(self, frequency: float) -> dict[str, complex]:
        voltages = self.drive(frequency)
        vin, vp, vn = (voltages[NODES.index(name)] for name in ("IN", "OUTP", "OUTN"))
        source_current = (1 - vin) / self.spec.rsrc
        return {"gain_p": vp / 0.5, "gain_n": vn / 0.5, "diff": (vp - vn) / 0.5,
                "zin": vin / source_current}

    def noise(self, frequency: float) -> Noise:
        parts, kelvin = self.parts, self.parts.temp_k
        four_kt = 4 * BOLTZMANN * kelvin
        sources = {
            "m_cg channel":   ("OUTP", "IN", four_kt * parts.cg.gamma * parts.cg.gm),
            "m_cs channel":   ("OUTN", None, four_kt * parts.cs.gamma * parts.cs.gm),
            "m_cg gate":      ("OUTP", "IN", four_kt * self.gate_resistance_ohm / parts.bodies["cg"]
                                             * parts.cg.gm ** 2),
            "m_cs gate":      ("OUTN", None, four_kt * self.gate_resistance_ohm / parts.bodies["cs"]
                                             * parts.cs.gm ** 2),
            "r_load_cg":      ("OUTP", None, four_kt / parts.resistance["load_cg"]),
            "r_load_cs":      ("OUTN", None, four_kt / parts.resistance["load_cs"]),
            "sink":           ("IN", None, four_kt / parts.resistance["sink"]),
            "CS gate bias":   ("GCS", None, four_kt / parts.resistance["bias_cs"]),
            "CG gate bias":   ("GCG", None, four_kt / parts.resistance["bias_cg"]),
        }
        diff = self.response(frequency)["diff"] * 0.5
        source = 4 * BOLTZMANN * SOURCE_K * self.spec.rsrc * abs(diff) ** 2
        shares = {}
        for name, (a, b, density) in sources.items():
            injection = numpy.zeros(len(NODES), dtype=complex)
            injection[NODES.index(a)] = 1
            if b is not None:
                injection[NODES.index(b)] = -1
            voltages = self.solve(frequency, injection)
            transfer = voltages[NODES.index("OUTP")] - voltages[NODES.index("OUTN")]
            shares[name] = abs(transfer) ** 2 * density / source
        return Noise(shares, 10 * math.log10(1 + sum(shares.values())))


# ----------------------------------------------------------------------
# Figures of one corner
# ----------------------------------------------------------------------

def balance(model: Model, frequency: float) -> dict[str, float]:
    """Gains and phase imbalance at one frequency."""
    at = model.response(frequency)
    p, n = at["gain_p"], at["gain_n"]
    return {"gain_p_db": 20 * math.log10(abs(p)), "gain_n_db": 20 * math.log10(abs(n)),
            "gain_diff_db": 20 * math.log10(abs(at["diff"])),
            "phase_imb_deg": measure.phase_imbalance_deg(math.degrees(cmath.phase(p)),
                                                         math.degrees(cmath.phase(n)))}


def figures(model: Model) -> dict[str, float]:
    spec = model.spec
    at = model.response(spec.fop)
    p, n = at["gain_p"], at["gain_n"]
    s11 = []
    for frequency in spec.sweep:
        zin = model.response(frequency)["zin"]
        s11.append(20 * math.log10(abs((zin - spec.rsrc) / (zin + spec.rsrc))))
    noise = model.noise(spec.fop)
    return {
        "gain_p_db": 20 * math.log10(abs(p)), "gain_n_db": 20 * math.log10(abs(n)),
        "gain_diff_db": 20 * math.log10(abs(at["diff"])),
        "gain_imb_db": abs(20 * math.log10(abs(p) / abs(n))),
        "phase_imb_deg": measure.phase_imbalance_deg(math.degrees(cmath.phase(p)),
                                                     math.degrees(cmath.phase(n))),
        "s11_worst_db": max(s11), "nf_db": noise.nf_db,
    }


# ----------------------------------------------------------------------
# One design at one corner
# ----------------------------------------------------------------------

@dataclass
class Point:
    corner: str
    ngspice: dict[str, float]
    parts: Parts
    model: Model
    sympy: dict[str, float]


def evaluate(core: lna.Core, bias: Bias, spec: Specification, corner: str, folder: Path,
             gate_resistance_ohm: float = 0.0) -> Point:
    operating = core_run(core, bias, spec, corner, folder)
    parts = characterise(core, operating, spec, corner, folder)
    model = Model(parts, spec, gate_resistance_ohm)
    return Point(corner, operating, parts, model, figures(model))


# ----------------------------------------------------------------------
# Sink budget
# ----------------------------------------------------------------------

SINK_LENGTH_UM = 1.0
SINK_WIDTH_UM = 40.0


def nmos_sink(point: Point, spec: Specification, folder: Path) -> dict[str, float]:
    """A long NMOS in place of the resistor, at the same current and input voltage."""
    current = point.parts.cg.current_a
    text = deck("sizing_sink.sp.j2", point.corner, "", title="sizing sink", current_a=current,
                vd=point.parts.bias["in_v"], model=nfet.DEVICE, width=SINK_WIDTH_UM,
                length=SINK_LENGTH_UM, frequency=spec.fop)
    found = spice.parse(spice.run(text, folder / f"sink_{point.corner.replace('@', '_')}", "sink"),
                        ["sink_gm", "sink_gds", "sink_id", "sink_c", "sink_noise_a2"])
    return found


def sink_budget(point: Point, spec: Specification, folder: Path) -> dict[str, dict[str, float]]:
    """NF share and capacitance on IN of the resistor sink and of a long NMOS."""
    resistor_share = point.model.noise(spec.fop).shares["sink"]
    nmos = nmos_sink(point, spec, folder)
    four_kt = 4 * BOLTZMANN * point.parts.temp_k
    resistor_density = four_kt / point.parts.resistance["sink"]
    return {
        "resistor": {"share": resistor_share, "in_ff": 0.0,
                     "conductance_ms": 1e3 / point.parts.resistance["sink"]},
        "nmos": {"share": resistor_share * nmos["sink_noise_a2"] / resistor_density,
                 "in_ff": nmos["sink_c"] * 1e15, "conductance_ms": nmos["sink_gds"] * 1e3},
    }


# ----------------------------------------------------------------------
# Choices
# ----------------------------------------------------------------------

@dataclass
class Choice:
    name: str
    value: str
    reason: str


BIAS_UNIT_A = 6.25e-6               # one PMOS mirror unit
IBCS_NOMINAL_A = 150e-6             # the DAC at 1000b
CG_CURRENT_A = 1.15e-3              # first guess of m_cg's current
NF_MARGIN_DB = 1.0
SUPPLY_MARGIN_MA = 2.0
CG_HEADROOM_V = 0.8
S11_MARGIN_DB = 2.0
GAIN_MARGIN_DB = 2.0


def revise(core: lna.Core, **changes) -> lna.Core:
    return lna.Core(**{**core.settings(), **changes})


# where the search starts, a core of one CG and two CS bodies
START = lna.Core(cg_bodies=1, cs_bodies=2, cg_replica_fingers=16, cs_replica_fingers=10,
                 load_cg_units=4, load_cs_units=8, sink_units=5, bias_units=4, coupling_units=20,
                 decoupling_units=20, compensation_units=10)


def choose(spec: Specification, folder: Path, log=print) -> tuple[lna.Core, Bias, list[Choice]]:
    choices = []
    core = START

    def note(name: str, value: str, reason: str) -> None:
        choices.append(Choice(name, value, reason))
        log(f"{name:<20} {value:<12} {reason}")

    def cg_bias(trial: lna.Core) -> Bias:
        units = round(CG_CURRENT_A / trial.cg_ratio / BIAS_UNIT_A)
        return Bias(ibcg_a=units * BIAS_UNIT_A, ibcs_a=IBCS_NOMINAL_A)

    # sink units: NF at ss_hot, S11 at ff_cold
    found = {}
    for units in (5, 8):
        trial = revise(core, sink_units=units, cg_replica_fingers=core.body.fingers // units)
        hot = evaluate(trial, cg_bias(trial), spec, "ss_hot", folder)
        cold = evaluate(trial, cg_bias(trial), spec, "ff_cold", folder)
        found[units] = (trial, hot, cold)
        log(f"  sink of {units} units: NF {hot.sympy['nf_db']:.2f} dB at ss_hot, "
            f"worst S11 {cold.sympy['s11_worst_db']:.2f} dB at ff_cold")
    passing = [units for units, (_, _, cold) in found.items()
               if cold.sympy["s11_worst_db"] <= spec.s11_max_db]
    units = min(passing or found, key=lambda units: found[units][1].sympy["nf_db"])
    core, hot, cold = found[units]
    note("sink_units", str(units), f"{hot.parts.resistance['sink']:.0f} ohm at ss_hot, the lower "
         f"NF there of the sizes whose worst S11 stays within {spec.s11_max_db:g} dB")

    # sink kind from the budget
    budget = sink_budget(hot, spec, folder)
    kind = min(budget, key=lambda name: budget[name]["share"])
    note("sink", kind, f"F-1 share {budget['resistor']['share']:.3f} as res_high_po against "
         f"{budget['nmos']['share']:.3f} and {budget['nmos']['in_ff']:.0f} fF more on IN as a "
         f"long NMOS at ss_hot")
    if kind != "resistor":
        raise SizingError("the budget chose the NMOS sink, which the core does not draw")

    # CG current: worst S11 at ff_cold
    base = cg_bias(core)
    best = None
    for step in (-2, -1, 0, 1, 2):
        trial = Bias(ibcg_a=base.ibcg_a + step * BIAS_UNIT_A, ibcs_a=base.ibcs_a)
        cold = evaluate(core, trial, spec, "ff_cold", folder)
        if best is None or cold.sympy["s11_worst_db"] < best[1].sympy["s11_worst_db"]:
            best = (trial, cold)
    bias, cold = best
    note("IBCG", f"{bias.ibcg_a * 1e6:.2f} uA",
         f"{bias.ibcg_a / BIAS_UNIT_A:.0f} mirror units, m_cg at {cold.parts.cg.current_a * 1e3:.2f} "
         f"mA, least worst S11 {cold.sympy['s11_worst_db']:.2f} dB at ff_cold")

    # loads: the best least share of the NF, S11 and gain aims at the extreme corners
    point = evaluate(core, bias, spec, "tt", folder)
    cg, cs = point.parts.cg, point.parts.cs
    best = None
    for units in (4, 5, 6, 7, 8):
        trial = revise(core, load_cg_units=units,
                       load_cs_units=max(1, round(units * cs.gm / (cg.gm + cg.gmb))))
        hot = evaluate(trial, bias, spec, "ss_hot", folder)
        cold = evaluate(trial, bias, spec, "ff_cold", folder)
        headroom = hot.ngspice["outp_v"] - hot.ngspice["in_v"]
        score = min((spec.nf_max_db - hot.sympy["nf_db"]) / NF_MARGIN_DB,
                    (spec.s11_max_db - cold.sympy["s11_worst_db"]) / S11_MARGIN_DB,
                    (hot.sympy["gain_diff_db"] - spec.gain_diff_min_db) / GAIN_MARGIN_DB)
        log(f"  CG load of {units} units: NF {hot.sympy['nf_db']:.2f} dB at ss_hot, worst S11 "
            f"{cold.sympy['s11_worst_db']:.2f} dB at ff_cold, m_cg {headroom:.2f} V")
        if headroom >= CG_HEADROOM_V and (best is None or score > best[1]):
            best = (trial, score, hot, headroom)
    if best is None:
        raise SizingError(f"no CG load leaves m_cg {CG_HEADROOM_V} V at ss_hot")
    core, score, hot, headroom = best
    note("load_cg_units", str(core.load_cg_units),
         f"{hot.parts.resistance['load_cg']:.0f} ohm at ss_hot, the best least share "
         f"{score:.2f} of the NF, S11 and gain margin aims, m_cg keeps {headroom:.2f} V")

    # CS current and CS load: the most current within the supply margin at
    # ff_cold, then gain balance at tt, again while the balance moves the
    # supply past its margin
    for fingers in (6, 8, 10, 12, 14, 16):
        core = revise(core, cs_replica_fingers=fingers)
        cold = evaluate(core, bias, spec, "ff_cold", folder)
        if cold.ngspice["idd_ma"] > spec.supply_max_ma - SUPPLY_MARGIN_MA:
            continue
        core, point = walk(core, "load_cs_units", core.load_cs_units, "gain_imb_db", bias, spec,
                           folder)
        cold = evaluate(core, bias, spec, "ff_cold", folder)
        if cold.ngspice["idd_ma"] <= spec.supply_max_ma - SUPPLY_MARGIN_MA:
            break
    else:
        raise SizingError("no CS replica keeps the supply margin")
    note("cs_replica_fingers", str(core.cs_replica_fingers),
         f"m_cs at {cold.parts.cs.current_a * 1e3:.2f} mA from 1:{core.cs_ratio:.1f} of the DAC's "
         f"150 uA, supply {cold.ngspice['idd_ma']:.2f} mA at ff_cold")
    note("load_cs_units", str(core.load_cs_units),
         f"{point.parts.resistance['load_cs']:.0f} ohm, gain imbalance "
         f"{point.sympy['gain_imb_db']:.2f} dB at tt at the DAC's 1000b")

    # phase compensation on OUTN, from the phase moved by one unit
    unit_f = point.parts.capacitance["compensation"] / core.compensation_units
    per_unit = phase_per_farad(point, spec) * unit_f
    guess = max(1, core.compensation_units - round(signed_imbalance(point)[1] / per_unit))
    core, point = walk(core, "compensation_units", guess, "phase_imb_deg", bias, spec, folder)
    note("compensation_units", str(core.compensation_units),
         f"{point.parts.capacitance['compensation'] * 1e15:.0f} fF on OUTN, phase imbalance "
         f"{point.sympy['phase_imb_deg']:.2f} deg at tt")

    # coupling and decoupling against the gate capacitance
    note("coupling_units", str(core.coupling_units),
         f"{point.parts.capacitance['coupling'] * 1e12:.2f} pF, "
         f"{point.parts.capacitance['coupling'] / point.parts.cs.capacitance[0, 0]:.1f} times the "
         "m_cs gate, so the gate takes over nine tenths of IN")
    note("decoupling_units", str(core.decoupling_units),
         f"{point.parts.capacitance['decoupling'] * 1e12:.2f} pF, "
         f"{point.parts.capacitance['decoupling'] / point.parts.cg.capacitance[0, 0]:.1f} times the "
         "m_cg gate, so the gate moves by under 5 % of IN")
    return core, bias, choices


def walk(core: lna.Core, name: str, start: int, figure: str, bias: Bias, spec: Specification,
         folder: Path, steps: int = 12) -> tuple[lna.Core, Point]:
    """Step a whole-unit size from start while the tt figure falls."""
    seen = {}

    def at(units: int) -> Point:
        if units not in seen:
            seen[units] = evaluate(revise(core, **{name: units}), bias, spec, "tt", folder)
        return seen[units]

    units = max(1, start)
    for _ in range(steps):
        here = at(units).sympy[figure]
        better = [step for step in (-1, 1) if units + step >= 1
                  and at(units + step).sympy[figure] < here]
        if not better:
            return revise(core, **{name: units}), at(units)
        units += min(better, key=lambda step: at(units + step).sympy[figure])
    raise SizingError(f"{name} found no least {figure} in {steps} steps from {start}")


# ----------------------------------------------------------------------
# Feasibility and margins
# ----------------------------------------------------------------------

ROWS = ("gain_diff", "nf", "s11", "supply")


def margins(point: Point, spec: Specification, source: str) -> dict[str, float]:
    """Distance of each binding row from its limit, positive when met."""
    if source == "sympy":
        found = point.sympy
        values = {"gain_diff": found["gain_diff_db"], "nf": found["nf_db"],
                  "s11": found["s11_worst_db"], "supply": point.ngspice["idd_ma"]}
    elif source == "ngspice":
        found = point.ngspice
        values = {"gain_diff": found["gain_diff_fop_db"], "nf": found["nf_fop_db"],
                  "s11": found["s11_worst_db"], "supply": found["idd_ma"]}
    else:
        raise SizingError(f"unknown source '{source}'")
    return {"gain_diff": values["gain_diff"] - spec.gain_diff_min_db,
            "nf": spec.nf_max_db - values["nf"], "s11": spec.s11_max_db - values["s11"],
            "supply": spec.supply_max_ma - values["supply"]} | {f"{row}_value": values[row]
                                                              for row in ROWS}


def least_margin(table: dict[str, dict[str, float]], row: str) -> tuple[str, float]:
    """The corner where a row has the least margin."""
    if not table:
        raise SizingError("no corner to judge")
    corner = min(table, key=lambda name: table[name][row])
    return corner, table[corner][row]


AIMS = {"gain_diff": GAIN_MARGIN_DB, "nf": NF_MARGIN_DB, "s11": S11_MARGIN_DB, "supply": SUPPLY_MARGIN_MA}


# ----------------------------------------------------------------------
# Trim and DAC reach
# ----------------------------------------------------------------------

def phase_per_farad(point: Point, spec: Specification) -> float:
    """Change of the signed phase imbalance for capacitance added on OUTN, deg/F."""
    step = 1e-15
    loaded = Point(point.corner, point.ngspice, point.parts,
                   Model(point.parts, spec, point.model.gate_resistance_ohm,
                         {"Ccomp": 1 + step / point.parts.capacitance["compensation"]}),
                   point.sympy)
    return (signed_imbalance(loaded)[1] - signed_imbalance(point)[1]) / step


def spread(core: lna.Core, bias: Bias, spec: Specification, corner: str, samples: int,
           folder: Path) -> list[tuple[float, float]]:
    """Gain and phase imbalance of mismatch samples, from ngspice."""
    found = []
    for seed in range(1, samples + 1):
        result = core_run(core, bias, spec, corner, folder, seed)
        gain = result["gain_p_fop_db"] - result["gain_n_fop_db"]
        phase = measure.wrap_deg(result["phase_p_fop_deg"] - result["phase_n_fop_deg"] - 180.0)
        found.append((gain, phase))
    return found


MIM_FF_PER_UM2 = 2.0                # kit model, sw_cap_mim_ca
MIM_DELTA_UM = 0.15                 # kit model, sw_cap_mim_dw on each side
MIM_SIDE_MIN_UM = 2.0


def trim_unit_ff(step_ff: float, coff_ff: float, plate_ff: float) -> float:
    """Unit capacitance whose on-off step is step_ff behind a switch."""
    shunt = coff_ff + plate_ff
    # step = Cu - Cu*shunt/(Cu+shunt) = Cu^2/(Cu+shunt)
    return (step_ff + math.sqrt(step_ff ** 2 + 4 * step_ff * shunt)) / 2


# ----------------------------------------------------------------------
# Temperature at a fixed code
# ----------------------------------------------------------------------

DAC_CODES_A = [100e-6 + code * 6.25e-6 for code in range(16)]


def balanced_code(core: lna.Core, bias: Bias, spec: Specification, corner: str,
                  folder: Path) -> tuple[Bias, Point]:
    """The DAC code of least gain imbalance, searched around 1000b."""
    best = None
    for code in (6, 7, 8, 9, 10):
        trial = Bias(ibcg_a=bias.ibcg_a, ibcs_a=DAC_CODES_A[code])
        point = evaluate(core, trial, spec, corner, folder)
        if best is None or point.sympy["gain_imb_db"] < best[1].sympy["gain_imb_db"]:
            best = (trial, point)
    return best


def signed_imbalance(point: Point) -> tuple[float, float]:
    response = point.model.response(point.model.spec.fop)
    gain = 20 * math.log10(abs(response["gain_p"]) / abs(response["gain_n"]))
    phase = measure.wrap_deg(math.degrees(cmath.phase(response["gain_p"])
                                          - cmath.phase(response["gain_n"])) - 180.0)
    return gain, phase


def drift(core: lna.Core, bias: Bias, spec: Specification, folder: Path) -> dict[str, dict]:
    found = {}
    for process, temp_c in (("ss", 125.0), ("ff", -40.0)):
        code, room = balanced_code(core, bias, spec, f"{process}@27", folder)
        far = evaluate(core, code, spec, f"{process}@{temp_c:g}", folder)
        gain_room, phase_room = signed_imbalance(room)
        gain_far, phase_far = signed_imbalance(far)
        found[process] = {"temp_c": temp_c, "code_a": code.ibcs_a,
                          "gain_db": gain_far - gain_room, "phase_deg": phase_far - phase_room}
    return found


# ----------------------------------------------------------------------
# Sign-off figures of the primitives
# ----------------------------------------------------------------------

PRIMITIVES_RUN = build.ROOT / "build" / "signoff" / "primitives" / "report.json"


def primitive_figures(path: Path = PRIMITIVES_RUN) -> dict[str, float]:
    """Rg (its worst corner), trim Coff and bottom plate (at tt) from the primitives run."""
    try:
        found = json.loads(path.read_text())["figures"]
        return {"rg_ohm": float(found["spec.nfet_rf_short_rg"]),
                "coff_ff": float(found["spec.switch_trim_coff"]),
                "plate_ff": float(found["spec.mim_trim_bottom"])}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SizingError(f"no primitives sign-off figures in {path}: {error}; "
                          "run signoff run signoff/primitives.toml first") from error


# ----------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------

@dataclass
class Report:
    spec: Specification
    core: lna.Core
    bias: Bias
    choices: list[Choice]
    forms: dict[str, str]
    table: dict[str, dict[str, dict[str, float]]]
    shares: dict[str, dict[str, float]]
    budget: dict[str, dict[str, float]]
    trim: dict[str, float]
    dac: dict[str, float]
    drift: dict[str, dict]
    primitives: dict[str, float]

    @property
    def least(self) -> list[tuple[str, str, float]]:
        judged = {corner: sources["ngspice"] for corner, sources in self.table.items()}
        return [(row, *least_margin(judged, row)) for row in ROWS]


def run(folder: Path, samples: int, log=print) -> Report:
    spec = specification()
    found = primitive_figures()
    forms = {name: sympy.sstr(expression) for name, expression in closed_forms().items()}
    for name, text in forms.items():
        log(f"{name:<16} {text}")

    log("\nchoices")
    core, bias, choices = choose(spec, folder, log)

    # feasibility at the three corners, gate resistance of the extracted body
    table, shares, points = {}, {}, {}
    for corner in CORNERS:
        point = evaluate(core, bias, spec, corner, folder, found["rg_ohm"])
        points[corner] = point
        table[corner] = {"sympy": margins(point, spec, "sympy"),
                         "ngspice": margins(point, spec, "ngspice")}
        shares[corner] = point.model.noise(spec.fop).shares
    budget = sink_budget(points["ss_hot"], spec, folder)

    # trim reach from corners and mismatch
    imbalances = [signed_imbalance(point) for point in points.values()]
    for corner in ("ss_hot", "ff_cold"):
        imbalances += spread(core, bias, spec, corner, samples, folder)
    worst_phase = max(abs(phase) for _, phase in imbalances)
    worst_gain = max(abs(gain) for gain, _ in imbalances)
    per_farad = abs(phase_per_farad(points["tt"], spec))
    step_deg = worst_phase / 3
    step_ff = step_deg / per_farad * 1e15
    trim = {"worst_phase_deg": worst_phase, "deg_per_ff": per_farad * 1e-15, "step_deg": step_deg,
            "step_ff": step_ff, "unit_ff": trim_unit_ff(step_ff, found["coff_ff"], found["plate_ff"]),
            "samples": samples}
    dac = {"worst_gain_db": worst_gain,
           "reach_low": DAC_CODES_A[0] / IBCS_NOMINAL_A, "reach_high": DAC_CODES_A[-1] / IBCS_NOMINAL_A}
    side_um = math.sqrt(trim["unit_ff"] / MIM_FF_PER_UM2) - MIM_DELTA_UM
    trim["side_um"] = max(MIM_SIDE_MIN_UM, round(side_um * 20) / 20)
    choices.append(Choice(
        "DAC", "16 + 1, 2, 4, 8",
        f"fixed group and LSB of the signed-off DAC, {100 * dac['reach_low']:.0f} to "
        f"{100 * dac['reach_high']:.0f} % of 1000b, against a worst gain imbalance of "
        f"{worst_gain:.2f} dB before trim"))
    choices.append(Choice(
        "trim unit", f"{trim['side_um']:.2f} um",
        f"{trim['unit_ff']:.1f} fF for a step of {trim['step_deg']:.2f} deg, a third of the worst "
        f"phase imbalance {worst_phase:.2f} deg over corners and {samples} mismatch samples"))
    log(f"{'DAC':<20} {choices[-2].value:<12} {choices[-2].reason}")
    log(f"{'trim unit':<20} {choices[-1].value:<12} {choices[-1].reason}")
    temperature = drift(core, bias, spec, folder)
    return Report(spec, core, bias, choices, forms, table, shares, budget, trim, dac, temperature,
                  found)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m yanbal.sizing")
    parser.add_argument("--folder", type=Path, default=build.ROOT / "build" / "sizing")
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--doc", type=Path)
    options = parser.parse_args(argv)
    report = run(options.folder, options.samples)

    print("\nfeasibility, margin to the limit (sympy / ngspice)")
    for corner, sources in report.table.items():
        cells = [f"{row} {sources['sympy'][row]:+.2f}/{sources['ngspice'][row]:+.2f}" for row in ROWS]
        print(f"{corner:<8} " + "  ".join(cells))
    for row, corner, margin in report.least:
        verdict = "reaches" if margin >= AIMS[row] else "falls short of"
        print(f"{row:<10} least margin {margin:+.2f} at {corner}, {verdict} the aim of {AIMS[row]:g}")
    print(f"\ntrim: {report.trim}")
    print(f"dac: {report.dac}")
    print(f"drift: {report.drift}")
    if options.doc:
        options.doc.write_text(spice.render("sizing.rst.j2", report=report, rows=ROWS, aims=AIMS))
        print(options.doc)
    return 0


if __name__ == "__main__":
    sys.exit(main())
