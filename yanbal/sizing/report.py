# ----------------------------------------------------------------------
# report.py                 DAC, trim, whole run and its report
# ----------------------------------------------------------------------

import argparse
import copy
import math
import os
import pickle
import statistics
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy
import sympy

from yanbal import build, lna, spice
from yanbal.sizing.model import (WIRING_IN_F, Model, SizingError, Specification,
                                 balance_figures, capacitance_limit_f, closed_forms, figures,
                                 specification)
from yanbal.sizing.runs import (BALANCE_HIGH_A, BALANCE_LOW_A, BAND_DB, BIAS_CHAIN_A,
                                CROSSING_CORNERS, SINK_LENGTH_UM, SINK_WIDTH_UM, SPREAD_CORNERS,
                                UNIT_A, Balance, Candidate, Held, Need, Sample, SampleSupply,
                                balance_slope, bank_ff, chain_cells, drawn_side, full_form,
                                hold_all, model_at, primitive_figures, sample_supplies, settled,
                                sink_budget, spread)
from yanbal.sizing.search import (AIM_CORNERS, AIMS, GAIN_MARGIN_DB, NF_MARGIN_DB, ROWS,
                                  S11_MARGIN_DB, SAMPLE_SUPPLY_MARGIN_MA, SCREEN_CORNER,
                                  SCREEN_CORNERS, SHORT_FORM, SUPPLY_MARGIN_MA, Judged,
                                  analyse_all, attempts, front, judge_all, least_margin, line,
                                  margins, ranked, search)


# ----------------------------------------------------------------------
# DAC and trim
# ----------------------------------------------------------------------

class RangeError(SizingError):
    """No DAC or trim meets the calibration range's rules on a spread."""


CODES             = 16
END_CODES         = 1               # spare codes at each end of a range
OFFSET_CODES      = 1               # default code to the median, at most
STEP_MIN_DB       = 0.1             # least gain imbalance a DAC step buys
LSB_MOST_UNITS    = 63
TRIM_CODES        = 8
TRIM_STEP_MIN_DEG = 0.1
TRIM_STEP_MAX_DEG = 2.0             # above the 1.5 deg step asked, residual within 1 deg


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

    def codes_within(self, need: Need) -> list[int]:
        """The codes from 1 to 14 whose current lies within a need."""
        first = max(END_CODES, math.ceil(self.reach(need.low_a) - 1e-9))
        last = min(CODES - 1 - END_CODES, math.floor(self.reach(need.high_a) + 1e-9))
        return list(range(first, last + 1))

    def below_peak(self, need: Need) -> bool:
        """Whether 1111b lies below the need's CS gain peak, or the peak is unknown."""
        return need.peak_a is None or self.current_a(CODES - 1) < need.peak_a

    def step_db(self, need: Need) -> float | None:
        """Gain imbalance that one LSB buys at the need's balance, None without a slope."""
        if need.db_per_a is None:
            return None
        return abs(need.db_per_a) * self.lsb_units * UNIT_A


def checked_needs(needs: list[Need]) -> list[Need]:
    if not needs:
        raise SizingError("no DAC need to cover")
    for need in needs:
        if not isinstance(need, Need):
            raise SizingError(f"{need!r} is no DAC need")
    return list(needs)


def median_current_a(needs: list[Need]) -> float:
    """The median of the balancing currents."""
    return statistics.median(need.balance_a for need in checked_needs(needs))


