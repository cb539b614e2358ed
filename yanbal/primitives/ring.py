# ----------------------------------------------------------------------
# ring.py                   closed guard rings around a placed cell
# ----------------------------------------------------------------------

from dataclasses import dataclass

from yanbal import magic, pdk
from yanbal.primitives import module_of, render

KINDS = ("ptap", "ntap", "dnw")
WELL = "WELL"

TAP_WIDTH = pdk.LICON + 2 * pdk.TAP_OVER_LICON
DNW_RING_WIDTH = pdk.NWELL_OUTSIDE_DNWELL + pdk.NWELL_INSIDE_DNWELL
TAP_TO_NWELL = 0.5                  # p tap to the ring's nwell


class RingError(ValueError):
    pass


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Ring:
    kind: str
    inner: object
    tie: str
    port: str
    clearance_um: float = 0.5
    name: str = ""

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"kind '{self.kind}' is not one of {', '.join(KINDS)}")
        if self.tie not in self.inner.ports:
            raise ValueError(f"tie: the inner cell has no port {self.tie}")
        if self.port in self.inner.ports and self.port != self.tie:
            raise ValueError(f"port: the inner cell already has a port {self.port}")
        if self.kind == "dnw" and WELL in self.inner.ports:
            raise ValueError(f"port: the inner cell already has a port {WELL}")
        if self.kind == "dnw" and self.port == WELL:
            raise ValueError(f"port: {WELL} names the n-well ring of a deep n-well ring")
        if self.clearance_um < 0.5:
            raise ValueError(f"clearance_um {self.clearance_um} is below 0.5 um")

    @property
    def cell(self) -> str:
        return self.name or f"{self.inner.cell}_{self.kind}"

    @property
    def ports(self) -> list[str]:
        names = [self.port if port == self.tie else port for port in self.inner.ports]
        return names + ([WELL] if self.kind == "dnw" else [])

    @property
    def device(self):
        return self.inner.device

    def settings(self) -> dict:
        return {"kind": self.kind, "inner": self.inner.cell, "tie": self.tie, "port": self.port,
                "clearance_um": self.clearance_um}


# ----------------------------------------------------------------------
# Ring geometry
# ----------------------------------------------------------------------

def frame(inside: magic.Box, width: float) -> list[magic.Box]:
    """Four sides of width around inside, overlapping at the corners."""
    x0, y0, x1, y1 = inside
    return [(x0 - width, y0 - width, x1 + width, y0),
            (x0 - width, y1, x1 + width, y1 + width),
            (x0 - width, y0 - width, x0, y1 + width),
            (x1, y0 - width, x1 + width, y1 + width)]


def grow(box: magic.Box, by: float) -> magic.Box:
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def metal(side: magic.Box) -> magic.Box:
    return grow(side, pdk.M1_OVER_MCON_END - pdk.TAP_OVER_LICON)


def tap_ring(cell: magic.Layout, inside: magic.Box, tap: str, contact: str) -> list[magic.Box]:
    sides = frame(inside, TAP_WIDTH)
    check_closed(sides, inside)
    inner = pdk.TAP_OVER_LICON
    for x0, y0, x1, y1 in sides:
        cell.paint(tap, (x0, y0, x1, y1))
        cuts = (x0 + inner, y0 + inner, x1 - inner, y1 - inner)
        along_x = (x1 - x0) > (y1 - y0)
        end = pdk.LI_OVER_LICON_END
        cell.paint(contact, cuts)
        cell.paint("li", (cuts[0] - end * along_x, cuts[1] - end * (not along_x),
                          cuts[2] + end * along_x, cuts[3] + end * (not along_x)))
        cell.paint("mcon", cuts)
        cell.paint("m1", metal((x0, y0, x1, y1)))
    return sides


