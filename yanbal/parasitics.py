# ----------------------------------------------------------------------
# parasitics.py             schematic views with their drawn parasitics
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy
from scipy import ndimage, sparse
from scipy.sparse import linalg

from yanbal import magic, pdk
from yanbal.primitives import mim, module_of, nfet, resistor, ring


class ParasiticsError(ValueError):
    pass


# ----------------------------------------------------------------------
# Kit values
# ----------------------------------------------------------------------
# Nominal values of the extract section of the kit's Magic technology,
# $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, style ngspice():
# sheet resistance in ohm per square ("resist", milliohm there), contact
# resistance in ohm per cut ("contact"), capacitance to substrate in
# aF/um^2 and aF/um ("defaultareacap", "defaultperimeter") and sidewall
# coupling in aF/um with its offset in um ("defaultsidewall").

PLANES = ("active", "li", "m1", "m2", "m3", "m4", "m5")

SHEET_OHM    = {"poly": 48.2, "diff": 120.0, "li": 12.8, "m1": 0.125, "m2": 0.125,
                "m3": 0.047, "m4": 0.047, "m5": 0.029}
AREA_AF      = {"poly": 106.13, "li": 36.99, "m1": 25.78, "m2": 17.5, "m3": 12.37,
                "m4": 8.42, "m5": 6.32}
PERIMETER_AF = {"poly": 55.27, "li": 40.70, "m1": 40.57, "m2": 37.76, "m3": 40.99,
                "m4": 36.68, "m5": 38.85}
SIDEWALL_AF  = {"poly": (16.0, 0.0), "li": (25.5, 0.14), "m1": (44.0, 0.25),
                "m2": (50.0, 0.3), "m3": (74.0, 0.40), "m4": (94.0, 0.57),
                "m5": (155.0, 0.5)}

# An upper conductor over a lower one ("defaultoverlap",
# "defaultsideoverlap"): area in aF/um^2, then the fringe of the upper's
# edges down and of the lower's edges up in aF/um. "diff" is diffusion
# and tap, "poly" is poly, gates and resistor heads.
OVERLAP_AF = {
    ("li", "diff"): (55.3, 44.27, 0.0),    ("li", "poly"): (94.16, 51.85, 25.14),
    ("m1", "diff"): (33.6, 43.10, 0.0),    ("m1", "poly"): (44.81, 46.72, 16.69),
    ("m1", "li"):   (114.20, 59.50, 34.70),
    ("m2", "diff"): (20.8, 39.54, 0.0),    ("m2", "poly"): (24.50, 41.22, 11.17),
    ("m2", "li"):   (37.56, 46.28, 21.74), ("m2", "m1"):   (133.86, 67.05, 48.19),
    ("m3", "diff"): (14.2, 42.25, 0.0),    ("m3", "poly"): (16.06, 43.53, 9.18),
    ("m3", "li"):   (20.79, 46.71, 15.08), ("m3", "m1"):   (34.54, 54.81, 26.68),
    ("m3", "m2"):   (86.19, 69.85, 44.43),
    ("m4", "diff"): (9.41, 37.57, 0.0),    ("m4", "poly"): (10.01, 38.11, 6.35),
    ("m4", "li"):   (11.67, 39.71, 10.14), ("m4", "m1"):   (15.03, 42.56, 16.42),
    ("m4", "m2"):   (20.33, 46.38, 22.33), ("m4", "m3"):   (84.03, 70.52, 42.64),
    ("m5", "diff"): (6.88, 39.52, 0.0),    ("m5", "poly"): (7.21, 39.91, 6.49),
    ("m5", "li"):   (8.03, 41.15, 7.64),   ("m5", "m1"):   (9.48, 43.19, 12.02),
    ("m5", "m2"):   (11.34, 45.59, 15.69), ("m5", "m3"):   (19.63, 54.15, 27.84),
    ("m5", "m4"):   (68.33, 82.82, 46.98),
}
CONDUCTORS = ("diff", "poly", *PLANES[1:])

# Fringe fields reach 8 um ("sidehalo", "fringeshieldhalo"). Magic puts
# the share of an edge's fringe that lands between d0 and d1 from it at
# 2/pi (atan(k d1) - atan(k d0)), k being 0.02/um times the area value of
# the pair (FRINGE_MULT of Magic's extract/ExtTech.c).
HALO_UM = 8.0
FRINGE_PER_AF = 0.02