def choose_dac(needs: list[Need], median_a: float | None = None) -> Dac:
    """The least LSB whose codes 1 to 14 hold every need below its gain peak, 1000b at the median.

    An LSB whose step buys STEP_MIN_DB at every need with a slope is
    preferred; without one, the least LSB that holds every need. 1000b is
    placed nearest median_a, by default the median of the needs' balances,
    the lower fixed part on a tie.
    """
    needs = checked_needs(needs)
    if median_a is None:
        median_a = median_current_a(needs)
    if not math.isfinite(median_a) or median_a <= 0:
        raise SizingError(f"a median of {median_a} A is not a current")
    least_high = min(need.high_a for need in needs) / UNIT_A
    covering = None
    for lsb in range(1, LSB_MOST_UNITS + 1):
        fitting = [dac for dac in (Dac(fixed, lsb) for fixed in
                                   range(0, math.floor(least_high - END_CODES * lsb + 1e-9) + 1))
                   if all(dac.codes_within(need) and dac.below_peak(need) for need in needs)]
        if not fitting:
            continue
        # Round the distance, so that a float tie goes to the lower fixed part.
        best = min(fitting, key=lambda dac: (
            round(abs(dac.current_a(lna.DEFAULT_DAC_CODE) - median_a) / UNIT_A, 6),
            dac.fixed_units))
        steps = [best.step_db(need) for need in needs]
        if all(step is None or step >= STEP_MIN_DB - 1e-12 for step in steps):
            return best
        covering = covering or best
    if covering:
        return covering
    low = min(need.low_a for need in needs) / UNIT_A
    high = max(need.high_a for need in needs) / UNIT_A
    raise RangeError(f"no DAC of up to {LSB_MOST_UNITS}-unit steps holds every need at codes "
                     f"{END_CODES} to {CODES - 1 - END_CODES} below its gain peak, needs "
                     f"{low:.1f} to {high:.1f} units")


def dac_code_of(dac: Dac, need: Need) -> int:
    """The code within a need nearest its balance, else the code nearest its balance."""
    codes = dac.codes_within(need) or [dac.code_for(need.balance_a)]
    return min(codes, key=lambda code: (abs(dac.current_a(code) - need.balance_a), code))


def dac_summary(dac: Dac, needs: list[Need], median_a: float) -> dict:
    """Codes, steps and gain peaks of the needs on a DAC, for the report."""
    needs = checked_needs(needs)
    codes = [dac_code_of(dac, need) for need in needs]
    steps = [step for step in (dac.step_db(need) for need in needs) if step is not None]
    peaks = [need.peak_a for need in needs if need.peak_a is not None]
    return {"band_low_a": min(need.low_a for need in needs),
            "band_high_a": max(need.high_a for need in needs),
            "balance_low_a": min(need.balance_a for need in needs),
            "balance_high_a": max(need.balance_a for need in needs),
            "code_low": min(codes), "code_high": max(codes),
            "held": sum(bool(dac.codes_within(need)) for need in needs),
            "median_code": dac.reach(median_a),
            "step_low_db": min(steps) if steps else None,
            "step_high_db": max(steps) if steps else None,
            "peak_low_a": min(peaks) if peaks else None,
            "peaks": len(peaks), "count": len(needs)}


@dataclass(frozen=True)
class Trim:
    step_deg: float
    step_ff: float
    unit_ff: float
    side_um: float
    fixed_ff: float                 # beside the bank, negative on the other output
    at_default_ff: float            # fixed and the bank at 100b, as plain capacitance
    output: str
    least_code: float               # unrounded codes of the phases
    most_code: float
    median_code: float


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


def median_phase_deg(phases_deg: list[float]) -> float:
    if not phases_deg or any(not math.isfinite(value) for value in phases_deg):
        raise SizingError("no usable phase imbalance to take the median of")
    return statistics.median(phases_deg)


