# ----------------------------------------------------------------------
# dac.py                    CS bias DAC where its code is set
# ----------------------------------------------------------------------

import argparse
import math
import os
import re
import statistics
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from yanbal import build, calibrate, lna, sizing, spice
from yanbal.primitives import module_of, ring, switch

# ----------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------
# The code is set once at 27 C with the corner's process, resistors,
# capacitors and supply, and must also step at the cold corners. Each
# condition is a corner of the full form or of the crossings, at its
# own temperature or moved to 27 C.

CONDITIONS = (
    "tt",
    "ss_hot@27",
    "ff_cold@27",
    "sf_cold@27",
    "fs_cold@27",
    "tt_cold",
    "ss_cold",
    "ff_cold",
    "sf_cold",
    "fs_cold",
    "ss_hot_lv@27",
    "ff_hot_lv@27",
)
LEAST_STEP_LSB = 0.5                # every code step, in nominal LSBs
SPREAD_CORNER = "tt"
SPREAD_SAMPLES = 40

# The kit's sf section models a fast nfet_01v8 and a slow pfet_01v8,
# whatever its header says, and fs the reverse.
MODELLED = {"tt": "typical", "ss": "slow", "ff": "fast", "sf": "fast nfet and slow pfet",
            "fs": "slow nfet and fast pfet"}


class DacError(RuntimeError):
    pass


def about(name: str) -> str:
    """A condition in words: process, passives, temperature and supply."""
    chosen = spice.corner(name)
    passives = {"nom": "nominal", "high": "high", "low": "low"}[chosen.res]
    return (f"{chosen.process} ({MODELLED[chosen.process]}), {passives} R and C, "
            f"{chosen.temp_c:g} °C, {chosen.vdd:g} V")


# ----------------------------------------------------------------------
# Least step
# ----------------------------------------------------------------------

def least_step_lsb(currents_a: list[float], lsb_a: float) -> tuple[float, int]:
    """The least rise between neighbouring codes in LSBs, and the code it leads to."""
    if not isinstance(lsb_a, (int, float)) or not math.isfinite(lsb_a) or lsb_a <= 0:
        raise DacError(f"an LSB of {lsb_a!r} A is no step to judge against")
    codes = 1 << lna.DAC_BITS
    if len(currents_a) != codes:
        raise DacError(f"{len(currents_a)} currents, the DAC has {codes} codes")
    for code, value in enumerate(currents_a):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise DacError(f"code {code} holds {value!r}, not a current")
    steps = [(high - low) / lsb_a for low, high in zip(currents_a, currents_a[1:])]
    least = min(steps)
    return least, steps.index(least) + 1


@dataclass(frozen=True)
class Row:
    condition: str
    currents_a: tuple[float, ...]
    supply_ma: tuple[float, ...]
    least_lsb: float
    least_code: int
    drive_v: float = math.nan       # the switch's gate drive at the top code

    @property
    def met(self) -> bool:
        return self.least_lsb >= LEAST_STEP_LSB


# ----------------------------------------------------------------------
# Switchings
# ----------------------------------------------------------------------
# The block switches a bit at its gates. The DAC as it was before kept
# every bit's drains on a line of its own, switched onto the CS replica
# by NMOS switch cells of 2 x 4 um, one for each LSB, each with its
# source at the replica's gate. It is kept here to show what the gate
# switching mends.

EARLIER_SWITCH = switch.Switch(finger_width_um=4.0, length_um=0.15, fingers=2, dummies=1)
DRIVES = {"gate": "VDD less the mirror line", "drain": "VDD less the replica's gate"}


def earlier_dac(block: lna.Lna) -> ring.Ring:
    return ring.Ring(kind="ntap", inner=replace(block.dac, gated=()), tie="VDD", port="VDD")


