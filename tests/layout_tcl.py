# ----------------------------------------------------------------------
# layout_tcl.py             boxes and labels read back from Tcl
# ----------------------------------------------------------------------

import re

BOX = re.compile(r"box values (\S+)um (\S+)um (\S+)um (\S+)um\npaint (\S+)")
LABEL = re.compile(r"box values (\S+)um (\S+)um (\S+)um (\S+)um\n"
                   r"label (\S+) FreeSans (?:\S+ ){5}(\S+)")


def painted(tcl: str, layer: str) -> list[tuple[float, ...]]:
    return [tuple(float(v) for v in match.groups()[:4])
            for match in BOX.finditer(tcl) if match.group(5) == layer]


def labelled(tcl: str) -> dict[str, tuple[float, ...]]:
    return {name: box for name, (_, box) in labels(tcl).items()}


def labels(tcl: str) -> dict[str, tuple[str, tuple[float, ...]]]:
    """Layer and box of each label."""
    return {match.group(5): (match.group(6), tuple(float(v) for v in match.groups()[:4]))
            for match in LABEL.finditer(tcl)}


def bounds(boxes) -> tuple[float, ...]:
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


def encloses(outer, inner, by: float = 0.0) -> bool:
    return (outer[0] <= inner[0] - by + 1e-6 and outer[1] <= inner[1] - by + 1e-6
            and inner[2] + by <= outer[2] + 1e-6 and inner[3] + by <= outer[3] + 1e-6)
