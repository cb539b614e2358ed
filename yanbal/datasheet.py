# ----------------------------------------------------------------------
# datasheet.py              datasheets from a sign-off run
# ----------------------------------------------------------------------

import argparse
import csv
import hashlib
import json
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from yanbal import build, inventory, spice
from yanbal.primitives import gate_switch, mim, mimstack, mirror, resistor, ring


class DatasheetError(RuntimeError):
    pass


COLUMNS = ("row", "where", "value", "unit")


# ----------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------

@dataclass
class Run:
    config: str
    version: str
    verdict: str
    figures: dict[str, float]
    values: dict[str, dict[str, float]]
    units: dict[str, str]
    fingerprint: str


def load(folder: Path) -> Run:
    report_path = folder / "report.json"
    values_path = folder / "spec" / "values.csv"
    for path in (report_path, values_path):
        if not path.is_file():
            raise DatasheetError(f"run folder lacks {path}")

    # report
    try:
        report = json.loads(report_path.read_text())
        figures = {name: float(value) for name, value in report["figures"].items()}
        config, version, verdict = report["name"], report["version"], report["verdict"]
        inputs = report["inputs"]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"garbled {report_path}: {error}") from error

    # spec values
    values: dict[str, dict[str, float]] = {}
    units: dict[str, str] = {}
    with values_path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not set(COLUMNS) <= set(reader.fieldnames):
            raise DatasheetError(f"{values_path} lacks the columns {', '.join(COLUMNS)}")
        for line, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError) as error:
                raise DatasheetError(f"{values_path}:{line}: value '{record['value']}'") from error
            if not math.isfinite(value) or not record["row"] or not record["where"]:
                raise DatasheetError(f"{values_path}:{line}: incomplete record {record}")
            values.setdefault(record["row"], {})[record["where"]] = value
            units[record["row"]] = record["unit"]

    digest = hashlib.sha256(json.dumps(inputs, sort_keys=True).encode()).hexdigest()
    return Run(config, version, verdict, figures, values, units, digest[:12])


# ----------------------------------------------------------------------
# Primitives datasheet
# ----------------------------------------------------------------------

CORNERS = ("tt", "ss_hot", "ff_cold")
MISMATCH_CORNER = "tt"
USES = {
    "nfet_unit":          "mirror and replica unit",
    "nfet_rf":            "first body of m_cg and m_cs",
    "nfet_rf_short":      "body of m_cg and m_cs, short fingers",
    "gate_switch":        "gate switch of a CS bias DAC bit",
    "switch_trim":        "phase-trim bank switch",
    "mirror_turn":        "NMOS turnaround of IBIAS",
    "mirror_dac":         "PMOS CS bias DAC and CG group of the block in its n-tap ring",
    "mirror_dac_wide":    "PMOS DAC of the earlier, wider range in its n-tap ring",
    "ring_nfet_rf":       "first RF body in its p-tap ring",
    "ring_nfet_rf_short": "RF body in its p-tap ring",
    "ring_switch_trim":   "trim switch in a deep n-well ring",
    "mim_trim":           "size class of the phase-trim bank",
    "mim_coupling":       "size class of the CS input coupling capacitor",
    "mim_stack":          "CS input coupling capacitor, stacked sites",
    "mim2_coupling":      "CS input coupling capacitor, cap_mim_m3_2 units",
    "resistor_load":      "size class of an LNA load",
    "resistor_bias":      "size class of a bias resistor out of the noise path",
}
RING_NAMES = {"ptap": "a p-tap ring", "ntap": "an n-tap ring", "dnw": "a deep n-well ring"}
RF_BENCHES = ("nfet_rf", "nfet_rf_short")
POLY_SHEET_OHM = 48.2               # Magic's extraction rules, allpoly
REFERENCE_UA = 50.0                 # mirror bench, into or out of REF

# DAC benches, the block's first
DAC_BENCHES = {"mirror_dac": inventory.DAC, "mirror_dac_wide": inventory.DAC_WIDE}
SPAN_BENCH = "mirror_dac_wide"
LNA_CONFIG = build.ROOT / "signoff" / "lna.toml"
CHOSEN_CODE_ROW = "chosen_dac"


