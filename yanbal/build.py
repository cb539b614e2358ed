# ----------------------------------------------------------------------
# build.py                  netlists, layouts and benches from source
# ----------------------------------------------------------------------

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from yanbal import magic, spice
from yanbal.primitives import gate_switch, mim, mirror, module_of, nfet, resistor, ring, switch

ROOT = Path(__file__).resolve().parent.parent


# ----------------------------------------------------------------------
# Signed-off primitive sizes
# ----------------------------------------------------------------------
# The mirror unit, the 5 um body of the first RF devices and its
# successor of short fingers, then the switch of the phase-trim bank and
# the gate switch of a DAC bit, the NMOS turnaround mirror, the PMOS DAC
# with its bits switched at their gates and the group that feeds the CG
# replica, the MIM arrays and the poly resistor arrays.

NFETS = {
    "nfet_unit":     nfet.Nfet(finger_width_um=1.0, length_um=0.5,  fingers=2,  dummies=1, bus_width_um=0.4),
    "nfet_rf":       nfet.Nfet(finger_width_um=5.0, length_um=0.15, fingers=24, dummies=2, bus_width_um=0.8),
    "nfet_rf_short": nfet.Nfet(finger_width_um=1.5, length_um=0.15, fingers=80, dummies=2, bus_width_um=0.8,
                               gate_row_um=0.8),
}
SWITCHES = {
    "switch_trim":   switch.Switch(finger_width_um=2.0, length_um=0.15, fingers=4, dummies=1),
}
GATE_SWITCHES = {
    "gate_switch":   gate_switch.GateSwitch(finger_width_um=0.5, length_um=0.15, fingers=2, dummies=1),
}
DAC = mirror.Mirror(polarity="p", finger_width_um=4.0, length_um=1.0, unit_fingers=2,
                    reference_units=8,
                    groups=(("FIXED", 9), ("BIT0", 4), ("BIT1", 8), ("BIT2", 16), ("BIT3", 32),
                            ("CG", 35)),
                    gated=("BIT0", "BIT1", "BIT2", "BIT3"))
MIRRORS = {
    "mirror_turn":   mirror.Mirror(polarity="n", finger_width_um=2.0, length_um=1.0, unit_fingers=2,
                                   reference_units=4, groups=(("OUT", 4),)),
    "mirror_dac":    ring.Ring(kind="ntap", inner=DAC, tie="VDD", port="VDD"),
}

# MIM arrays: the phase-trim bank of binary groups and a coupling array
# of the size class of the CS input capacitor
MIMS = {
    "mim_trim":      ring.Ring(kind="ptap", tie="VSS", port="VSS",
                               inner=mim.MimArray(width_um=3.0, length_um=3.0, rows=1, columns=7,
                                                  groups=(("BIT0", 1), ("BIT1", 2), ("BIT2", 4)))),
    "mim_coupling":  ring.Ring(kind="ptap", tie="VSS", port="VSS",
                               inner=mim.MimArray(width_um=10.0, length_um=10.0, rows=4, columns=5,
                                                  groups=(("C", 20),))),
}

# Poly resistor arrays: a high_po load and an xhigh_po bias resistor
RESISTORS = {
    "resistor_load": ring.Ring(kind="ptap", tie="VSS", port="VSS",
                               inner=resistor.ResistorArray(kind="high", length_um=1.0, series=1,
                                                            parallel=4)),
    "resistor_bias": ring.Ring(kind="ptap", tie="VSS", port="VSS",
                               inner=resistor.ResistorArray(kind="xhigh", length_um=2.0, series=4,
                                                            parallel=1)),
}

# Rings judged by DRC and LVS alone
RINGS = {
    "ring_nfet_rf":       ring.Ring(kind="ptap", inner=NFETS["nfet_rf"], tie="B", port="VSS"),
    "ring_nfet_rf_short": ring.Ring(kind="ptap", inner=NFETS["nfet_rf_short"], tie="B", port="VSS"),
    "ring_switch_trim":   ring.Ring(kind="dnw", inner=SWITCHES["switch_trim"], tie="VSS", port="BODY"),
}


def benched() -> dict[str, object]:
    return {**NFETS, **SWITCHES, **GATE_SWITCHES, **MIRRORS, **MIMS, **RESISTORS}


def primitives() -> dict[str, object]:
    return {**benched(), **RINGS}