def check_closed(sides: list[magic.Box], inside: magic.Box) -> None:
    """Refuse tap boxes that do not close one loop around inside."""
    xs = sorted({v for box in sides + [inside] for v in (box[0], box[2])})
    ys = sorted({v for box in sides + [inside] for v in (box[1], box[3])})
    if len(xs) < 2 or len(ys) < 2:
        raise RingError("ring: no tap boxes")

    def covered(i: int, j: int) -> bool:
        x, y = (xs[i] + xs[i + 1]) / 2, (ys[j] + ys[j + 1]) / 2
        return any(b[0] < x < b[2] and b[1] < y < b[3] for b in sides)

    # flood from outside through uncovered grid cells
    columns, rows = len(xs) + 1, len(ys) + 1
    grid = [[False] * rows for _ in range(columns)]
    for i in range(len(xs) - 1):
        for j in range(len(ys) - 1):
            grid[i + 1][j + 1] = covered(i, j)
    seen = {(0, 0)}
    stack = [(0, 0)]
    while stack:
        i, j = stack.pop()
        for step in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)):
            if 0 <= step[0] < columns and 0 <= step[1] < rows and step not in seen \
                    and not grid[step[0]][step[1]]:
                seen.add(step)
                stack.append(step)
    x, y = (inside[0] + inside[2]) / 2, (inside[1] + inside[3]) / 2
    centre = (next(i for i in range(len(xs) - 1) if xs[i] <= x < xs[i + 1]) + 1,
              next(j for j in range(len(ys) - 1) if ys[j] <= y < ys[j + 1]) + 1)
    if centre in seen:
        raise RingError("ring: the tap boxes leave a gap, the loop is not closed")

    # one piece
    pieces = list(range(len(sides)))

    def touch(a: magic.Box, b: magic.Box) -> bool:
        return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]

    joined, todo = {0}, [0]
    while todo:
        a = todo.pop()
        for b in pieces:
            if b not in joined and touch(sides[a], sides[b]):
                joined.add(b)
                todo.append(b)
    if len(joined) != len(sides):
        raise RingError("ring: the tap boxes are not one piece")


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def netlist(ring: Ring) -> str:
    inner = module_of(ring.inner).netlist(ring.inner)
    names = [ring.port if port == ring.tie else port for port in ring.inner.ports]
    return render("ring.sp.j2", ring=ring, inner=inner, names=names,
                  generator="yanbal.primitives.ring")


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

def layout_tcl(ring: Ring) -> str:
    return draw(ring).tcl()


def inner_layout(ring: Ring) -> magic.Layout:
    return module_of(ring.inner).draw(ring.inner)


def draw(ring: Ring, inner: magic.Layout | None = None) -> magic.Layout:
    inner = inner or inner_layout(ring)
    cell = magic.Layout(ring.cell)
    cell.place(inner)
    content = inner.bbox()
    inside = grow(content, ring.clearance_um)

    # rings
    if ring.kind == "ptap":
        sides = tap_ring(cell, inside, "psd", "psc")
    elif ring.kind == "ntap":
        sides = tap_ring(cell, inside, "nsd", "nsc")
        cell.paint("nwell", grow(inside, TAP_WIDTH + pdk.WELL_OVER_TAP))
    else:
        sides = tap_ring(cell, inside, "psd", "psc")
        well_inside = grow(inside, TAP_WIDTH + TAP_TO_NWELL)
        for side in frame(well_inside, DNW_RING_WIDTH):
            cell.paint("nwell", side)
        tap_inside = grow(well_inside, (DNW_RING_WIDTH - TAP_WIDTH) / 2)
        well_taps = tap_ring(cell, tap_inside, "nsd", "nsc")
        cell.paint("dnwell", grow(well_inside, pdk.NWELL_INSIDE_DNWELL))

    # tie to the ring
    layer, box = inner.port_boxes[ring.tie]
    cell.paint(layer, box)
    bridge(cell, inner, layer, box, sides)

    # ports
    for name in ring.inner.ports:
        if name == ring.tie:
            cell.port(ring.port, "m1", metal(sides[0]))
            continue
        layer, box = inner.port_boxes[name]
        cell.paint(layer, box)
        cell.port(name, layer, box)
    if ring.kind == "dnw":
        cell.port(WELL, "m1", metal(well_taps[0]))
    return cell


def bridge(cell: magic.Layout, inner: magic.Layout, layer: str, box: magic.Box,
           sides: list[magic.Box]) -> None:
    """Join a port to the ring's bottom side on metal1, straight down."""
    if layer != "m1":
        raise RingError(f"tie: the tied port lies on {layer}, the ring is joined on m1")
    bottom = sides[0]
    path = (box[0], metal(bottom)[1], box[2], box[1])
    crossed = [other for name, other in inner.boxes if name == "m1" and other[3] <= box[1]
               and other[0] < path[2] and path[0] < other[2] and other[3] > path[1]]
    if crossed:
        raise RingError(f"tie: the way down from the tied port crosses metal1 at {crossed[0]}")
    cell.paint("m1", path)