def figure(run: Run, name: str) -> float:
    if name not in run.figures:
        raise DatasheetError(f"run {run.config} has no figure {name}")
    return run.figures[name]


def describe(item) -> str:
    device = item.device
    if isinstance(item, ring.Ring):
        return f"{describe(item.inner)}, in {RING_NAMES[item.kind]}"
    if isinstance(item, resistor.ResistorArray):
        return (f"{item.model}, units of {item.length_um:g} µm, {item.series} in series, "
                f"{item.parallel} in parallel, dummies at both ends")
    if isinstance(item, mimstack.StackArray):
        units = "cap_mim_m3_1 under cap_mim_m3_2" if item.kind == "stack" else "cap_mim_m3_2"
        return (f"{item.rows} × {item.columns} sites of {units}, {item.width_um:g} × "
                f"{item.length_um:g} µm, in a dummy ring")
    if isinstance(item, mim.MimArray):
        groups = ", ".join(f"{name} {units}" for name, units in item.groups)
        return (f"{item.rows} × {item.columns} sites of {item.width_um:g} × {item.length_um:g} µm "
                f"in a dummy ring, {groups}")
    if isinstance(item, mirror.Mirror):
        groups = ", ".join(f"{name} {units}" for name, units in item.groups)
        gated = f", gates of {', '.join(item.gated)} apart" if item.gated else ""
        return (f"{item.polarity}-channel, unit of {item.unit_fingers} × {item.finger_width_um:g} µm / "
                f"{item.length_um:g} µm, reference {item.reference_units}, {groups}{gated}")
    dummies = "1 dummy" if device.dummies == 1 else f"{device.dummies} dummies"
    kind = "nfet and pfet, each " if isinstance(item, gate_switch.GateSwitch) else ""
    return (f"{kind}{device.fingers} × {device.finger_width_um:g} µm / {device.length_um:g} µm, "
            f"{dummies} each side")


def row_values(run: Run, row: dict) -> list[float]:
    name = row["name"]
    if name not in run.values:
        raise DatasheetError(f"run {run.config} has no values of row {name}")
    found = run.values[name]
    if "samples" in row and "statistic" in row:
        chosen = [where for where in found if where.startswith(MISMATCH_CORNER)]
        if len(chosen) != 1:
            raise DatasheetError(f"row {name} lacks its one mismatch value at {MISMATCH_CORNER}")
        return [found[chosen[0]]]
    if "samples" in row:
        return [worst_sample(row, found)]
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise DatasheetError(f"row {name} lacks the corners {', '.join(missing)}")
    return [found[corner] for corner in CORNERS]


def worst_sample(row: dict, found: dict[str, float]) -> float:
    """The sample nearest its limit, of a row that every sample must hold."""
    samples = [value for where, value in found.items()
               if where.startswith(f"{MISMATCH_CORNER} sample ")]
    if len(samples) != row["samples"]:
        raise DatasheetError(f"row {row['name']} has {len(samples)} of its {row['samples']} samples")
    if "max" in row and "min" in row:
        raise DatasheetError(f"row {row['name']} has two limits, no worst side")
    if "max" in row:
        return max(samples)
    if "min" in row:
        return min(samples)
    raise DatasheetError(f"row {row['name']} has no limit to choose its worst sample by")


def gate_resistance(bench: str, measured: float) -> dict:
    device = inventory.NFETS[bench]
    finger_ohm = POLY_SHEET_OHM * device.finger_width_um / device.length_um
    return {"bench": bench, "cell": device.cell, "fingers": device.fingers,
            "width_um": device.finger_width_um, "finger_ohm": finger_ohm,
            "distributed_ohm": finger_ohm / 12 / device.fingers,
            "lumped_ohm": finger_ohm / 4 / device.fingers, "extracted_ohm": measured}


def plate_choice(tt: dict[str, float]) -> dict[str, dict[str, float]]:
    """Step and fixed load of a trim unit for either plate on the switch."""
    unit, switch = tt["mim_trim_unit"], tt["switch_trim_coff"]
    choices = {}
    for plate, other in (("bottom", "top"), ("top", "bottom")):
        shunt = switch + tt[f"mim_trim_{plate}"]
        residue = unit * shunt / (unit + shunt)
        choices[plate] = {"shunt_ff": shunt, "residue_ff": residue, "step_ff": unit - residue,
                          "load_ff": tt[f"mim_trim_{other}"]}
    return choices