def earlier_netlist(block: lna.Lna) -> str:
    """The block with the earlier DAC: drains switched by NMOS cells, one for each LSB."""
    text = lna.netlist(block)
    dac = earlier_dac(block)
    bits = [f"DAC_BIT{bit}" for bit in range(lna.DAC_BITS)]
    lines = [f"XDAC VDD PMOS_REF IBCS {' '.join(bits)} IBCG {dac.cell}"]
    for bit in range(lna.DAC_BITS):
        lines += [f"XSDAC{bit}_{index + 1} DAC_BIT{bit} IBCS DAC{bit} VSS {EARLIER_SWITCH.cell}"
                  for index in range(2 ** bit)]
    text, found = re.subn(r"^XDAC .*\n(?:.*\n)*?(?:XGDAC\d+ .*\n)+", "\n".join(lines) + "\n", text,
                          count=1, flags=re.MULTILINE)
    if found != 1:
        raise DacError("the block's netlist holds no DAC with gate switches to replace")
    return "\n".join([text, ring.netlist(dac), switch.netlist(EARLIER_SWITCH)])


def drawn_area_um2(item) -> float:
    """Bounding box of the drawn boxes of a cell, without Magic."""
    if isinstance(item, ring.Ring):
        layout = ring.draw(item, ring.inner_layout(item))
    else:
        layout = module_of(item).draw(item)
    x0, y0, x1, y1 = layout.bbox()
    return (x1 - x0) * (y1 - y0)


def switch_area_um2(block: lna.Lna, switching: str) -> float:
    """The switches of the DAC, and for gate switching the mirror's growth."""
    if switching == "gate":
        grown = drawn_area_um2(block.parts()["dac"]) - drawn_area_um2(earlier_dac(block))
        return lna.DAC_BITS * drawn_area_um2(block.dac_switch) + grown
    if switching == "drain":
        return ((1 << lna.DAC_BITS) - 1) * drawn_area_um2(EARLIER_SWITCH)
    raise DacError(f"no switching '{switching}', only {', '.join(DRIVES)}")


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def lsb_a(block: lna.Lna) -> float:
    return block.cs_current_a(1) - block.cs_current_a(0)


def drive_v(points: list[calibrate.DacPoint], vdd: float, switching: str) -> float:
    top = points[-1]
    if switching == "gate":
        return vdd - top.line_v
    if switching == "drain":
        return vdd - top.replica_v
    raise DacError(f"no switching '{switching}', only {', '.join(DRIVES)}")


def run_one(task: tuple[str, str, Path, lna.Lna, str]) -> Row | str:
    condition, netlist, folder, block, switching = task
    where = folder / condition.replace("@", "_at_")
    try:
        points = calibrate.dac_table(calibrate.standalone(condition, netlist, where), block=block)
        currents = [point.cs_a for point in points]
        least, code = least_step_lsb(currents, lsb_a(block))
        drive = drive_v(points, spice.corner(condition).vdd, switching)
    except (spice.SpiceError, calibrate.BenchError, DacError) as error:
        return f"{condition}: {error}"
    return Row(condition, tuple(currents), tuple(point.supply_ma for point in points), least, code,
               drive)


def settled(function, tasks: list, workers: int, what: str) -> list:
    """Each task's result through a pool of workers, or an error naming the first failure."""
    try:
        return sizing.settled(sizing.pooled(function, tasks, workers), what)
    except sizing.SizingError as error:
        raise DacError(str(error)) from error


def table(netlist: str, folder: Path, block: lna.Lna | None = None,
          conditions: tuple[str, ...] = CONDITIONS, workers: int = 1,
          switching: str = "gate") -> list[Row]:
    """The DAC at all 16 codes at each condition, one ngspice run a condition."""
    block = block or lna.Lna()
    tasks = [(condition, netlist, folder, block, switching) for condition in conditions]
    return settled(run_one, tasks, workers, "DAC tables")


@dataclass(frozen=True)
class Spread:
    samples: int
    step_sigma_lsb: float           # BIT0 step, over one nominal LSB
    default_sigma: float            # code 1000b, over its mean


