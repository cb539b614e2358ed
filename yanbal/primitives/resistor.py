# ----------------------------------------------------------------------
# resistor.py               poly resistor arrays with dummies
# ----------------------------------------------------------------------

from dataclasses import asdict, dataclass

from yanbal import magic, pdk
from yanbal.primitives import render
from yanbal.primitives.nfet import token

BENCH = "resistor_value.sp.j2"
PORTS = ["A", "B", "VSS"]

MODELS = {"high":  "sky130_fd_pr__res_high_po_0p35",
          "xhigh": "sky130_fd_pr__res_xhigh_po_0p35"}
BODIES = {"high": "xhrpoly", "xhigh": "uhrpoly"}


# ----------------------------------------------------------------------
# Drawing rules, um
# ----------------------------------------------------------------------
# Lengths start at 0.51 um, since the kit's own 0.5 um minimum draws a
# 0.34 um body that Magic's full rules refuse under P+ poly.1a.

STRIPE_SPACE    = pdk.POLY_SPACE            # poly.2, between precision resistors
MIN_LENGTH      = 0.51                      # P+ poly.1a, a body of 0.35 um
HEAD_OVER_MCON  = pdk.POLY_OVER_LICON_END   # licon.8a, xpc around its licon slot

STRIPE_PITCH = pdk.STRIPE_WIDTH + STRIPE_SPACE
PAD_WIDTH    = pdk.VIA1_AREA
MCON_WIDTH   = pdk.STRIPE_WIDTH - 2 * HEAD_OVER_MCON
BUS_WIDTH    = 0.4
VSS_GAP      = 0.2


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class ResistorArray:
    kind: str = "high"
    length_um: float = 1.0
    series: int = 1
    parallel: int = 1
    dummies: int = 1
    name: str = ""

    def __post_init__(self):
        if self.kind not in MODELS:
            raise ValueError(f"kind '{self.kind}' is not one of {', '.join(MODELS)}")
        if self.length_um < MIN_LENGTH - 1e-9:
            raise ValueError(f"length_um {self.length_um} is below the {MIN_LENGTH} um "
                             f"that a {pdk.STRIPE_WIDTH} um body needs")
        if abs(magic.snap(self.length_um) - self.length_um) > 1e-9:
            raise ValueError(f"length_um {self.length_um} is off the {pdk.GRID} um grid")
        if not isinstance(self.series, int) or self.series < 1:
            raise ValueError(f"series is {self.series}, a string needs a whole number of "
                             "units, at least 1")
        if not isinstance(self.parallel, int) or self.parallel < 1:
            raise ValueError(f"parallel is {self.parallel}, an array needs a whole number of "
                             "strings, at least 1")
        if not isinstance(self.dummies, int) or self.dummies < 0:
            raise ValueError(f"dummies is {self.dummies}, a whole number of at least 0 is needed")

    @property
    def model(self) -> str:
        return MODELS[self.kind]

    @property
    def units(self) -> int:
        return self.series * self.parallel

    @property
    def body_um(self) -> float:
        return magic.snap(self.length_um - pdk.LENGTH_OFFSET)

    @property
    def cell(self) -> str:
        if self.name:
            return self.name
        return (f"yanbal_r{self.kind}_l{token(self.length_um)}"
                f"_s{self.series}_p{self.parallel}_d{self.dummies}")

    @property
    def ports(self) -> list[str]:
        return list(PORTS)

    @property
    def device(self) -> "ResistorArray":
        return self

    def settings(self) -> dict:
        return asdict(self)


# ----------------------------------------------------------------------
# Connectivity
# ----------------------------------------------------------------------
# Strings sit side by side, each unit of a string joined to the next by
# its top or bottom head in turn. A string starts on a bottom head.

def nodes(array: ResistorArray, string: int) -> list[str]:
    """Nets along one string, from A through its inner joints to B."""
    inner = [f"N{string + 1}_{joint + 1}" for joint in range(array.series - 1)]
    return ["A", *inner, "B"]


def instances(array: ResistorArray) -> list[tuple[str, str, str]]:
    """Name, first and second net of every unit."""
    found = []
    for string in range(array.parallel):
        nets = nodes(array, string)
        for unit in range(array.series):
            found.append((f"XR{string + 1}_{unit + 1}", nets[unit], nets[unit + 1]))
    return found


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def netlist(array: ResistorArray) -> str:
    return render("resistor.sp.j2", array=array, units=instances(array),
                  generator="yanbal.primitives.resistor")


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

