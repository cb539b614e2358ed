# ----------------------------------------------------------------------
# build.py                  netlists, layouts and benches from source
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from yanbal import magic, spice
from yanbal.primitives import nfet, switch

ROOT = Path(__file__).resolve().parent.parent


# ----------------------------------------------------------------------
# Signed-off primitive sizes
# ----------------------------------------------------------------------
# The mirror unit and the body of m_cg and m_cs, then the switches of
# the CS bias DAC and of the phase-trim bank.

NFETS = {
    "nfet_unit":   nfet.Nfet(finger_width_um=1.0, length_um=0.5,  fingers=2,  dummies=1, bus_width_um=0.4),
    "nfet_rf":     nfet.Nfet(finger_width_um=5.0, length_um=0.15, fingers=24, dummies=2, bus_width_um=0.8),
}
SWITCHES = {
    "switch_dac":  switch.Switch(finger_width_um=1.0, length_um=0.15, fingers=2, dummies=1),
    "switch_trim": switch.Switch(finger_width_um=2.0, length_um=0.15, fingers=4, dummies=1),
}


def primitives() -> dict[str, object]:
    return {**NFETS, **SWITCHES}


def module(item) -> object:
    return switch if isinstance(item, switch.Switch) else nfet


# ----------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------

def netlists(folder: Path) -> list[Path]:
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for item in primitives().values():
        path = folder / f"{item.cell}.spice"
        path.write_text(module(item).netlist(item))
        written.append(path)
    return written


def layouts(folder: Path) -> list[Path]:
    return [magic.draw(module(item).draw(item), folder) for item in primitives().values()]


def benches(folder: Path) -> list[Path]:
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for bench, item in primitives().items():
        path = folder / f"{bench}.sp"
        path.write_text(spice.render(module(item).BENCH, bench=bench, cell=item.cell, ports=item.ports))
        written.append(path)
    return written


TARGETS = {"netlists": netlists, "layout": layouts, "benches": benches}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m yanbal.build")
    parser.add_argument("target", choices=sorted(TARGETS))
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(argv)
    for path in TARGETS[options.target](options.out):
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
