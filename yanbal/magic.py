# ----------------------------------------------------------------------
# magic.py                  Magic Tcl writer and headless runner
# ----------------------------------------------------------------------

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from yanbal import pdk


class MagicError(RuntimeError):
    pass


Box = tuple[float, float, float, float]


def snap(value: float) -> float:
    return round(round(value / pdk.GRID) * pdk.GRID, 3)


def um(value: float) -> str:
    return f"{snap(value):.3f}um"


# ----------------------------------------------------------------------
# Tcl writer
# ----------------------------------------------------------------------

@dataclass
class Layout:
    cell: str
    lines: list[str] = field(default_factory=list)
    ports: list[str] = field(default_factory=list)
    boxes: list[tuple[str, Box]] = field(default_factory=list)
    port_boxes: dict[str, tuple[str, Box]] = field(default_factory=dict)
    subcells: list[str] = field(default_factory=list)

    def paint(self, layer: str, box: Box) -> None:
        x0, y0, x1, y1 = (snap(v) for v in box)
        if x1 <= x0 or y1 <= y0:
            raise MagicError(f"{self.cell}: empty {layer} box {box}")
        self.lines.append(f"box values {um(x0)} {um(y0)} {um(x1)} {um(y1)}")
        self.lines.append(f"paint {layer}")
        self.boxes.append((layer, (x0, y0, x1, y1)))

    def place(self, inner: "Layout") -> None:
        """Place inner as a subcell, its origin on this cell's origin."""
        self.lines.append(f"getcell {inner.cell} child 0 0 parent 0 0")
        self.boxes.extend(inner.boxes)
        self.subcells.append(inner.cell)

    def bbox(self, layers: set[str] | None = None) -> Box:
        chosen = [box for layer, box in self.boxes if layers is None or layer in layers]
        if not chosen:
            raise MagicError(f"{self.cell}: nothing drawn")
        return (min(box[0] for box in chosen), min(box[1] for box in chosen),
                max(box[2] for box in chosen), max(box[3] for box in chosen))

    def port(self, name: str, layer: str, box: Box) -> None:
        if name in self.ports:
            raise MagicError(f"{self.cell}: port {name} labelled twice")
        x0, y0, x1, y1 = box
        self.port_boxes[name] = (layer, (snap(x0), snap(y0), snap(x1), snap(y1)))
        self.lines.append(f"box values {um(x0)} {um(y0)} {um(x1)} {um(y1)}")
        self.lines.append(f"label {name} FreeSans 0.1um 0 0 0 c {layer}")
        self.lines.append(f"port make {len(self.ports) + 1}")
        self.lines.append("port use signal")
        self.lines.append("port class inout")
        self.ports.append(name)

    def tcl(self) -> str:
        body = "\n".join(self.lines)
        return (
            f"# {self.cell}.tcl: written by yanbal.magic\n"
            "drc off\n"
            f"if {{[catch {{\n"
            f"load {self.cell} -silent\n"
            "select top cell\n"
            "erase *\n"
            f"{body}\n"
            "select clear\n"
            f"save {self.cell}\n"
            "} message]} {\n"
            "    puts stderr \"YANBAL-MAGIC-ERROR: $message\"\n"
            "    exit 1\n"
            "}\n"
            "quit -noprompt\n"
        )


# ----------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------

ERROR_LINE = re.compile(r"YANBAL-MAGIC-ERROR|^Error|invalid command name|^Unrecognized layer",
                        re.MULTILINE)


def run(script: str, folder: Path, name: str = "run", timeout_s: int = 120) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.tcl"
    path.write_text(script)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(pdk.kit().magicrc), path.name]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout_s)
    except FileNotFoundError as error:
        raise MagicError("magic is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise MagicError(f"magic ran past {timeout_s} s on {path}") from error
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0 or ERROR_LINE.search(output):
        raise MagicError(f"magic failed on {path}, see {folder / (name + '.log')}")
    return output


def draw(layout: Layout, folder: Path) -> Path:
    target = folder / f"{layout.cell}.mag"
    if target.exists():
        target.unlink()
    run(layout.tcl(), folder, layout.cell)
    if not target.exists():
        raise MagicError(f"magic wrote no {target}")
    return target