def choose_trim(phases_deg: list[float], deg_per_ff: float, present_ff: float, coff_ff: float,
                plate_ff: float, output: str, median_deg: float | None = None) -> Trim:
    """The least unit whose codes 1 to 6 reach every phase, 100b nearest the median phase.

    deg_per_ff is the change of the signed phase imbalance for capacitance
    added on output, and present_ff the compensation on it while the
    phases were taken. 100b lies within one code of median_deg, by
    default the median of the phases, and the step grows until it does.
    """
    if not phases_deg or any(not math.isfinite(value) for value in phases_deg):
        raise SizingError("no usable phase imbalance to cover")
    if not math.isfinite(deg_per_ff) or deg_per_ff == 0:
        raise SizingError(f"the phase does not move with capacitance on {output}")
    for name, value in (("coff_ff", coff_ff), ("plate_ff", plate_ff), ("present_ff", present_ff)):
        if not math.isfinite(value) or value < 0:
            raise SizingError(f"{name} {value} is not a capacitance")
    if median_deg is None:
        median_deg = median_phase_deg(phases_deg)
    if not math.isfinite(median_deg):
        raise SizingError(f"a median phase of {median_deg} is not a number")

    # balancing capacitance of each phase
    balancing_ff = [present_ff - phase / deg_per_ff for phase in phases_deg]
    low_ff, high_ff = min(balancing_ff), max(balancing_ff)
    median_ff = present_ff - median_deg / deg_per_ff
    first, last = END_CODES, TRIM_CODES - 1 - END_CODES
    default = lna.DEFAULT_TRIM_CODE

    # least step for the ends and the median
    step_ff = max((high_ff - low_ff) / (last - first),
                  (high_ff - median_ff) / (last - default + OFFSET_CODES),
                  (median_ff - low_ff) / (default + OFFSET_CODES - first),
                  TRIM_STEP_MIN_DEG / abs(deg_per_ff))
    step_deg = step_ff * abs(deg_per_ff)
    if step_deg > TRIM_STEP_MAX_DEG:
        raise RangeError(f"phases over {high_ff - low_ff:.1f} fF of capacitance need a step of "
                         f"{step_deg:.2f} deg, over {TRIM_STEP_MAX_DEG:g}")

    # fixed part, 100b nearest the median
    # A negative fixed part sits on the other output.
    least_ff = max(high_ff - last * step_ff, median_ff - (default + OFFSET_CODES) * step_ff)
    most_ff = min(low_ff - first * step_ff, median_ff - (default - OFFSET_CODES) * step_ff)
    fixed_ff = min(max(median_ff - default * step_ff, least_ff), most_ff)
    unit_ff = trim_unit_ff(step_ff, coff_ff, plate_ff)
    default_ff = fixed_ff + default * step_ff
    return Trim(step_deg, step_ff, unit_ff, unit_side_um(unit_ff), fixed_ff, default_ff, output,
                (low_ff - fixed_ff) / step_ff, (high_ff - fixed_ff) / step_ff,
                (median_ff - fixed_ff) / step_ff)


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
# Phase compensation
# ----------------------------------------------------------------------

COMPENSATION_UNIT_SIDE_UM = 2.0


def compensation_unit_ff() -> float:
    """One 2 um compensation unit at nominal capacitance."""
    side = COMPENSATION_UNIT_SIDE_UM + 2 * MIM_DELTA_UM
    return MIM_FF_PER_UM2 * side * side


def block_fixed_units(final: Candidate, bank_at_default_ff: float) -> int:
    """Fixed 2 um units beside the drawn bank at 100b that make up the sized core's compensation."""
    # The block needs at least one unit, since its core draws the array.
    core_ff = final.core.compensation_units * compensation_unit_ff()
    return max(1, round((core_ff - bank_at_default_ff) / compensation_unit_ff()))


