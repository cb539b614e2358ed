# ----------------------------------------------------------------------
# runs.py                   runs of the core on extracted parts
# ----------------------------------------------------------------------

from __future__ import annotations

import concurrent.futures
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy

from yanbal import build, inventory, lna, measure, spice
from yanbal.primitives import mim, nfet
from yanbal.sizing.model import (BOLTZMANN, CAPACITORS, LOW_HZ, RESISTORS, TERMINALS, Device,
                                 Model, Parts, Passive, SizingError, Specification,
                                 WIRING_IN_F)


# ----------------------------------------------------------------------
# Bias chain
# ----------------------------------------------------------------------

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
                cwire_f=WIRING_IN_F, cload=spec.cload, fmin=spec.fmin, fmax=spec.fmax,
                points=len(spec.sweep),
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
                rsrc=spec.rsrc, cwire_f=WIRING_IN_F, cload=spec.cload, fop=spec.fop)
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
                ibcg_a=bias.ibcg_a, ibcs_a=bias.ibcs_a, rsrc=spec.rsrc, cwire_f=WIRING_IN_F,
                cload=spec.cload, fop=spec.fop)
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
# Reading a balance table
# ----------------------------------------------------------------------
# A code may leave BAND_DB of signed gain imbalance, so each table gives
# the currents within that band about its zero, the slope there, and the
# current where the CS gain stops rising.

BAND_DB = 0.1


def band(currents_a: list[float], gain_imb_db: list[float],
         within_db: float = BAND_DB) -> tuple[float, float]:
    """Least and most current about the first zero where the gain imbalance stays within_db."""
    if not math.isfinite(within_db) or within_db <= 0:
        raise SizingError(f"a band of {within_db} dB is no band")
    index, current, _ = crossing(currents_a, gain_imb_db, [0.0] * len(gain_imb_db))
    below = list(range(index, -1, -1))
    above = list(range(index + 1, len(currents_a)))

    def edge(steps: list[int], end: float) -> float:
        last_a, last_db = current, 0.0
        for step in steps:
            value_a, value_db = currents_a[step], abs(gain_imb_db[step])
            if value_db >= within_db:
                share = (within_db - last_db) / (value_db - last_db)
                low, high = math.log(last_a), math.log(value_a)
                return math.exp(low + share * (high - low))
            last_a, last_db = value_a, value_db
        return end

    low = edge(below, currents_a[0])
    high = edge(above, currents_a[-1])
    return min(low, current), max(high, current)


def balance_slope(currents_a: list[float], gain_imb_db: list[float]) -> float:
    """Change of the signed gain imbalance per ampere on the step that holds its first zero."""
    if len(currents_a) < 2:
        raise SizingError("a balance table of one current has no slope")
    index, _, _ = crossing(currents_a, gain_imb_db, [0.0] * len(gain_imb_db))
    index = min(index, len(currents_a) - 2)
    return ((gain_imb_db[index + 1] - gain_imb_db[index])
            / (currents_a[index + 1] - currents_a[index]))


def gain_peak(currents_a: list[float], gain_imb_db: list[float]) -> float | None:
    """Current past the zero where the CS gain stops rising, None if the table never shows it.

    The gain imbalance turns back where the CS gain peaks. The peak is
    the vertex of a parabola in log current through the table's turning
    point and its neighbours.
    """
    index, _, _ = crossing(currents_a, gain_imb_db, [0.0] * len(gain_imb_db))
    if len(currents_a) < 3:
        return None
    sense = math.copysign(1.0, balance_slope(currents_a, gain_imb_db))
    for step in range(max(index + 1, 1), len(currents_a) - 1):
        if (gain_imb_db[step + 1] - gain_imb_db[step]) * sense > 0:
            continue
        points = [(math.log(currents_a[at]), gain_imb_db[at]) for at in (step - 1, step, step + 1)]
        (u1, g1), (u2, g2), (u3, g3) = points
        bend = (u2 - u1) * (g2 - g3) - (u2 - u3) * (g2 - g1)
        if bend == 0:
            return currents_a[step]
        vertex = u2 - ((u2 - u1) ** 2 * (g2 - g3) - (u2 - u3) ** 2 * (g2 - g1)) / (2 * bend)
        return math.exp(min(max(vertex, u1), u3))
    return None


# ----------------------------------------------------------------------
# Parts at the core's bias
# ----------------------------------------------------------------------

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


# ----------------------------------------------------------------------
# Spread from mismatch at 27 C
# ----------------------------------------------------------------------
# The DAC code and the trim are set once at room temperature, so the
# spread that they must cover is that of the extreme processes, with
# their resistors and capacitors, at 27 C. The crossings' samples at
# 27 C widen the range that both must reach, while the default codes sit
# at the median of the short form's samples, where calibration runs
# under mismatch.

