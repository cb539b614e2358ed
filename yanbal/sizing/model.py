# ----------------------------------------------------------------------
# model.py                  sympy nodal model of the core
# ----------------------------------------------------------------------

import cmath
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy
import sympy

from yanbal import measure, spice

BOLTZMANN = 1.380649e-23
SOURCE_K = 290.0
LIMITS = spice.SHORT_FORM
TERMINALS = ("g", "d", "s")
WIRING_IN_F = 12e-15                # top-level wiring budget on IN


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


def ends(compensation_on: str,
         coupling_flipped: bool = False) -> dict[str, tuple[str | None, str | None]]:
    """The nodes at ends A and B of every passive part, None for ac ground."""
    return {"load_cg": (None, "OUTP"), "load_cs": (None, "OUTN"), "sink": ("IN", None),
            "bias_cs": (None, "GCS"), "bias_cg": (None, "GCG"),
            "coupling": ("GCS", "IN") if coupling_flipped else ("IN", "GCS"),
            "decoupling": ("GCG", None), "compensation": (compensation_on, None)}


def terminals(cascode: bool) -> dict[str, dict[str, str | None]]:
    """Gate, drain and source node of every device."""
    found = {"cg": {"g": "GCG", "d": "OUTP", "s": "IN"},
             "cs": {"g": "GCS", "d": "CSD" if cascode else "OUTN", "s": None}}
    if cascode:
        found["cascode"] = {"g": None, "d": "OUTN", "s": "CSD"}
    return found


def symbols(cascode: bool) -> dict[str, sympy.Symbol]:
    names = ["s", "Rs", "CL", "Cwire"]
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


def nodal_matrix(sym: dict, cascode: bool = False, compensation_on: str = "OUTN",
                 coupling_flipped: bool = False) -> sympy.Matrix:
    names = nodes(cascode)
    index = {name: position for position, name in enumerate(names)}
    index[None] = None
    matrix = sympy.zeros(len(names), len(names))
    s = sym["s"]

    # port, loads and the wiring on IN
    stamp(matrix, index["IN"], None, 1 / sym["Rs"])
    stamp(matrix, index["OUTP"], None, s * sym["CL"])
    stamp(matrix, index["OUTN"], None, s * sym["CL"])
    stamp(matrix, index["IN"], None, s * sym["Cwire"])

    # passive parts, series element and shunt at each end
    for part, (a, b) in ends(compensation_on, coupling_flipped).items():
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
                 compensation_on: str = "OUTN", coupling_flipped: bool = False):
        self.parts, self.spec = parts, spec
        self.cascode = "cascode" in parts.devices
        self.compensation_on = compensation_on
        self.coupling_flipped = coupling_flipped
        self.names = nodes(self.cascode)
        sym = symbols(self.cascode)
        self.values = self.numbers(scale or {})
        matrix = nodal_matrix(sym, self.cascode, compensation_on, coupling_flipped)
        matrix = matrix.subs({sym[name]: value for name, value in self.values.items()})
        self.matrix = sympy.lambdify(sym["s"], matrix, "numpy")

    def numbers(self, scale: dict[str, float]) -> dict[str, float]:
        parts = self.parts
        values = {"Rs": self.spec.rsrc, "CL": self.spec.cload, "Cwire": WIRING_IN_F}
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
        for name, (a, b) in ends(self.compensation_on, self.coupling_flipped).items():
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
    bare = Model(model.parts, spec, scale=scale, compensation_on=model.compensation_on,
                 coupling_flipped=model.coupling_flipped)
    rest = input_capacitance_f(bare, spec.fmax)
    shares = model.noise(spec.fop).shares
    cs = shares["m_cs"] + shares.get("cascode", 0.0)
    return {"cs_path_ff": (total - rest) * 1e15, "rest_ff": rest * 1e15, "cs_share": cs,
            "rest_share": sum(shares.values()) - cs, "gm_cs_ms": model.parts.cs.gm * 1e3}


# ----------------------------------------------------------------------
# Capacitance that S11 allows
# ----------------------------------------------------------------------

def capacitance_limit_f(spec: Specification, s11_db: float) -> float:
    """The most capacitance on IN that any input conductance can match to s11_db at fmax."""
    # With the conductance at its best, sqrt(G0^2 + B^2), the reflection
    # is r^2 = (t - 1) / (t + 1) where t = sqrt(G0^2 + B^2) / G0.
    if not math.isfinite(s11_db) or s11_db >= 0:
        raise SizingError(f"an S11 of {s11_db} dB is no match to aim for")
    r = 10 ** (s11_db / 20)
    susceptance = 2 * r / (1 - r * r) / spec.rsrc
    return susceptance / (2 * math.pi * spec.fmax)
