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

from yanbal import build, spice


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
USES = {
    "nfet_unit":   "mirror and replica unit",
    "nfet_rf":     "body of m_cg and m_cs",
    "switch_dac":  "CS bias DAC switch",
    "switch_trim": "phase-trim bank switch",
}
BENCH_ROWS = {
    "nfet_unit":   ["nfet_unit_id", "nfet_unit_gm_id"],
    "nfet_rf":     ["nfet_rf_id", "nfet_rf_gm_id"],
    "switch_dac":  ["switch_dac_ron", "switch_dac_coff", "switch_dac_ron_coff"],
    "switch_trim": ["switch_trim_ron", "switch_trim_coff", "switch_trim_ron_coff"],
}


def figure(run: Run, name: str) -> float:
    if name not in run.figures:
        raise DatasheetError(f"run {run.config} has no figure {name}")
    return run.figures[name]


def primitives(run: Run, config: Path = build.ROOT / "signoff" / "primitives.toml") -> str:
    specification = {row["name"]: row for row in tomllib.loads(config.read_text())["spec"]}
    cells = []
    for bench, item in build.primitives().items():
        cells.append({
            "bench": bench, "cell": item.cell, "use": USES[bench], "device": item.device,
            "ports": " ".join(item.ports),
            "area_um2": figure(run, f"{item.cell}.area_um2"),
            "wiring_ff": figure(run, f"{item.cell}.wiring_fF"),
        })
    rows = []
    for bench, names in BENCH_ROWS.items():
        for name in names:
            if name not in run.values:
                raise DatasheetError(f"run {run.config} has no values of row {name}")
            missing = [corner for corner in CORNERS if corner not in run.values[name]]
            if missing:
                raise DatasheetError(f"row {name} lacks the corners {', '.join(missing)}")
            row = specification.get(name)
            if row is None:
                raise DatasheetError(f"signoff/primitives.toml has no row {name}")
            rows.append({"name": name, "unit": run.units[name], "about": row["about"],
                         "limit": limit(row),
                         "figures": [run.values[name][corner] for corner in CORNERS]})
    return spice.render("primitives.rst.j2", run=run, cells=cells, rows=rows, corners=CORNERS)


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