# Contact cuts: planes joined, ohm per cut, then cut side, space and the
# border that Magic's contact area keeps around its cuts in um (licon.1,
# licon.2, ct.1, ct.2, via.1a, via.2, via.4a, via2.1a, via2.2, via2.4,
# via3.1, via3.2, via3.4, via4.1, via4.2, via4.4).
CONTACTS = {
    "pc":   ("active", "li", 152.0, 0.17, 0.17, 0.0),
    "ndc":  ("active", "li", 185.0, 0.17, 0.17, 0.0),
    "mcon": ("li", "m1", 9.3, 0.17, 0.19, 0.0),
    "via1": ("m1", "m2", 4.5, 0.15, 0.17, 0.055),
    "via2": ("m2", "m3", 3.41, 0.2, 0.2, 0.04),
    "via3": ("m3", "m4", 3.41, 0.2, 0.2, 0.06),
    "via4": ("m4", "m5", 0.38, 0.8, 0.8, 0.19),
}

# Planes of each drawn layer. The MIM top plate (mimcap) is left out:
# Magic puts its plane above all metals with no parasitics, and the plate
# reaches metal4 through mimcc. A resistor head (xpc) joins local
# interconnect without resistance, since the kit's poly resistor models
# hold their heads and head contacts.
LAYERS = {
    "poly": ("active",), "pc": ("active", "li"),
    "ndiff": ("active",), "ndc": ("active", "li"),
    "psd": ("active",), "psc": ("active", "li"),
    "xpc": ("active", "li"), "xhrpoly": ("active",), "uhrpoly": ("active",),
    "li": ("li",), "mcon": ("li", "m1"),
    "m1": ("m1",), "via1": ("m1", "m2"), "m2": ("m2",), "via2": ("m2", "m3"),
    "m3": ("m3",), "via3": ("m3", "m4"), "m4": ("m4",), "mimcc": ("m4",),
    "via4": ("m4", "m5"), "m5": ("m5",), "mimcap": (),
}

# Kinds of active-plane cells
EMPTY, POLY, GATE, DIFF, TAP, HEAD, BODY = range(7)


def fraction(k: float, near: float, far: float) -> float:
    return 0.6366 * (math.atan(k * far) - math.atan(k * near))


# ----------------------------------------------------------------------
# Raster of the drawn layout
# ----------------------------------------------------------------------
# The box edges cut the drawing into a grid of cells. Each plane holds
# the net of every cell it covers, -1 where it holds nothing, and the
# active plane also holds the kind of each cell.

@dataclass
class Raster:
    xs: numpy.ndarray
    ys: numpy.ndarray
    nets: dict[str, numpy.ndarray]
    kinds: numpy.ndarray
    contacts: list[tuple[str, tuple[int, int, int, int], magic.Box]]
    names: list[str] = field(default_factory=list)

    def cell(self, x: float, y: float) -> tuple[int, int]:
        i = int(numpy.searchsorted(self.xs, x, side="right")) - 1
        j = int(numpy.searchsorted(self.ys, y, side="right")) - 1
        if not (0 <= i < len(self.xs) - 1 and 0 <= j < len(self.ys) - 1):
            raise ParasiticsError(f"point ({x}, {y}) lies outside the drawing")
        return i, j

    def net_at(self, plane: str, x: float, y: float) -> int:
        return int(self.nets[plane][self.cell(x, y)])

    def area(self) -> numpy.ndarray:
        return numpy.outer(numpy.diff(self.xs), numpy.diff(self.ys))


def grid_units(value: float) -> int:
    return round(value / pdk.GRID)