def block_parts() -> dict[str, object]:
    """Parts of the LNA at sizes that no bench above holds, signed off by DRC and LVS."""
    from yanbal import lna

    known = {item.cell for item in primitives().values()}
    found = {}
    for name, part in lna.Lna().parts().items():
        if part.cell not in known:
            known.add(part.cell)
            found[f"lna_{name}"] = part
    return found


def cells() -> dict[str, object]:
    return {**primitives(), **block_parts()}


def bench_template(item) -> str:
    inner = getattr(item, "inner", item)
    return module_of(inner).BENCH


# ----------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------

def netlists(folder: Path) -> list[Path]:
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for item in cells().values():
        path = folder / f"{item.cell}.spice"
        path.write_text(module_of(item).netlist(item))
        written.append(path)

    # the LNA block with its parts
    from yanbal import lna

    path = folder / f"{lna.BLOCK_CELL}.spice"
    path.write_text(lna.netlist(lna.Lna()))
    written.append(path)
    return written


def layouts(folder: Path) -> list[Path]:
    return [draw_item(item, folder) for item in cells().values()]


def benches(folder: Path) -> list[Path]:
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for bench, item in benched().items():
        path = folder / f"{bench}.sp"
        path.write_text(spice.render(bench_template(item), bench=bench, cell=item.cell,
                                     ports=item.ports, device=item.device))
        written.append(path)
    return written


# ----------------------------------------------------------------------
# Extracted views of any size
# ----------------------------------------------------------------------
# Cells of sizes not yet signed off are drawn into a folder of their own
# and extracted by signoff from a configuration written beside them, with
# resistance, as the signed-off primitives are.

class ExtractError(RuntimeError):
    pass


EXTRACT_CONFIG = """\
# extract.toml: written by yanbal.build for signoff extract
include    = "signoff/primitives.limits.toml"

[library]
cells      = [{cells}]
layout     = "{folder}/mag/{{cell}}.mag"
schematic  = "{folder}/netlists/{{cell}}.spice"
parasitics = "rc"
"""


def draw_item(item, folder: Path) -> Path:
    if isinstance(item, ring.Ring):
        inner = ring.inner_layout(item)
        magic.draw(inner, folder)
        return magic.draw(ring.draw(item, inner), folder)
    return magic.draw(module_of(item).draw(item), folder)


def extract(items: list, folder: Path, timeout_s: int = 600) -> dict[str, str]:
    """Extracted netlists of items, keyed by cell, kept in folder between calls."""
    folder = folder.resolve()
    try:
        relative = folder.relative_to(ROOT)
    except ValueError as error:
        raise ExtractError(f"{folder} lies outside the repository, signoff reads it from there") \
            from error
    cells = {item.cell: item for item in items}
    found = {}
    missing = []
    for cell, item in cells.items():
        done = folder / "extracted" / f"{cell}.spice"
        if done.exists():
            found[cell] = done.read_text()
        else:
            missing.append(cell)
    if not missing:
        return found
    if shutil.which("signoff") is None:
        raise ExtractError("signoff is not on PATH")

    # layouts and schematics
    for cell in missing:
        item = cells[cell]
        try:
            draw_item(item, folder / "mag")
        except magic.MagicError as error:
            raise ExtractError(f"{cell} was not drawn: {error}") from error
        (folder / "netlists").mkdir(parents=True, exist_ok=True)
        (folder / "netlists" / f"{cell}.spice").write_text(module_of(item).netlist(item))

    # signoff extract
    config = folder / "extract.toml"
    config.write_text(EXTRACT_CONFIG.format(cells=", ".join(f'"{cell}"' for cell in missing),
                                            folder=relative))
    # Runs and views go to this folder: signoff refuses a second run on a
    # report folder that another extraction uses, in this tree or another.
    command = ["signoff", "extract", str(config.relative_to(ROOT)), "--out", str(folder / "signoff"),
               "--to", str(folder / "extracted"), *missing]
    try:
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout_s)
    except FileNotFoundError as error:
        raise ExtractError("signoff is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise ExtractError(f"signoff extract ran past {timeout_s} s") from error
    output = run.stdout + run.stderr
    (folder / "extract.log").write_text(output)
    for cell in missing:
        written = folder / "extracted" / f"{cell}.spice"
        if run.returncode != 0 or not written.exists():
            raise ExtractError(f"signoff extract gave no {cell}, see {folder / 'extract.log'}")
        text = written.read_text()
        if f".subckt {cell} " not in text:
            written.unlink()
            raise ExtractError(f"the extracted {cell} holds no subcircuit of that name")
        found[cell] = text
    return found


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