SPREAD_CORNERS   = ("ss_hot@27", "ff_cold@27")
CROSSING_CORNERS = ("ss_hot_rcl@27", "ff_hot_rch@27")
HOLD_V           = 0.75             # replica gate, the DAC's output


@dataclass(frozen=True)
class Need:
    """Nominal DAC currents that bring one sample within BAND_DB of balance."""
    low_a: float
    balance_a: float
    high_a: float
    db_per_a: float | None = None       # signed gain imbalance per DAC ampere at balance
    peak_a: float | None = None         # where the CS gain stops rising

    def __post_init__(self):
        currents = {"low_a": self.low_a, "balance_a": self.balance_a, "high_a": self.high_a}
        for name, value in currents.items():
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise SizingError(f"a need's {name} of {value} is not a current")
        if not self.low_a <= self.balance_a <= self.high_a:
            raise SizingError(f"a need's balance of {self.balance_a * 1e6:.2f} uA lies outside "
                              f"{self.low_a * 1e6:.2f} to {self.high_a * 1e6:.2f} uA")
        if self.db_per_a is not None and not math.isfinite(self.db_per_a):
            raise SizingError(f"a need's slope of {self.db_per_a} dB/A is not a number")
        if self.peak_a is not None and (not math.isfinite(self.peak_a) or self.peak_a <= 0):
            raise SizingError(f"a need's gain peak of {self.peak_a} A is not a current")


@dataclass(frozen=True)
class Sample:
    corner: str
    seed: int
    ibcs_a: float                   # balancing IBCS, core mismatch only
    phase_deg: float                # signed, at that IBCS
    chain: float                    # the chain's 1000b current over its nominal
    currents_a: tuple[float, ...] = ()  # the balance table
    gain_imb_db: tuple[float, ...] = ()

    @property
    def needed_a(self) -> float:
        """The nominal DAC current that balances this sample with its chain."""
        return self.ibcs_a / self.chain

    @property
    def need(self) -> Need:
        """The nominal DAC currents within BAND_DB of balance, from the balance table."""
        if not math.isfinite(self.chain) or self.chain <= 0:
            raise SizingError(f"{self.corner} seed {self.seed}: a chain of {self.chain} "
                              "is no current ratio")
        currents, gains = list(self.currents_a), list(self.gain_imb_db)
        try:
            low, high = band(currents, gains)
            peak = gain_peak(currents, gains)
            slope = balance_slope(currents, gains)
        except SizingError as error:
            raise SizingError(f"{self.corner} seed {self.seed}: {error}") from error
        low, high = min(low, self.ibcs_a), max(high, self.ibcs_a)
        return Need(low / self.chain, self.needed_a, high / self.chain, slope * self.chain,
                    None if peak is None else peak / self.chain)


def chain_cells() -> list:
    return [inventory.MIRRORS["mirror_turn"], inventory.MIRRORS["mirror_dac"],
            inventory.GATE_SWITCHES["gate_switch"]]


def chain_gain(corner: str, seed: int, folder: Path) -> float:
    """The 1000b current of the signed-off bias chain over its nominal, one sample."""
    cells = chain_cells()
    turn, dac, switch = cells
    parts = build.extract(cells, folder / "chain_cells")
    groups = [name.lower() for name, _ in inventory.DAC.groups]
    bits = [name for name, _ in inventory.DAC.bits]
    code = {name: (lna.DEFAULT_DAC_CODE >> bit) & 1 for bit, name in enumerate(bits)}
    text = deck("sizing_chain.sp.j2", corner, "\n".join(parts.values()), seed,
                title="sizing chain", turn=turn.cell, dac=dac.cell, switch=switch.cell,
                groups=groups, gated=[(name.lower(), code[name]) for name in inventory.DAC.gated],
                hold_v=HOLD_V)
    found = spice.parse(spice.run(text, folder / f"chain_{run_name(corner, seed)}", "chain"),
                        [f"{group}_a" for group in groups])
    units = dict(inventory.DAC.groups)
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
    return Sample(corner, seed, found.ibcs_a, found.phase_deg, chain, found.currents_a,
                  found.gain_imb_db)


def spread(item: Candidate, spec: Specification, folder: Path, samples: int,
           workers: int) -> list[Sample]:
    views(item.core, folder)
    build.extract(chain_cells(), folder / "spread" / "chain_cells")
    tasks = [(item, spec, corner, seed, folder) for corner in SPREAD_CORNERS + CROSSING_CORNERS
             for seed in range(1, samples + 1)]
    return settled(pooled(sample, tasks, workers), "mismatch samples")