def dac_code(dac: mirror.Mirror, code: int) -> dict:
    """Units and current of one DAC code, by unit count."""
    fixed_units = dict(dac.groups).get("FIXED", 0)
    least_units = dac.bits[0][1]
    units = fixed_units + least_units * code
    return {"code": f"{code:0{len(dac.bits)}b}b", "units": units,
            "current_ua": units * REFERENCE_UA / dac.reference_units}


def dac_sizing(dac: mirror.Mirror, lsb_spread: float) -> dict:
    """Codes and carry fold of a DAC by unit count."""
    if not dac.bits:
        raise DatasheetError(f"{dac.cell} has no binary bit groups BIT0, BIT1 ...")
    codes = 2 ** len(dac.bits)
    lowest, nominal, highest = (dac_code(dac, code) for code in (0, codes // 2, codes - 1))
    least_units = dac.bits[0][1]

    # carry into the top bit
    # The spread is of BIT0, a group of least_units units, so one unit has sqrt(least_units) of it.
    top_units = dac.bits[-1][1]
    lower_units = least_units * (codes // 2 - 1)
    unit_spread = lsb_spread * math.sqrt(least_units)
    carry_spread_units = unit_spread * math.sqrt(top_units + lower_units)
    return {
        "fixed_units": dict(dac.groups).get("FIXED", 0), "cg_units": dict(dac.groups).get("CG", 0),
        "bit_units": [units for _, units in dac.bits],
        "bits": [name for name, _ in dac.bits], "least_units": least_units,
        "lsb_ua": least_units * REFERENCE_UA / dac.reference_units,
        "lowest": lowest, "nominal": nominal, "highest": highest,
        "span_low": lowest["units"] / nominal["units"],
        "span_high": highest["units"] / nominal["units"],
        "carry_from": dac_code(dac, codes // 2 - 1)["code"],
        "lsb_spread": lsb_spread, "top_units": top_units, "lower_units": lower_units,
        "unit_spread": unit_spread, "carry_spread_units": carry_spread_units,
        "fold_sigmas": least_units / carry_spread_units,
    }


def span_margins(codes: dict, limits: dict[str, dict], bench: str) -> dict:
    """Margins of the end codes against the span rows of a DAC bench."""
    low_row, high_row = f"{bench}_span_low", f"{bench}_span_high"
    for name, side in ((low_row, "max"), (high_row, "min")):
        if side not in limits.get(name, {}):
            raise DatasheetError(f"signoff/primitives.toml gives row {name} no {side} limit")
    low_limit, high_limit = limits[low_row]["max"], limits[high_row]["min"]
    nominal_units, least_units = codes["nominal"]["units"], codes["least_units"]
    return {
        "low_row": low_row, "high_row": high_row,
        "low_limit": low_limit, "high_limit": high_limit,
        "low_margin_lsb": (low_limit * nominal_units - codes["lowest"]["units"]) / least_units,
        "high_margin_lsb": (codes["highest"]["units"] - high_limit * nominal_units) / least_units,
    }


def dac_measured(entries: dict[str, dict], bench: str) -> dict:
    """Worst measured figures of a DAC bench over its corners."""
    names = {figure: f"{bench}_{figure}" for figure in ("nominal", "step", "ratio", "monotonic")}
    missing = [name for name in names.values() if name not in entries]
    if missing:
        raise DatasheetError(f"the datasheet has no rows {', '.join(missing)}")
    nominal = entries[names["nominal"]]["figures"]
    step = entries[names["step"]]["figures"]
    ratio = entries[names["ratio"]]["figures"]
    monotonic = entries[names["monotonic"]]
    samples = monotonic.get("samples")
    if not isinstance(samples, int) or samples < 1:
        raise DatasheetError(f"row {names['monotonic']} gives no count of samples")
    if not 0 <= monotonic["figures"][0] <= 1:
        raise DatasheetError(f"row {names['monotonic']} gives a yield of {monotonic['figures'][0]}")
    return {
        "nominal_error_pct": max(nominal, key=abs),
        "step_least_lsb": min(step),
        "ratio_error_pct": max(ratio),
        "monotonic_yield": monotonic["figures"][0],
        "monotonic_samples": round(monotonic["figures"][0] * samples),
        "samples": samples,
    }


def chosen_codes(dac: mirror.Mirror, config: Path = LNA_CONFIG) -> dict:
    """End codes that the LNA's calibration row leaves to the DAC."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(config.read_text()).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"cannot read the rows of {config}: {error}") from error
    row = rows.get(CHOSEN_CODE_ROW)
    if row is None:
        raise DatasheetError(f"{config} has no row {CHOSEN_CODE_ROW}")
    bench, _, figure_name = str(row.get("figure", "")).partition(".")
    if not bench or not figure_name:
        raise DatasheetError(f"row {CHOSEN_CODE_ROW} of {config} names no bench figure")
    codes = 2 ** len(dac.bits)
    found = {side: row.get(side) for side in ("min", "max")}
    for side, code in found.items():
        if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code < codes:
            raise DatasheetError(f"row {CHOSEN_CODE_ROW} of {config} gives {side} {code!r}, "
                                 f"not a code of {len(dac.bits)} bits")
    if found["min"] > found["max"]:
        raise DatasheetError(f"row {CHOSEN_CODE_ROW} of {config} has min above max")
    return {"row": CHOSEN_CODE_ROW, "bench": bench,
            "lowest": dac_code(dac, found["min"])["code"],
            "highest": dac_code(dac, found["max"])["code"],
            "corners": list(row.get("corners", [])), "samples": row.get("samples")}


def primitives(run: Run, config: Path = build.ROOT / "signoff" / "primitives.toml",
               lna_config: Path = LNA_CONFIG) -> str:
    specification = tomllib.loads(config.read_text())["spec"]
    cells = []
    for bench, item in inventory.primitives().items():
        cells.append({
            "bench": bench, "cell": item.cell, "use": USES[bench], "about": describe(item),
            "area_um2": figure(run, f"{item.cell}.area_um2"),
            "wiring_ff": figure(run, f"{item.cell}.wiring_fF"),
        })
    rows, spread = [], []
    for row in specification:
        values = row_values(run, row)
        entry = {"name": row["name"], "unit": run.units[row["name"]] or "", "about": row["about"],
                 "limit": limit(row), "figures": values, "samples": row.get("samples"),
                 "statistic": row.get("statistic", f"worst of {row.get('samples', '')}")}
        (spread if "samples" in row else rows).append(entry)
    tt = {row["name"]: row["figures"][0] for row in rows + spread}
    gates = [gate_resistance(bench, tt[f"{bench}_rg"]) for bench in RF_BENCHES]
    limits = {row["name"]: {side: row[side] for side in ("min", "max") if side in row}
              for row in specification}

    # both DACs, the block's first
    entries = {entry["name"]: entry for entry in rows + spread}
    dacs = []
    for bench, dac in DAC_BENCHES.items():
        codes = dac_sizing(dac, tt[f"{bench}_lsb_spread"])
        codes.update(bench=bench, cell=inventory.MIRRORS[bench].cell,
                     measured=dac_measured(entries, bench))
        dacs.append(codes)
    fitted, wide = dacs
    span = span_margins(wide, limits, SPAN_BENCH)
    chosen = chosen_codes(inventory.DAC, lna_config)
    return spice.render("primitives.rst.j2", run=run, cells=cells, rows=rows, spread=spread,
                        corners=CORNERS, tt=tt, gates=gates, dac=inventory.DAC, dacs=dacs,
                        fitted=fitted, wide=wide, span=span, chosen=chosen,
                        limits=limits, plates=plate_choice(tt), trim=inventory.MIMS["mim_trim"].inner,
                        turn=inventory.MIRRORS["mirror_turn"], rings=inventory.RINGS,
                        poly_sheet_ohm=POLY_SHEET_OHM, reference_ua=REFERENCE_UA)


def limit(row: dict) -> str:
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "max" in row:
        return f"≤ {row['max']:g}"
    if "min" in row:
        return f"≥ {row['min']:g}"
    return "none (stretch)"


SHEETS = {"primitives": primitives}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m yanbal.datasheet")
    parser.add_argument("sheet", choices=sorted(SHEETS))
    parser.add_argument("--run", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(argv)
    options.out.write_text(SHEETS[options.sheet](load(options.run)))
    print(options.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