def rasterise(layout: magic.Layout) -> Raster:
    if not layout.boxes:
        raise ParasiticsError(f"{layout.cell}: nothing drawn")
    unknown = sorted({layer for layer, _ in layout.boxes if layer not in LAYERS})
    if unknown:
        raise ParasiticsError(f"{layout.cell}: no parasitics known for layers {', '.join(unknown)}")

    # grid and layer masks
    xs = sorted({grid_units(v) for _, box in layout.boxes for v in (box[0], box[2])})
    ys = sorted({grid_units(v) for _, box in layout.boxes for v in (box[1], box[3])})
    x_index = {v: i for i, v in enumerate(xs)}
    y_index = {v: j for j, v in enumerate(ys)}
    shape = (len(xs) - 1, len(ys) - 1)
    masks = {layer: numpy.zeros(shape, bool) for layer in LAYERS}
    contacts = []
    for layer, box in layout.boxes:
        span = (x_index[grid_units(box[0])], y_index[grid_units(box[1])],
                x_index[grid_units(box[2])], y_index[grid_units(box[3])])
        masks[layer][span[0]:span[2], span[1]:span[3]] = True
        if layer in CONTACTS:
            contacts.append((layer, span, box))

    # active plane kinds
    poly = masks["poly"] | masks["pc"]
    diff = masks["ndiff"] | masks["ndc"]
    kinds = numpy.full(shape, EMPTY, numpy.int8)
    kinds[masks["xhrpoly"] | masks["uhrpoly"]] = BODY
    kinds[masks["xpc"]] = HEAD
    kinds[masks["psd"] | masks["psc"]] = TAP
    kinds[diff] = DIFF
    kinds[poly] = POLY
    kinds[poly & diff] = GATE

    # pieces of each conductor
    conductors = {"poly": (kinds == POLY) | (kinds == GATE), "diff": kinds == DIFF,
                  "tap": kinds == TAP, "head": kinds == HEAD}
    for plane in PLANES[1:]:
        conductors[plane] = numpy.zeros(shape, bool)
        for layer, planes in LAYERS.items():
            if plane in planes:
                conductors[plane] |= masks[layer]
    four = ndimage.generate_binary_structure(2, 1)
    pieces = {}
    count = 0
    for name, mask in conductors.items():
        labels, found = ndimage.label(mask, structure=four)
        pieces[name] = numpy.where(labels > 0, labels - 1 + count, -1)
        count += found

    # pieces joined by contacts
    parent = list(range(count))

    def root(a: int) -> int:
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    joins = [("pc", "poly", "li"), ("ndc", "diff", "li"), ("psc", "tap", "li"),
             ("xpc", "head", "li"), ("mcon", "li", "m1"), ("via1", "m1", "m2"),
             ("via2", "m2", "m3"), ("via3", "m3", "m4"), ("via4", "m4", "m5")]
    for layer, lower, upper in joins:
        both = masks[layer] & (pieces[lower] >= 0) & (pieces[upper] >= 0)
        pairs = numpy.unique(numpy.stack([pieces[lower][both], pieces[upper][both]]), axis=1)
        for a, b in pairs.T:
            parent[root(int(a))] = root(int(b))

    # nets
    roots: dict[int, int] = {}
    for a in range(count):
        roots.setdefault(root(a), len(roots))
    # A cell without a piece (-1) takes the last entry, no net.
    lookup = numpy.array([roots[root(a)] for a in range(count)] + [-1])
    nets = {"active": numpy.full(shape, -1)}
    for name in ("poly", "diff", "tap", "head"):
        nets["active"] = numpy.where(pieces[name] >= 0, lookup[pieces[name]], nets["active"])
    for plane in PLANES[1:]:
        nets[plane] = lookup[pieces[plane]]
    return Raster(numpy.array(xs) * pdk.GRID, numpy.array(ys) * pdk.GRID, nets, kinds, contacts,
                  [""] * len(roots))