def sample_one(task: tuple[int, str, Path, lna.Lna]) -> tuple[float, float] | str:
    seed, netlist, folder, block = task
    codes = [0, 1, lna.DEFAULT_DAC_CODE]
    try:
        chosen = calibrate.standalone(SPREAD_CORNER, netlist, folder / f"seed{seed}", seed=seed)
        points = calibrate.dac_table(chosen, codes=codes, block=block)
    except (spice.SpiceError, calibrate.BenchError) as error:
        return f"seed {seed}: {error}"
    return points[1].cs_a - points[0].cs_a, points[2].cs_a


def spread(netlist: str, folder: Path, block: lna.Lna, samples: int = SPREAD_SAMPLES,
           workers: int = 1) -> Spread:
    """Mismatch of the least bit and of the default code at tt, fixed seeds."""
    if samples < 2:
        raise DacError(f"{samples} samples give no spread")
    tasks = [(seed, netlist, folder, block) for seed in range(1, samples + 1)]
    found = settled(sample_one, tasks, workers, "mismatch samples")
    steps = [step for step, _ in found]
    defaults = [value for _, value in found]
    return Spread(samples, statistics.stdev(steps) / lsb_a(block),
                  statistics.stdev(defaults) / statistics.mean(defaults))


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class View:
    name: str
    switching: str
    rows: list[Row]

    @property
    def least(self) -> Row:
        return min(self.rows, key=lambda row: row.least_lsb)


def document(views: list[View], spreads: dict[str, Spread], areas: dict[str, float],
             block: lna.Lna, workers: int) -> str:
    return spice.render("dac.rst.j2", views=views, spreads=spreads, areas=areas, block=block,
                        about=about, drives=DRIVES, earlier=EARLIER_SWITCH,
                        lsb_ua=lsb_a(block) * 1e6, unit_ua=lna.BIAS_UNIT_A * 1e6,
                        least_bar=LEAST_STEP_LSB, conditions=CONDITIONS, workers=workers,
                        codes=1 << lna.DAC_BITS, spread_corner=SPREAD_CORNER,
                        generator="yanbal.dac")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m yanbal.dac")
    parser.add_argument("--folder", type=Path, default=build.ROOT / "build" / "dac")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--doc", type=Path)
    options = parser.parse_args(argv)
    block = lna.Lna()
    folder, workers = options.folder, options.workers
    try:
        parts = build.extract(list(block.parts().values()), folder / "cells")
        netlists = {"gate": lna.netlist(block), "drain": earlier_netlist(block)}
        views = [
            View("gate switches, schematic", "gate",
                 table(netlists["gate"], folder / "schematic", block, workers=workers)),
            View("gate switches, extracted parts", "gate",
                 table(lna.netlist(block, parts), folder / "extracted", block, workers=workers)),
            View("NMOS drain switches, schematic", "drain",
                 table(netlists["drain"], folder / "earlier", block, workers=workers,
                       switching="drain")),
        ]
        spreads = {switching: spread(text, folder / "spread" / switching, block, workers=workers)
                   for switching, text in netlists.items()}
        areas = {switching: switch_area_um2(block, switching) for switching in netlists}
    except (DacError, build.ExtractError, spice.SpiceError) as error:
        print(f"dac: {error}", file=sys.stderr)
        return 1
    for view in views:
        print(f"{view.name}: least step of each condition, in LSBs of {lsb_a(block) * 1e6:g} uA")
        for row in view.rows:
            verdict = "meets" if row.met else "misses"
            print(f"  {row.condition:<14} {row.least_lsb:6.3f} into code {row.least_code:2d}, "
                  f"{verdict} {LEAST_STEP_LSB:g}, switch drive {row.drive_v:.3f} V")
    for switching, found in spreads.items():
        print(f"{switching} switching at {SPREAD_CORNER}: BIT0 step sigma "
              f"{found.step_sigma_lsb:.4f} LSB, 1000b sigma {100 * found.default_sigma:.2f} %, "
              f"switch area {areas[switching]:.1f} um2")
    if options.doc:
        options.doc.write_text(document(views, spreads, areas, block, workers))
        print(options.doc)
    return 0 if all(row.met for row in views[0].rows + views[1].rows) else 1


if __name__ == "__main__":
    sys.exit(main())