def place_trim(item: Candidate, model: Model, phases_deg: list[float],
               found: dict[str, float], median_deg: float | None = None) -> tuple[Trim, Candidate]:
    """The bank on the output that leads at the median without compensation, the core at 100b."""
    core = item.core
    if median_deg is None:
        median_deg = median_phase_deg(phases_deg)
    present_ff = core.compensation_units * compensation_unit_ff()
    slopes = {output: phase_per_farad(model, output) * 1e-15 for output in lna.OUTPUTS}
    bare = [phase - slopes[core.compensation_on] * present_ff for phase in phases_deg]
    median = median_deg - slopes[core.compensation_on] * present_ff
    output = "OUTP" if median > 0 else "OUTN"
    trim = choose_trim(bare, slopes[output], 0.0, found["coff_ff"], found["plate_ff"], output,
                       median)

    # the compensation at 100b as one array
    units = round(trim.at_default_ff / compensation_unit_ff())
    if units < 1:
        raise RangeError(f"the bank at 100b on {output} needs {trim.at_default_ff:.1f} fF, "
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
    bank_side_um: float                 # drawn unit of the trim's step
    bank_ff: float                      # drawn bank at 100b, tt

    @property
    def short_table(self) -> dict[str, dict[str, float]]:
        return self.choice.table

    @property
    def held_table(self) -> dict[str, dict[str, float]]:
        return {corner: margins(entry.far.ngspice, self.spec) for corner, entry in self.held.items()}

    def least(self, table: dict[str, dict[str, float]]) -> list[tuple[str, str, float]]:
        return [(row, *least_margin(table, row)) for row in ROWS]

    @property
    def short_form_samples(self) -> list[Sample]:
        return [entry for entry in self.choice.samples if entry.corner in SPREAD_CORNERS]


# ----------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------

def run(folder: Path, samples: int, workers: int, log=print) -> Report:
    spec = specification()
    found = primitive_figures()
    forms = {name: sympy.sstr(expression) for name, expression in closed_forms().items()}

    # candidates
    log(f"candidates at {' and '.join(SCREEN_CORNERS)}, least margin of each row")
    screened, finals = search(spec, folder, workers, log)
    edge = judge_all([item.candidate for item in front(screened)], spec, AIM_CORNERS, folder,
                     workers, settling=False)

    # recorded attempts
    tried = attempts(ranked(finals)[0].candidate)
    judged = judge_all([item for group in tried.values() for item in group], spec, AIM_CORNERS,
                       folder, workers)
    by_name = {item.candidate.name: item for item in judged}
    recorded = {aim: [by_name[item.name] for item in group] for aim, group in tried.items()}
    log("\nrecorded attempts")
    for aim, group in recorded.items():
        for item in group:
            log(f"{aim:<9} {line(item)}")

    # choice, the finalists in turn until one keeps the gain and supply aims
    # A finalist whose spread no DAC or trim can hold gives way to the next.
    choices, refusals = [], []
    for chosen in [item for item in ranked(finals) if item.within][:CHOICE_TRIES]:
        log(f"\nfinalist {chosen.candidate.name}: spread of {samples} samples at "
            f"{', '.join(SPREAD_CORNERS + CROSSING_CORNERS)}")
        try:
            choice = settle_choice(chosen, spec, folder, samples, workers, found)
        except RangeError as error:
            refusals.append(f"{chosen.candidate.name}: {error}")
            log(f"no DAC and trim: {error}")
            continue
        choices.append(choice)
        log(f"DAC {choice.dac}, trim {choice.trim}, {choice.verdict}")
        if choice.kept:
            break
    if not choices:
        raise SizingError("no finalist keeps the gain and supply aims at the aim corners"
                          + "".join(f"; {reason}" for reason in refusals))
    choice = next((entry for entry in choices if entry.kept), choices[0])

    # analysis of the trade
    log(f"\nanalysis of the finalists, the trade and the attempts at {SCREEN_CORNER}")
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
    side = drawn_side(choice.trim.step_ff, spec, folder)
    bank = bank_ff(side, lna.DEFAULT_TRIM_CODE, spec, folder)
    return Report(spec, forms, screened, finals, edge, recorded, choices, choice, held, models,
                  shares, found, workers, analysis, budget, chain, side, bank)


CHOICE_TRIES = 3


@dataclass
class Choice:
    chosen: Judged
    samples: list[Sample]
    dac: Dac
    trim: Trim
    final: Candidate
    short: dict[str, Held]
    supplies: list[SampleSupply]

    @property
    def table(self) -> dict[str, dict[str, float]]:
        return {corner: margins(entry.far.ngspice, self.chosen.spec)
                for corner, entry in self.short.items()}

    @property
    def sample_margin_ma(self) -> float:
        """The least supply margin of the mismatch samples at their codes."""
        if not self.supplies:
            raise SizingError("no sample supply to judge")
        values = [entry.supply_ma for entry in self.supplies]
        if any(not math.isfinite(value) for value in values):
            raise SizingError("a sample supply is not a number")
        return self.chosen.spec.supply_max_ma - max(values)

    @property
    def kept(self) -> bool:
        return (least_margin(self.table, "gain_diff")[1] >= GAIN_MARGIN_DB
                and least_margin(self.table, "supply")[1] >= SUPPLY_MARGIN_MA
                and self.sample_margin_ma >= SAMPLE_SUPPLY_MARGIN_MA)

    @property
    def verdict(self) -> str:
        cells = ", ".join(f"{row} {least_margin(self.table, row)[1]:+.2f}" for row in ROWS)
        return (f"{'keeps' if self.kept else 'misses'} the gain and supply aims: {cells}, "
                f"samples' supply {self.sample_margin_ma:+.2f}")


def settle_choice(chosen: Judged, spec: Specification, folder: Path, samples: int, workers: int,
                  found: dict[str, float]) -> Choice:
    """DAC and trim from the spread, the core at 100b at the aim corners, the samples' supply."""
    spread_found = spread(chosen.candidate, spec, folder, samples, workers)
    short_form = [entry for entry in spread_found if entry.corner in SPREAD_CORNERS]
    dac = choose_dac([entry.need for entry in spread_found],
                     median_current_a([entry.need for entry in short_form]))
    tt = model_at(chosen.candidate, chosen.points["tt"], spec, folder,
                  folder / "chosen" / chosen.candidate.name)
    trim, final = place_trim(chosen.candidate, tt, [entry.phase_deg for entry in spread_found],
                             found, median_phase_deg([entry.phase_deg for entry in short_form]))
    short = hold_all(final, spec, dac, list(AIM_CORNERS), False, folder, workers)
    supplies = sample_supplies(final, spec, dac, spread_found, folder, workers)
    return Choice(chosen, spread_found, dac, trim, final, short, supplies)


def gain_per_lsb_db(found: Balance, dac: Dac) -> float:
    """Change of the gain imbalance for one LSB, from the balance table at its zero."""
    return balance_slope(list(found.currents_a), list(found.gain_imb_db)) * dac.lsb_units * UNIT_A


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def couplings(screened: list[Judged]) -> list[dict]:
    """The best screened candidate of each coupling kind and sense."""
    found = {}
    for item in ranked([entry for entry in screened if not entry.error and entry.points]):
        core = item.candidate.core
        key = f"{core.coupling_kind}, {'C_BOTTOM' if core.coupling_flipped else 'C_TOP'} on IN"
        found.setdefault(key, {"coupling": key, "item": item})
    return list(found.values())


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
    for corner in SPREAD_CORNERS + CROSSING_CORNERS:
        chosen = [entry for entry in report.choice.samples if entry.corner == corner]
        needs = [entry.need for entry in chosen]
        rows[corner] = {"need_low": min(need.balance_a for need in needs),
                        "need_high": max(need.balance_a for need in needs),
                        "band_low": min(need.low_a for need in needs),
                        "band_high": max(need.high_a for need in needs),
                        "phase_low": min(entry.phase_deg for entry in chosen),
                        "phase_high": max(entry.phase_deg for entry in chosen),
                        "chain_low": min(entry.chain for entry in chosen),
                        "chain_high": max(entry.chain for entry in chosen)}
    phases = [entry.phase_deg for entry in report.choice.samples]
    short_form = report.short_form_samples
    dac = dac_summary(report.choice.dac, [entry.need for entry in report.choice.samples],
                      median_current_a([entry.need for entry in short_form]))
    other = [output for output in lna.OUTPUTS if output != report.choice.trim.output][0]
    supplies = {}
    for entry in report.choice.supplies:
        supplies.setdefault(entry.corner, []).append(entry)
    supply_rows = [(corner, {"low": min(entry.supply_ma for entry in group),
                             "high": max(entry.supply_ma for entry in group),
                             "codes": ", ".join(f"{code:04b}b" for code in
                                                sorted({entry.code for entry in group}))})
                   for corner, group in supplies.items()]
    table = report.short_table
    final = report.choice.final
    return spice.render(
        "sizing.rst.j2", report=report, rows=ROWS, aims=AIMS,
        wiring_ff=WIRING_IN_F * 1e15, short_form=SHORT_FORM,
        crossings=[corner for corner in AIM_CORNERS if corner not in SHORT_FORM],
        screen=SCREEN_CORNERS, nf_corner=SCREEN_CORNER,
        sample_supply_margin=SAMPLE_SUPPLY_MARGIN_MA, couplings=couplings(report.screened),
        least_short={row: least_margin(table, row)[1] for row in ROWS},
        core_compensation_ff=final.core.compensation_units * compensation_unit_ff(),
        bank_ff=report.bank_ff, fixed_units=block_fixed_units(final, report.bank_ff),
        unit_ff=compensation_unit_ff(), supply_rows=supply_rows,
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
        sink_width_um=SINK_WIDTH_UM, sink_length_um=SINK_LENGTH_UM, dac=dac, band_db=BAND_DB,
        step_min_db=STEP_MIN_DB, spread_corners=SPREAD_CORNERS,
        crossing_corners=CROSSING_CORNERS,
        samples_each=len(report.choice.samples) // len(SPREAD_CORNERS + CROSSING_CORNERS),
        short_phase_span=max(entry.phase_deg for entry in short_form)
        - min(entry.phase_deg for entry in short_form))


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

    print("\naim corners at the calibrated code, least margin of each row")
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