def layout_tcl(array: ResistorArray) -> str:
    return draw(array).tcl()


def stripe_x(index: int) -> float:
    """Centre of stripe index, dummies included."""
    return index * STRIPE_PITCH + pdk.STRIPE_WIDTH / 2


def head(cell: magic.Layout, x: float, y0: float) -> None:
    half = pdk.STRIPE_WIDTH / 2
    cell.paint("xpc", (x - half, y0, x + half, y0 + pdk.HEAD_LENGTH))
    cell.paint("li", (x - half, y0, x + half, y0 + pdk.HEAD_LENGTH))
    cell.paint("mcon", (x - MCON_WIDTH / 2, y0 + HEAD_OVER_MCON,
                        x + MCON_WIDTH / 2, y0 + pdk.HEAD_LENGTH - HEAD_OVER_MCON))


def pad(x: float, y0: float) -> magic.Box:
    """Metal1 over the mcon of a head."""
    end = HEAD_OVER_MCON - pdk.M1_OVER_MCON_END
    return (x - PAD_WIDTH / 2, y0 + end, x + PAD_WIDTH / 2, y0 + pdk.HEAD_LENGTH - end)


def via(cell: magic.Layout, x: float, y: float) -> None:
    half = pdk.VIA1_AREA / 2
    cell.paint("via1", (x - half, y - half, x + half, y + half))


def draw(array: ResistorArray) -> magic.Layout:
    cell = magic.Layout(array.cell)
    body = array.body_um
    stripes = array.units + 2 * array.dummies
    low, high = 0.0, pdk.HEAD_LENGTH + body
    half = pdk.STRIPE_WIDTH / 2

    # stripes and heads
    for index in range(stripes):
        x = stripe_x(index)
        cell.paint(BODIES[array.kind], (x - half, pdk.HEAD_LENGTH, x + half, high))
        head(cell, x, low)
        head(cell, x, high)

    # VSS bar under the row
    row_left = stripe_x(0) - PAD_WIDTH / 2
    row_right = stripe_x(stripes - 1) + PAD_WIDTH / 2
    vss = (row_left, low - VSS_GAP - BUS_WIDTH, row_right, low - VSS_GAP)
    cell.paint("m1", vss)

    # dummies strapped to VSS over their length
    active = range(array.dummies, array.dummies + array.units)
    for index in range(stripes):
        if index not in active:
            x = stripe_x(index)
            cell.paint("m1", (x - PAD_WIDTH / 2, vss[3], x + PAD_WIDTH / 2, pad(x, high)[3]))

    # head pads
    for index in active:
        x = stripe_x(index)
        cell.paint("m1", pad(x, low))
        cell.paint("m1", pad(x, high))

    # head to head joints, alternately at top and bottom
    for string in range(array.parallel):
        first = array.dummies + string * array.series
        for unit in range(array.series - 1):
            left, right = stripe_x(first + unit), stripe_x(first + unit + 1)
            _, y0, _, y1 = pad(left, high if unit % 2 == 0 else low)
            y0, y1 = (y1 - BUS_WIDTH, y1) if unit % 2 == 0 else (y0, y0 + BUS_WIDTH)
            cell.paint("m1", (left, y0, right, y1))

    # A and B buses on metal2, B below A when strings end at the bottom
    left = stripe_x(active[0]) - PAD_WIDTH / 2
    right = stripe_x(active[-1]) + PAD_WIDTH / 2
    bus_a = pdk.HEAD_LENGTH / 2 + BUS_WIDTH
    bus_b = high + pdk.HEAD_LENGTH / 2 if array.series % 2 else pdk.HEAD_LENGTH / 2 - BUS_WIDTH
    buses = {"A": (left, bus_a - BUS_WIDTH / 2, right, bus_a + BUS_WIDTH / 2),
             "B": (left, bus_b - BUS_WIDTH / 2, right, bus_b + BUS_WIDTH / 2)}
    for box in buses.values():
        cell.paint("m2", box)
    for string in range(array.parallel):
        first = array.dummies + string * array.series
        via(cell, stripe_x(first), bus_a)
        via(cell, stripe_x(first + array.series - 1), bus_b)

    # ports
    cell.port("A", "m2", buses["A"])
    cell.port("B", "m2", buses["B"])
    cell.port("VSS", "m1", vss)
    return cell
