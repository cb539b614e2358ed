# ----------------------------------------------------------------------
# rules.py                  calibration range rules on a run report
# ----------------------------------------------------------------------

import argparse
import math
import re
import statistics
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from yanbal.lna import DAC_BITS, DEFAULT_DAC_CODE, DEFAULT_TRIM_CODE, TRIM_BITS

KEY = "yanbal:rules:default_code"
OFFSET_CODES = 1                    # largest step from default to median
REASON_WORDS = 3                    # least words of a pending reason
DAC_CODES = 1 << DAC_BITS
TRIM_CODES = 1 << TRIM_BITS

LINE = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class RulesError(RuntimeError):
    pass


def binary(code: int, bits: int) -> str:
    return f"{code:0{bits}b}b"


# ----------------------------------------------------------------------
# One sample's log
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Sample:
    folder: str
    dac_code: int
    trim_code: int
    supply_ma: float

    @property
    def corner(self) -> str:
        return self.folder.split("_sample_")[0]


def values(text: str) -> dict[str, float]:
    """Every line of a log as a name and a finite number."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        matched = LINE.fullmatch(line)
        if not matched:
            raise RulesError(f"line {number} is not 'name = value': {line.strip()!r}")
        name, value = matched.groups()
        if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            raise RulesError(f"line {number} gives {name} as {value!r}, not a number")
        if name in found:
            raise RulesError(f"line {number} gives {name} a second time")
        found[name] = float(value)
    return found


def code(found: dict[str, float], name: str, codes: int) -> int:
    if name not in found:
        raise RulesError(f"no {name}")
    value = found[name]
    if not value.is_integer() or not 0 <= value < codes:
        raise RulesError(f"{name} = {value:g} is no code in 0..{codes - 1}")
    return int(value)


def parse_log(text: str, folder: str = "") -> Sample:
    """The codes and supply of one sample from the text of its log."""
    found = values(text)
    dac_code = code(found, "dac_code", DAC_CODES)
    trim_code = code(found, "ptrim_code", TRIM_CODES)
    if "idd_ma" not in found:
        raise RulesError("no idd_ma")
    if found["idd_ma"] <= 0:
        raise RulesError(f"idd_ma = {found['idd_ma']:g} is no supply current")
    return Sample(folder, dac_code, trim_code, found["idd_ma"])


# ----------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------

def read_run(run: Path) -> list[Sample]:
    """Every cal sample of a sign-off run, in folder order."""
    if not run.is_dir():
        raise RulesError(f"{run} is no run folder")
    folders = sorted(path for path in (run / "spec" / "cal").glob("*") if path.is_dir())
    if not folders:
        raise RulesError(f"{run} holds no cal logs under spec/cal")
    samples = []
    for folder in folders:
        log = folder / "command.log"
        try:
            text = log.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise RulesError(f"{log} cannot be read: {error}") from None
        try:
            samples.append(parse_log(text, folder.name))
        except RulesError as error:
            raise RulesError(f"{log}: {error}") from None
    return samples


# ----------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Summary:
    corners: tuple[tuple[str, int], ...]
    median_dac: float
    median_trim: float
    least_dac: int
    most_dac: int
    least_trim: int
    most_trim: int
    dac_ends: tuple[int, int]           # samples at the lowest and highest code
    trim_ends: tuple[int, int]
    supply_ma: float
    supply_folder: str

    @property
    def count(self) -> int:
        return sum(count for _, count in self.corners)

    @property
    def dac_offset(self) -> float:
        return abs(self.median_dac - DEFAULT_DAC_CODE)

    @property
    def trim_offset(self) -> float:
        return abs(self.median_trim - DEFAULT_TRIM_CODE)

    @property
    def met(self) -> bool:
        return self.dac_offset <= OFFSET_CODES and self.trim_offset <= OFFSET_CODES


def summarise(samples: list[Sample]) -> Summary:
    """Medians, spreads, end counts and largest supply over the samples."""
    if not samples:
        raise RulesError("no samples to summarise")
    dac = [sample.dac_code for sample in samples]
    trim = [sample.trim_code for sample in samples]
    corners = sorted({sample.corner for sample in samples})

    # ties go to the first folder by name, whatever the list order
    largest = min(samples, key=lambda sample: (-sample.supply_ma, sample.folder))
    return Summary(
        corners=tuple((corner, sum(sample.corner == corner for sample in samples))
                      for corner in corners),
        median_dac=float(statistics.median(dac)),
        median_trim=float(statistics.median(trim)),
        least_dac=min(dac),
        most_dac=max(dac),
        least_trim=min(trim),
        most_trim=max(trim),
        dac_ends=(dac.count(0), dac.count(DAC_CODES - 1)),
        trim_ends=(trim.count(0), trim.count(TRIM_CODES - 1)),
        supply_ma=largest.supply_ma,
        supply_folder=largest.folder,
    )


# ----------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------

def parse_pending(text: str) -> dict[str, str]:
    """Each row's key and reason."""
    rows = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        key, *words = line.split()
        reason = " ".join(words)
        if len(words) < REASON_WORDS:
            raise RulesError(f"pending row {number} ({key}) gives a reason of fewer than "
                             f"{REASON_WORDS} words")
        if key in rows:
            raise RulesError(f"pending row {number} gives {key} a second time")
        rows[key] = reason
    return rows