def name_ports(raster: Raster, layout: magic.Layout) -> None:
    for name, (layer, box) in layout.port_boxes.items():
        net = raster.net_at(LAYERS[layer][-1], (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        if net < 0:
            raise ParasiticsError(f"{layout.cell}: port {name} lies on no drawn {layer}")
        if raster.names[net] and raster.names[net] != name:
            raise ParasiticsError(f"{layout.cell}: ports {raster.names[net]} and {name} are shorted")
        raster.names[net] = name


# ----------------------------------------------------------------------
# Capacitance
# ----------------------------------------------------------------------
# Magic's 2.5-D model of the stack. The area of a conductor couples to
# the nearest conductor below it, or to substrate. Its edges fringe to
# substrate, less the share that lands on conductors below and on the
# nearest neighbour in its own plane; the sidewall couples to that
# neighbour; the fringe couples to the conductors below and above it up
# to that neighbour. The kit's resistor models hold a head's area, so a
# head gives its edges only, as poly, with the local interconnect that
# covers it.

@dataclass
class Stack:
    """Nearest conductor below and above each cell of one plane, coded as in CONDUCTORS."""
    below_net: numpy.ndarray
    below: numpy.ndarray                # -2 for nothing, -1 for a resistor body
    above_net: numpy.ndarray
    above: numpy.ndarray


def stack(raster: Raster, index: int, bodies_shield: bool) -> Stack:
    shape = raster.kinds.shape
    below_net, below = numpy.full(shape, -1), numpy.full(shape, -2)
    for plane in PLANES[:index]:
        net = raster.nets[plane]
        present = net >= 0
        if plane == "active":
            code = numpy.where((raster.kinds == DIFF) | (raster.kinds == TAP), 0, 1)
            if bodies_shield:
                present = present | (raster.kinds == BODY)
                code = numpy.where(raster.kinds == BODY, -1, code)
        else:
            code = numpy.full(shape, CONDUCTORS.index(plane))
        below_net = numpy.where(present, net, below_net)
        below = numpy.where(present, code, below)
    above_net, above = numpy.full(shape, -1), numpy.full(shape, -2)
    for plane in reversed(PLANES[index + 1:]):
        present = raster.nets[plane] >= 0
        above_net = numpy.where(present, raster.nets[plane], above_net)
        above = numpy.where(present, CONDUCTORS.index(plane), above)
    return Stack(below_net, below, above_net, above)


def capacitances(raster: Raster, substrate: int) -> dict[tuple[int, int], float]:
    """Capacitance in fF between pairs of nets, the substrate as net substrate."""
    found: dict[tuple[int, int], float] = {}

    def add(a: int, b: int, attofarad: float) -> None:
        if a != b and a >= 0 and b >= 0:
            key = (min(a, b), max(a, b))
            found[key] = found.get(key, 0.0) + attofarad / 1000

    area = raster.area()
    for index, plane in enumerate(PLANES):
        net = raster.nets[plane]
        covered = edged = net >= 0
        if plane == "active":
            covered = raster.kinds == POLY
            edged = covered | (raster.kinds == HEAD)
        if not edged.any():
            continue
        name = "poly" if plane == "active" else plane

        # area
        shields = stack(raster, index, bodies_shield=True)
        for i, j in zip(*numpy.nonzero(covered)):
            lower = shields.below[i, j]
            if lower == -2:
                add(net[i, j], substrate, AREA_AF[name] * area[i, j])
            elif lower >= 0:
                value = OVERLAP_AF[name, CONDUCTORS[lower]][0]
                add(net[i, j], shields.below_net[i, j], value * area[i, j])

        # edges
        edges(raster, index, edged, stack(raster, index, bodies_shield=False), substrate, add)
    return found


def edges(raster: Raster, index: int, edged: numpy.ndarray, fringe: Stack, substrate: int,
          add) -> None:
    plane = PLANES[index]
    name = "poly" if plane == "active" else plane
    net = raster.nets[plane].tolist()
    own = edged.tolist()
    body = (raster.kinds == BODY) if plane == "active" else numpy.zeros_like(edged)
    body = body.tolist()
    below_net, below = fringe.below_net.tolist(), fringe.below.tolist()
    above_net, above = fringe.above_net.tolist(), fringe.above.tolist()
    sidewall, offset = SIDEWALL_AF[name]
    perimeter = PERIMETER_AF[name]
    k_substrate = FRINGE_PER_AF * AREA_AF[name]
    down = [OVERLAP_AF.get((name, other), (0.0, 0.0, 0.0)) for other in CONDUCTORS]
    up = [OVERLAP_AF.get((other, name), (0.0, 0.0, 0.0)) for other in CONDUCTORS]
    xs, ys = raster.xs.tolist(), raster.ys.tolist()
    nx, ny = len(xs) - 1, len(ys) - 1

    def walk(cells: list[tuple[int, int]], coords: list[float], start: int, step: int,
             length: float, edge_net: int) -> None:
        edge = coords[start + (step > 0)]
        to_substrate = perimeter * length
        position = start + step
        while 0 <= position < len(cells):
            i, j = cells[position]
            low, high = coords[position], coords[position + 1]
            near, far = (low - edge, high - edge) if step > 0 else (edge - high, edge - low)
            if near >= HALO_UM:
                break
            far = min(far, HALO_UM)

            # neighbour in the plane
            if own[i][j]:
                add(edge_net, net[i][j], sidewall * length / (near + offset) / 2)
                to_substrate -= perimeter * length * (1 - fraction(k_substrate, 0, near))
                break

            # fringe below and above
            if below[i][j] >= 0:
                area_af, fringe_af, _ = down[below[i][j]]
                add(edge_net, below_net[i][j],
                    fringe_af * length * fraction(FRINGE_PER_AF * area_af, near, far))
                to_substrate -= perimeter * length * fraction(k_substrate, near, far)
            if above[i][j] >= 0:
                area_af, _, fringe_af = up[above[i][j]]
                add(edge_net, above_net[i][j],
                    fringe_af * length * fraction(FRINGE_PER_AF * area_af, near, far))
            position += step
        add(edge_net, substrate, to_substrate)

    # Each of two facing edges takes half of their sidewall coupling.
    # Poly goes on into a gate or a resistor body, so its side there is
    # no edge.
    def outside(i: int, j: int, here: int) -> bool:
        return net[i][j] != here and not body[i][j]

    for j in range(ny):
        cells = [(i, j) for i in range(nx)]
        for i in range(nx):
            if own[i][j]:
                if i == nx - 1 or outside(i + 1, j, net[i][j]):
                    walk(cells, xs, i, 1, ys[j + 1] - ys[j], net[i][j])
                if i == 0 or outside(i - 1, j, net[i][j]):
                    walk(cells, xs, i, -1, ys[j + 1] - ys[j], net[i][j])
    for i in range(nx):
        cells = [(i, j) for j in range(ny)]
        for j in range(ny):
            if own[i][j]:
                if j == ny - 1 or outside(i, j + 1, net[i][j]):
                    walk(cells, ys, j, 1, xs[i + 1] - xs[i], net[i][j])
                if j == 0 or outside(i, j - 1, net[i][j]):
                    walk(cells, ys, j, -1, xs[i + 1] - xs[i], net[i][j])


# ----------------------------------------------------------------------
# Resistance
# ----------------------------------------------------------------------
# Each net is a mesh of its cells: sheet resistance between neighbours in
# a plane, contact cuts between planes, the cuts of a contact shared over
# its cells by area. Terminals that draw equal currents see the port
# through one resistor that dissipates what the mesh does; for a finger
# or a row fed from one end this is the usual third of its resistance,
# from both ends the twelfth.

@dataclass
class Terminal:
    cells: list[tuple[str, int, int]]
    weights: list[float]


def cuts(side_um: float, cut_um: float, space_um: float, border_um: float) -> int:
    return max(1, math.floor((side_um - 2 * border_um + space_um) / (cut_um + space_um) + 1e-9))


def mesh(raster: Raster, net: int) -> tuple[sparse.csr_matrix, dict[tuple[str, int, int], int]]:
    """Conductance matrix of one net and the node of each of its cells."""
    widths, heights = numpy.diff(raster.xs), numpy.diff(raster.ys)
    nodes: dict[tuple[str, int, int], int] = {}
    numbers = {}
    rows, columns, values = [], [], []

    def link(a: numpy.ndarray, b: numpy.ndarray, siemens: numpy.ndarray) -> None:
        rows.extend([a, b, a, b])
        columns.extend([a, b, b, a])
        values.extend([siemens, siemens, -siemens, -siemens])

    # sheets
    for plane in PLANES:
        inside = raster.nets[plane] == net
        if plane == "active":
            inside &= numpy.isin(raster.kinds, (POLY, GATE, DIFF))
            ohms = numpy.where(raster.kinds == DIFF, SHEET_OHM["diff"], SHEET_OHM["poly"])
        else:
            ohms = numpy.full(inside.shape, SHEET_OHM[plane])
        number = numpy.full(inside.shape, -1)
        found = numpy.argwhere(inside)
        number[inside] = numpy.arange(len(nodes), len(nodes) + len(found))
        nodes.update({(plane, int(i), int(j)): int(number[i, j]) for i, j in found})
        numbers[plane] = number

        pair = (number[:-1, :] >= 0) & (number[1:, :] >= 0)
        i, j = numpy.nonzero(pair)
        ohm = (ohms[i, j] * widths[i] + ohms[i + 1, j] * widths[i + 1]) / (2 * heights[j])
        link(number[i, j], number[i + 1, j], 1 / ohm)
        pair = (number[:, :-1] >= 0) & (number[:, 1:] >= 0)
        i, j = numpy.nonzero(pair)
        ohm = (ohms[i, j] * heights[j] + ohms[i, j + 1] * heights[j + 1]) / (2 * widths[i])
        link(number[i, j], number[i, j + 1], 1 / ohm)

    # contacts
    area = raster.area()
    for layer, (i0, j0, i1, j1), box in raster.contacts:
        lower, upper, ohm_per_cut, cut, space, border = CONTACTS[layer]
        low, high = numbers[lower][i0:i1, j0:j1], numbers[upper][i0:i1, j0:j1]
        joined = (low >= 0) & (high >= 0)
        if joined.any():
            count = (cuts(box[2] - box[0], cut, space, border)
                     * cuts(box[3] - box[1], cut, space, border))
            share = area[i0:i1, j0:j1] / area[i0:i1, j0:j1].sum()
            link(low[joined], high[joined], count / ohm_per_cut * share[joined])

    size = len(nodes)
    empty = numpy.zeros(0)
    matrix = sparse.coo_matrix(
        (numpy.concatenate(values or [empty]),
         (numpy.concatenate(rows or [empty]).astype(int), numpy.concatenate(columns or [empty]).astype(int))),
        shape=(size, size))
    return matrix.tocsr(), nodes


def series_ohm(raster: Raster, net: int, ground: list[tuple[str, int, int]],
               terminals: list[Terminal]) -> float:
    """One resistor from ground to terminals of equal currents, by dissipation."""
    matrix, nodes = mesh(raster, net)
    missing = [cell for terminal in terminals for cell in terminal.cells if cell not in nodes]
    missing += [cell for cell in ground if cell not in nodes]
    if missing or not ground or not all(terminal.cells for terminal in terminals):
        raise ParasiticsError(f"net {raster.names[net] or net}: a terminal lies off its mesh")
    current = numpy.zeros(len(nodes))
    for terminal in terminals:
        total = sum(terminal.weights)
        for cell, weight in zip(terminal.cells, terminal.weights):
            current[nodes[cell]] += weight / total / len(terminals)
    fixed = {nodes[cell] for cell in ground}
    free = numpy.array([node for node in range(len(nodes)) if node not in fixed])
    voltage = linalg.spsolve(matrix[free][:, free].tocsc(), current[free])
    if not numpy.all(numpy.isfinite(voltage)):
        raise ParasiticsError(f"net {raster.names[net] or net}: its terminals are not joined to it")
    return float(current[free] @ voltage)


def cells_in(raster: Raster, plane: str, box: magic.Box, kinds: tuple[int, ...] = ()) -> Terminal:
    i0, i1 = numpy.searchsorted(raster.xs, [box[0] + 1e-6, box[2] - 1e-6])
    j0, j1 = numpy.searchsorted(raster.ys, [box[1] + 1e-6, box[3] - 1e-6])
    area = raster.area()
    cells, weights = [], []
    for i in range(i0 - 1, i1):
        for j in range(j0 - 1, j1):
            if raster.nets[plane][i, j] >= 0 and (not kinds or raster.kinds[i, j] in kinds):
                cells.append((plane, int(i), int(j)))
                weights.append(float(area[i, j]))
    return Terminal(cells, weights)


def edge_cells(raster: Raster, x: float, side: int, y0: float, y1: float) -> Terminal:
    """Diffusion cells beside the vertical line x, left (side -1) or right, from y0 to y1."""
    i = int(numpy.searchsorted(raster.xs, x - 1e-6)) - (1 if side < 0 else 0)
    heights = numpy.diff(raster.ys)
    cells, weights = [], []
    for j, height in enumerate(heights):
        if y0 - 1e-6 <= raster.ys[j] and raster.ys[j + 1] <= y1 + 1e-6 and raster.kinds[i, j] == DIFF:
            cells.append(("active", i, j))
            weights.append(float(height))
    return Terminal(cells, weights)


def net_of(raster: Raster, terminal: Terminal) -> int:
    found = {int(raster.nets[plane][i, j]) for plane, i, j in terminal.cells}
    if len(found) != 1:
        raise ParasiticsError(f"a device terminal lies on {len(found)} nets")
    return found.pop()


# ----------------------------------------------------------------------
# Devices of each part kind
# ----------------------------------------------------------------------
# Each terminal is a net and, where the net's resistance reaches it, the
# drawn cells that feed it.

@dataclass
class Device:
    name: str
    model: str
    terminals: list[tuple[int, Terminal | None]]
    values: str


def count(devices: list[Device], prefix: str) -> int:
    return sum(1 for device in devices if device.name.startswith(prefix))


def junction(width_um: float, height_um: float, share: float) -> tuple[float, float]:
    """Area and perimeter of a diffusion column, or of a share of it, um^2 and um."""
    return width_um * height_um * share, 2 * (width_um + height_um) * share


def nfet_devices(device: nfet.Nfet, layout: magic.Layout, raster: Raster,
                 roles: dict[str, str]) -> list[Device]:
    diffusion = [box for layer, box in layout.boxes if layer == "ndiff"]
    if len(diffusion) != 1:
        raise ParasiticsError(f"{layout.cell}: {len(diffusion)} diffusions, one row is needed")
    x0, y0, x1, y1 = diffusion[0]
    gates = sorted(box for layer, box in layout.boxes if layer == "poly"
                   and box[1] < y0 and box[3] > y1 and x0 < box[0] and box[2] < x1)
    height = magic.snap(y1 - y0)
    nets = {role: raster.names.index(name) for role, name in roles.items()}

    # Each finger takes half of a diffusion column that it shares and all
    # of an end column, as Magic does. Magic gives a dummy, whose two
    # terminals are one net, its left column only, and so does this view.
    bounds = [x0, *[v for gate in gates for v in (gate[0], gate[2])], x1]
    columns = [bounds[2 * k + 1] - bounds[2 * k] for k in range(len(gates) + 1)]
    shares = [1.0] + [0.5] * (len(gates) - 1) + [1.0]

    found = []
    for k, gate in enumerate(gates):
        gate_cells = cells_in(raster, "active", (gate[0], y0, gate[2], y1), (GATE,))
        left, right = edge_cells(raster, gate[0], -1, y0, y1), edge_cells(raster, gate[2], 1, y0, y1)
        g, a, b = net_of(raster, gate_cells), net_of(raster, left), net_of(raster, right)
        size = f"w={height:g} l={magic.snap(gate[2] - gate[0]):g}"
        sides = [(left, a, junction(columns[k], height, shares[k])),
                 (right, b, junction(columns[k + 1], height, shares[k + 1]))]

        # dummy
        if g == a == b == nets["S"]:
            area, perimeter = sides[0][2]
            found.append(Device(f"XD{count(found, 'XD') + 1}", nfet.DEVICE,
                                [(g, None), (g, None), (g, None), (nets["B"], None)],
                                f"{size} ad={area:.6g} as=0 pd={perimeter:.6g} ps=0"))
            continue

        # finger
        if g != nets["G"] or {a, b} != {nets["D"], nets["S"]}:
            raise ParasiticsError(f"{layout.cell}: the finger at x={gate[0]} is wired as neither "
                                  "a device nor a dummy")
        drain, source = sorted(sides, key=lambda side: side[1] != nets["D"])
        found.append(Device(
            f"XM{count(found, 'XM') + 1}", nfet.DEVICE,
            [(nets["D"], drain[0]), (g, gate_cells), (nets["S"], source[0]), (nets["B"], None)],
            f"{size} ad={drain[2][0]:.6g} as={source[2][0]:.6g} "
            f"pd={drain[2][1]:.6g} ps={source[2][1]:.6g}"))

    fingers = count(found, "XM")
    if fingers != device.fingers or len(found) - fingers != 2 * device.dummies:
        raise ParasiticsError(f"{layout.cell}: {fingers} fingers and {len(found) - fingers} dummies "
                              f"drawn, the schematic has {device.fingers} and {2 * device.dummies}")
    return found


def resistor_devices(array: resistor.ResistorArray, layout: magic.Layout, raster: Raster,
                     roles: dict[str, str]) -> list[Device]:
    bodies = sorted(box for layer, box in layout.boxes if layer == resistor.BODIES[array.kind])
    heads = [box for layer, box in layout.boxes if layer == "xpc"]
    supply = raster.names.index(roles["VSS"])
    values = f"l={array.length_um:g}"
    found = []
    for body in bodies:
        ends = sorted((head for head in heads if head[0] == body[0] and head[2] == body[2]
                       and (head[3] == body[1] or head[1] == body[3])), key=lambda box: box[1])
        if len(ends) != 2:
            raise ParasiticsError(f"{layout.cell}: the resistor at x={body[0]} has {len(ends)} heads")
        low, high = (cells_in(raster, "li", head) for head in ends)
        a, b = net_of(raster, low), net_of(raster, high)
        if a == b == supply:
            found.append(Device(f"XD{count(found, 'XD') + 1}", array.model,
                                [(supply, None), (supply, None), (supply, None)], values))
        else:
            found.append(Device(f"XR{count(found, 'XR') + 1}", array.model,
                                [(a, low), (b, high), (supply, None)], values))

    units = count(found, "XR")
    if units != array.units or len(found) - units != 2 * array.dummies:
        raise ParasiticsError(f"{layout.cell}: {units} units and {len(found) - units} dummies drawn, "
                              f"the schematic has {array.units} and {2 * array.dummies}")
    return found


def mim_devices(array: mim.MimArray, layout: magic.Layout, raster: Raster,
                roles: dict[str, str]) -> list[Device]:
    caps = sorted(box for layer, box in layout.boxes if layer == "mimcap")
    contacts = [box for layer, box in layout.boxes if layer == "mimcc"]
    supply = raster.names.index(roles[mim.SUPPLY])
    values = f"w={array.width_um:g} l={array.length_um:g}"
    units = dict.fromkeys((name for name, _ in array.groups), 0)
    found = []
    for cap in caps:
        inside = [box for box in contacts if cap[0] <= box[0] and box[2] <= cap[2]
                  and cap[1] <= box[1] and box[3] <= cap[3]]
        if len(inside) != 1:
            raise ParasiticsError(f"{layout.cell}: the MIM unit at {cap[:2]} has {len(inside)} contacts")
        top, bottom = cells_in(raster, "m4", inside[0]), cells_in(raster, "m3", cap)
        a, b = net_of(raster, top), net_of(raster, bottom)
        if a == b == supply:
            found.append(Device(f"XD{count(found, 'XD') + 1}", mim.MODEL, [(a, None), (b, None)],
                                values))
            continue
        group = raster.names[a].removesuffix("_TOP")
        if group not in units or mim.plates(group) != [raster.names[a], raster.names[b]]:
            raise ParasiticsError(f"{layout.cell}: the MIM unit at {cap[:2]} joins "
                                  f"{raster.names[a] or a} and {raster.names[b] or b}")
        units[group] += 1
        found.append(Device(f"X{group}_{units[group]}", mim.MODEL, [(a, top), (b, bottom)], values))

    wanted = dict(array.groups)
    dummies = (array.rows + 2) * (array.columns + 2) - sum(wanted.values())
    if units != wanted or count(found, "XD") != dummies:
        raise ParasiticsError(f"{layout.cell}: units {units} and {count(found, 'XD')} dummies "
                              f"drawn, the schematic has {wanted} and {dummies}")
    return found


DEVICES = {nfet.Nfet: nfet_devices, resistor.ResistorArray: resistor_devices,
           mim.MimArray: mim_devices}


# ----------------------------------------------------------------------
# View
# ----------------------------------------------------------------------

def drawing(item) -> tuple[object, magic.Layout, dict[str, str]]:
    """The inner primitive, its drawing and the port of each schematic role."""
    if isinstance(item, ring.Ring):
        if item.kind != "ptap":
            raise ParasiticsError(f"{item.cell}: a {item.kind} ring is no part of the LNA core, "
                                  "which places its parts in p-tap rings")
        if type(item.inner) not in DEVICES:
            raise TypeError(f"{type(item.inner).__name__} in a ring is no part of the LNA core")
        return item.inner, ring.draw(item), dict(zip(item.inner.ports, item.ports))
    if type(item) is nfet.Nfet:
        return item, nfet.draw(item), dict(zip(item.ports, item.ports))
    raise TypeError(f"{type(item).__name__} is no part of the LNA core")


def view(item) -> str:
    """The schematic of a core part with the parasitics of its drawing."""
    inner, layout, roles = drawing(item)
    header = f".subckt {item.cell} {' '.join(item.ports)}"
    if header not in module_of(item).netlist(item).splitlines():
        raise ParasiticsError(f"{item.cell}: the schematic holds no subcircuit of its ports")

    # nets and devices
    raster = rasterise(layout)
    name_ports(raster, layout)
    taps = numpy.unique(raster.nets["active"][raster.kinds == TAP])
    if len(taps) != 1:
        raise ParasiticsError(f"{layout.cell}: {len(taps)} tap nets, one substrate is needed")
    devices = DEVICES[type(inner)](inner, layout, raster, roles)
    inner_nets = []
    for device in devices:
        for net, _ in device.terminals:
            if not raster.names[net]:
                raster.names[net] = f"N{len(inner_nets) + 1}"
                inner_nets.append(net)

    # resistance, port to terminals and along inner nets
    resistors = []
    nodes = {}
    fed: dict[int, list[tuple[Device, int]]] = {}
    for device in devices:
        for place, (net, terminal) in enumerate(device.terminals):
            if terminal is not None:
                fed.setdefault(net, []).append((device, place))
    for net, users in fed.items():
        name = raster.names[net]
        terminals = [device.terminals[place][1] for device, place in users]
        if net in inner_nets:
            for rank, (device, place) in enumerate(users):
                nodes[device.name, place] = f"{name}_{rank + 1}"
                if rank:
                    ohm = series_ohm(raster, net, terminals[0].cells, [terminals[rank]])
                    resistors.append(f"{name}_1 {name}_{rank + 1} {ohm:.4g}")
            continue
        layer, box = layout.port_boxes[name]
        ground = [(LAYERS[layer][-1], *raster.cell((box[0] + box[2]) / 2, (box[1] + box[3]) / 2))]
        resistors.append(f"{name} {name}_1 {series_ohm(raster, net, ground, terminals):.4g}")
        for device, place in users:
            nodes[device.name, place] = f"{name}_1"

    # capacitance
    capacitors = []
    for (a, b), femtofarad in sorted(capacitances(raster, int(taps[0])).items()):
        if not (raster.names[a] and raster.names[b]):
            raise ParasiticsError(f"{layout.cell}: a drawn net is neither a port nor a device terminal")
        ends = [f"{raster.names[net]}_1" if net in inner_nets else raster.names[net] for net in (a, b)]
        capacitors.append(f"{ends[0]} {ends[1]} {femtofarad:.4g}f")

    # netlist
    lines = []
    for device in devices:
        wires = [nodes.get((device.name, place), raster.names[net])
                 for place, (net, _) in enumerate(device.terminals)]
        lines.append(f"{device.name} {' '.join(wires)} {device.model} {device.values}")
    rule = "* " + "-" * 70
    return "\n".join([
        rule,
        f"* {item.cell}.spice   generated by yanbal.parasitics",
        rule,
        f"* schematic of {item.cell} with the parasitics of its drawing",
        "",
        header,
        "",
        "* devices",
        *lines,
        "",
        "* wiring, contact and gate resistance, ohm",
        *(f"R{index + 1} {line}" for index, line in enumerate(resistors)),
        "",
        "* plates and wiring, to substrate and between nets",
        *(f"C{index + 1} {line}" for index, line in enumerate(capacitors)),
        "",
        f".ends {item.cell}",
        "",
    ])
