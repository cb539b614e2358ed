# ----------------------------------------------------------------------
# build.py                  netlists, layouts and benches from source
# ----------------------------------------------------------------------

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from yanbal import inventory, lna, magic, spice
from yanbal.primitives import mimstack, module_of, ring

ROOT = Path(__file__).resolve().parent.parent


# ----------------------------------------------------------------------
# Cells of the library
# ----------------------------------------------------------------------

def block_parts() -> dict[str, object]:
    """Parts of the LNA at sizes that no bench above holds, signed off by DRC and LVS."""
    known = {item.cell for item in inventory.primitives().values()}
    found = {}
    for name, part in lna.Lna().parts().items():
        if part.cell not in known:
            known.add(part.cell)
            found[f"lna_{name}"] = part
    return found


def cells() -> dict[str, object]:
    return {**inventory.primitives(), **block_parts()}


def bench_template(item) -> str:
    inner = getattr(item, "inner", item)
    return module_of(inner).BENCH


COUPLING_TEMPLATE = "coupling_array.sp.j2"


def decks() -> dict[str, str]:
    """Each bench deck, written from its template."""
    found = {}
    for bench, item in inventory.benched().items():
        found[bench] = spice.render(bench_template(item), bench=bench, cell=item.cell,
                                    ports=item.ports, device=item.device)
    for bench, item in inventory.COUPLING_BENCHES.items():
        found[bench] = spice.render(COUPLING_TEMPLATE, bench=bench, cell=item.cell, ports=item.ports,
                                    devices=mimstack.kit_devices(item.device))
    return found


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
    path = folder / f"{lna.BLOCK_CELL}.spice"
    path.write_text(lna.netlist(lna.Lna()))
    written.append(path)
    return written


def layouts(folder: Path) -> list[Path]:
    return [draw_item(item, folder) for item in cells().values()]


def benches(folder: Path) -> list[Path]:
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for bench, deck in decks().items():
        path = folder / f"{bench}.sp"
        path.write_text(deck)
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