def read_pending(path: Path) -> dict[str, str]:
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RulesError(f"pending file {path} cannot be read: {error}") from None
    try:
        return parse_pending(text)
    except RulesError as error:
        raise RulesError(f"{path}: {error}") from None


# ----------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------

def verdict(met: bool, reason: str | None) -> tuple[str, str, int]:
    """Verdict word, the line that explains it and the exit status."""
    if met and reason is None:
        return "PASS", "the default code lies at the middle of the codes in use", 0
    if met:
        return "FAIL", f"the rule is met, the pending row {KEY} must be removed", 1
    if reason is None:
        return "FAIL", "the default code lies off the middle of the codes in use", 1
    return "OPEN", f"pending: {reason}", 0


def report(run: Path, summary: Summary, seconds: float) -> list[str]:
    """The figures of the rule, before the verdict."""
    corners = ", ".join(f"{corner} ({count})" for corner, count in summary.corners)
    default = f"{binary(DEFAULT_DAC_CODE, DAC_BITS)}/{binary(DEFAULT_TRIM_CODE, TRIM_BITS)}"
    return [
        f"calibration codes of {run}, read in {seconds:.3f} s",
        f"  samples    {summary.count} from {corners}",
        f"  DAC code   median {summary.median_dac:g}, range {summary.least_dac} to "
        f"{summary.most_dac}, {summary.dac_ends[0]} at {binary(0, DAC_BITS)}, "
        f"{summary.dac_ends[1]} at {binary(DAC_CODES - 1, DAC_BITS)}",
        f"  trim code  median {summary.median_trim:g}, range {summary.least_trim} to "
        f"{summary.most_trim}, {summary.trim_ends[0]} at {binary(0, TRIM_BITS)}, "
        f"{summary.trim_ends[1]} at {binary(TRIM_CODES - 1, TRIM_BITS)}",
        f"  supply     largest {summary.supply_ma:g} mA, in {summary.supply_folder}",
        f"default code {default} lies {summary.dac_offset:g} DAC and {summary.trim_offset:g} "
        f"trim codes from the medians, {OFFSET_CODES} allowed",
    ]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m yanbal.rules")
    parser.add_argument("run", type=Path)
    parser.add_argument("--pending", type=Path)
    options = parser.parse_args(argv)
    try:
        started = time.monotonic()
        samples = read_run(options.run)
        seconds = time.monotonic() - started
        summary = summarise(samples)
        rows = read_pending(options.pending) if options.pending else {}
    except RulesError as error:
        print(f"rules: {error}", file=sys.stderr)
        print("RULES FAIL")
        return 1
    word, why, status = verdict(summary.met, rows.get(KEY))
    print("\n".join(report(options.run, summary, seconds)))
    print(why)
    print(f"RULES {word}")
    return status


if __name__ == "__main__":
    sys.exit(main())