# ----------------------------------------------------------------------
# Supply of each sample at its code
# ----------------------------------------------------------------------
# The code that balances a sample at 27 C is held at the corner's own
# temperature, and the sample's chain scales the DAC's nominal current.
# The CG current stays ideal.

@dataclass(frozen=True)
class SampleSupply:
    corner: str
    seed: int
    code: int
    supply_ma: float


def sample_supply(task: tuple[Candidate, Specification, Dac, Sample, Path]) -> SampleSupply | str:
    item, spec, dac, entry, folder = task
    corner = entry.corner.split("@")[0]
    code = dac.code_for(entry.needed_a)
    parts = views(item.core, folder)
    where = folder / "supply" / f"{corner}_seed{entry.seed}"
    try:
        found = core_run(item.core, Bias(item.ibcg_a, entry.chain * dac.current_a(code)), spec,
                         corner, where, parts, entry.seed)
    except (SizingError, spice.SpiceError) as error:
        return f"{corner} seed {entry.seed}: {error}"
    return SampleSupply(corner, entry.seed, code, found["supply_ma"])


def sample_supplies(item: Candidate, spec: Specification, dac: Dac, samples: list[Sample],
                    folder: Path, workers: int) -> list[SampleSupply]:
    views(item.core, folder)
    tasks = [(item, spec, dac, entry, folder) for entry in samples]
    return settled(pooled(sample_supply, tasks, workers), "sample supplies")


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
# Trim bank of the block
# ----------------------------------------------------------------------
# The drawn bank with its switch cells, at one code, as the capacitance
# that it puts on its output at fop.

BANK_OUT_V = 1.2                    # output bias, about VDD less the load's drop


def bank_ff(side_um: float, code: int, spec: Specification, folder: Path,
            corner: str = "tt") -> float:
    """The drawn bank of units of side_um with its switch cells at a code, fF at fop."""
    parts = lna.Lna(trim_side_um=side_um).parts()
    cells = [parts["trim"], parts["trim_switch"]]
    extracted = build.extract(cells, folder / "cells")
    text = deck("sizing_bank.sp.j2", corner, "\n".join(extracted[cell.cell] for cell in cells),
                title="sizing bank", bits=lna.TRIM_BITS, bank=parts["trim"].cell,
                on=[bit for bit in range(lna.TRIM_BITS) if code >> bit & 1],
                switch=parts["trim_switch"].cell, out_v=BANK_OUT_V, frequency=spec.fop)
    where = folder / "bank" / f"{run_name(corner, None)}_side{side_um:g}_code{code}"
    return spice.parse(spice.run(text, where, "bank"), ["bank_ff"])["bank_ff"]


SIDE_GRID_UM = 0.05
SIDE_MOST_UM = 6.0


def bank_step_ff(side_um: float, spec: Specification, folder: Path) -> float:
    """The drawn bank's mean step a code from 000b to 111b."""
    top = (1 << lna.TRIM_BITS) - 1
    return (bank_ff(side_um, top, spec, folder) - bank_ff(side_um, 0, spec, folder)) / top


def drawn_side(step_ff: float, spec: Specification, folder: Path) -> float:
    """The unit side on the grid whose drawn bank steps nearest step_ff, by bisection."""
    if not math.isfinite(step_ff) or step_ff <= 0:
        raise SizingError(f"a trim step of {step_ff} fF has no unit")
    low = round(mim.MIN_SIDE_UM / SIDE_GRID_UM)
    high = round(SIDE_MOST_UM / SIDE_GRID_UM)
    steps = {}

    def step(index: int) -> float:
        if index not in steps:
            steps[index] = bank_step_ff(index * SIDE_GRID_UM, spec, folder)
        return steps[index]

    if step(low) >= step_ff:
        return low * SIDE_GRID_UM
    if step(high) <= step_ff:
        raise SizingError(f"no unit of up to {SIDE_MOST_UM:g} um steps the bank by "
                          f"{step_ff:.1f} fF")
    while high - low > 1:
        middle = (low + high) // 2
        if step(middle) < step_ff:
            low = middle
        else:
            high = middle
    best = min((low, high), key=lambda index: abs(step(index) - step_ff))
    return round(best * SIDE_GRID_UM, 2)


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
# Model at a point
# ----------------------------------------------------------------------

def model_at(item: Candidate, point: Point, spec: Specification, folder: Path,
             where: Path) -> Model:
    """The model at a point, its parts from the cells of folder, its run in where."""
    parts = views(item.core, folder)
    found = characterise(item.core, point.ngspice, spec, point.corner, where, parts)
    return Model(found, spec, compensation_on=item.core.compensation_on,
                 coupling_flipped=item.core.coupling_flipped)
