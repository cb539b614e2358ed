# ----------------------------------------------------------------------
# mimstack.py               stacked and MiM2 coupling arrays, dummy ring
# ----------------------------------------------------------------------

from dataclasses import asdict, dataclass

from yanbal import magic, pdk
from yanbal.primitives import mim, render
from yanbal.primitives.nfet import token

MIM1 = "sky130_fd_pr__cap_mim_m3_1"
MIM2 = "sky130_fd_pr__cap_mim_m3_2"
KINDS = ("stack", "mim2")
SUPPLY = "VSS"

# C_TOP is the terminal that holds the metal5 plate, and in a stacked site
# also the metal3 plate under the cap_mim_m3_1 unit. C_BOTTOM holds metal4,
# the top plate of cap_mim_m3_1 and the bottom plate of cap_mim_m3_2.
TOP = "C_TOP"
BOTTOM = "C_BOTTOM"

# ----------------------------------------------------------------------
# Array geometry, um
# ----------------------------------------------------------------------

GAP_X = 1.7                         # capm.2b and cap2m.2b 1.2 with the plates
GAP_Y = 1.5                         # capm.2b 1.2 with the plates grown 0.14
EXIT_GAP = 4.3                      # a contact stack between the 1.34 clearances
EXIT_WIDTH = 6.0                    # widest exit across a dummy row
EXIT_INSET = 0.32                   # exit and its metal5 within the plates
VIA_INSET = 0.06                    # via2 and via3 inside their pads
CLEARANCE = 1.4                     # capm.11 and cap2m.11 1.34
PAD_HEIGHT = 1.4                    # via arrays under a metal4 plate
PORT_HEIGHT = 2.0
PORT_WIDTH = 2.4                    # met5.4 4 um2 with the port height
TIE_PAD = 0.5                       # met3.6 0.24 um2
TIE_WIDTH = 0.5                     # VSS tie on metal2
STRIPE_PAIR = 3.0                   # MiM2 and MiM contact stripe pitch
SUPPLY_WIDTH = 0.8
SUPPLY_GAP = 0.6
RING_TO_PORT = 1.6                  # met5.2 1.6 to the dummies' metal5

LAYERS = {2: "m2", 3: "m3", 4: "m4", 5: "m5"}
VIAS = {2: "via2", 3: "via3", 4: "via4"}


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class StackArray:
    kind: str = "stack"
    width_um: float = 10.0
    length_um: float = 10.0
    rows: int = 2
    columns: int = 5
    name: str = ""

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"kind '{self.kind}' is not one of {', '.join(KINDS)}")
        for parameter, value in (("width_um", self.width_um), ("length_um", self.length_um)):
            if not mim.MIN_SIDE_UM <= value <= mim.MAX_SIDE_UM:
                raise ValueError(f"{parameter} {value} lies outside the kit's {mim.MIN_SIDE_UM} "
                                 f"to {mim.MAX_SIDE_UM} um")
        for parameter, value in (("rows", self.rows), ("columns", self.columns)):
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise ValueError(f"grid: {parameter} {value} must be a whole number of at least 1")

    @property
    def cell(self) -> str:
        if self.name:
            return self.name
        prefix = "mimstack" if self.kind == "stack" else "mim2"
        return (f"yanbal_{prefix}_w{token(self.width_um)}_l{token(self.length_um)}"
                f"_g{self.rows}x{self.columns}")

    @property
    def ports(self) -> list[str]:
        return [TOP, BOTTOM, SUPPLY]

    @property
    def device(self) -> "StackArray":
        return self

    @property
    def sites(self) -> int:
        return self.rows * self.columns

    def settings(self) -> dict:
        return asdict(self)


def site_devices(array: StackArray) -> list[tuple[str, str, str]]:
    """Model, first and second terminal of each kit device of an active site."""
    if array.kind == "stack":
        return [(MIM1, BOTTOM, TOP), (MIM2, TOP, BOTTOM)]
    return [(MIM2, TOP, BOTTOM)]


def kit_devices(array) -> list[tuple[str, float, float]]:
    """Model, w and l of each active kit device, of this array or a MIM array."""
    if isinstance(array, mim.MimArray):
        units = sum(units for _, units in array.groups)
        return [(mim.MODEL, array.width_um, array.length_um)] * units
    return [(model, array.width_um, array.length_um)
            for _ in range(array.sites) for model, _, _ in site_devices(array)]


def stripes(low: float, high: float) -> list[tuple[str, float, float]]:
    """MiM2 and MiM contact stripes side by side from low to high."""
    steps = round((high - low) / pdk.GRID)
    apart = round(pdk.CONTACTS_APART / pdk.GRID)
    wide = round(pdk.MIM2CC_WIDTH / pdk.GRID)
    narrow = round(pdk.MIMCC_WIDTH / pdk.GRID)
    pairs = max(1, round((high - low) / STRIPE_PAIR))
    share = (steps - (2 * pairs - 1) * apart) // pairs
    mim2_steps = max(wide, share // 2)
    mim_steps = share - mim2_steps
    if mim_steps < narrow:
        raise ValueError(f"width_um: a stacked site of {high - low:g} um inside its contact "
                         "margins holds no MiM contact beside its MiM2 contact (cap2m.8)")

    # MiM2 contact, then MiM contact, the last one taking the remainder
    found, at = [], 0
    for pair in range(pairs):
        found.append(("mim2cc", at, at + mim2_steps))
        at += mim2_steps + apart
        end = steps if pair == pairs - 1 else at + mim_steps
        found.append(("mimcc", at, end))
        at = end + apart
    return [(layer, low + start * pdk.GRID, low + end * pdk.GRID) for layer, start, end in found]


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------
# Magic extracts cap_mim_m3_1 with its metal4 plate first and
# cap_mim_m3_2 with its metal5 plate first, and the kit's netgen setup
# declares no pin permutation for a MIM, so each device of a stacked
# site is written with its own plate order.

def netlist(array: StackArray) -> str:
    dummies = (array.rows + 2) * (array.columns + 2) - array.sites
    return render("mimstack.sp.j2", array=array, devices=site_devices(array), dummies=dummies,
                  generator="yanbal.primitives.mimstack")


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------
# Sites stand on a grid with one ring of dummy sites around the active
# ones. A stacked site is a cap_mim_m3_1 over metal3 under a
# cap_mim_m3_2 of the same size, with the MiM contacts and the MiM2
# contacts in stripes side by side. The active sites share one sheet of
# each plate metal. One exit of each terminal leaves the sheets at the
# array's centre, passes under a dummy row below metal4 and rises to a
# port pad, C_TOP on metal5 below or above the array and C_BOTTOM on
# metal4 on the other side. The metal5 plate drops to its exit through
# a via4 on a metal4 island in the gap next to the dummy row. The
# dummies' plates are tied along the ring and go to VSS.

def layout_tcl(array: StackArray) -> str:
    return draw(array).tcl()


def row_bottoms(array: StackArray) -> list[float]:
    length = array.length_um
    bottoms = [0.0, length + EXIT_GAP]
    for _ in range(array.rows - 1):
        bottoms.append(bottoms[-1] + length + GAP_Y)
    bottoms.append(bottoms[-1] + length + EXIT_GAP)
    return bottoms


def exit_width(array: StackArray) -> float:
    sheet = array.columns * (array.width_um + GAP_X) - GAP_X
    return min(EXIT_WIDTH, sheet - 2 * EXIT_INSET)


def draw(array: StackArray) -> magic.Layout:
    cell = magic.Layout(array.cell)
    stacked = array.kind == "stack"
    width, length = array.width_um, array.length_um
    pitch_x = width + GAP_X
    bottoms = row_bottoms(array)
    columns, rows = array.columns + 2, array.rows + 2
    exit_layer = 2 if stacked else 3
    span = exit_width(array)
    over, grow = pdk.CAP2_OVER_TOP, pdk.BOTTOM_OVER_CAP

    def cap(i: int, j: int) -> magic.Box:
        return (i * pitch_x, bottoms[j], i * pitch_x + width, bottoms[j] + length)

    def plates(box: magic.Box) -> None:
        x0, y0, x1, y1 = box
        cell.paint("m4", (x0 - grow, y0 - grow, x1 + grow, y1 + grow))
        cell.paint("m5", (x0 + over, y0 + over, x1 - over, y1 - over))
        if stacked:
            cell.paint("m3", (x0 - grow, y0 - grow, x1 + grow, y1 + grow))

    # sites
    for i in range(columns):
        for j in range(rows):
            site(cell, cap(i, j), stacked)

    # dummy ring
    left, bottom = cap(0, 0)[:2]
    right, top = cap(columns - 1, rows - 1)[2:]
    for box in ((left, bottom, right, bottom + length), (left, top - length, right, top),
                (left, bottom, left + width, top), (right - width, bottom, right, top)):
        plates(box)
    for j in (0, rows - 1):
        for i in range(columns - 1):
            centre = ((cap(i, j)[2] + cap(i + 1, j)[0]) / 2, (cap(i, j)[1] + cap(i, j)[3]) / 2)
            mim.via(cell, "via4", centre, pdk.VIA4_SIDE)
            if stacked:
                mim.via(cell, "via3", centre, pdk.VIA3_SIDE)

    # active sheets and their exits
    low_y, high_y = bottoms[1], bottoms[rows - 2] + length
    plates((cap(1, 1)[0], low_y, cap(columns - 2, 1)[2], high_y))
    centre = (left + right) / 2
    exits = stacked_exits if stacked else mim2_exits
    exits(cell, centre, (low_y, high_y), span)

    # exits across the dummy rows to the port pads
    pad_width = max(span, PORT_WIDTH)
    above = centred(centre, top + grow + RING_TO_PORT + PORT_HEIGHT / 2, pad_width, PORT_HEIGHT)
    below = centred(centre, bottom - grow - RING_TO_PORT - PORT_HEIGHT / 2, pad_width, PORT_HEIGHT)
    cell.paint(LAYERS[exit_layer], (centre - span / 2, high_y + EXIT_GAP / 2,
                                    centre + span / 2, above[3]))
    cell.paint(LAYERS[exit_layer], (centre - span / 2, below[1],
                                    centre + span / 2, low_y - EXIT_GAP / 2))
    above_layer, below_layer = (4, 5) if stacked else (5, 4)
    contacts(cell, above, exit_layer, above_layer)
    contacts(cell, below, exit_layer, below_layer)

    # dummies to VSS below the port pads
    supply_high = below[1] - SUPPLY_GAP
    supply = (left - grow, supply_high - SUPPLY_WIDTH, right + grow, supply_high)
    cell.paint("m1", supply)
    x = (cap(0, 0)[2] + cap(1, 0)[0]) / 2
    y = (cap(0, 0)[1] + cap(0, 0)[3]) / 2
    tie = mim.via(cell, "via2", (x, y), pdk.VIA2_SIDE)
    if not stacked:
        mim.via(cell, "via3", (x, y), pdk.VIA3_SIDE)
        mim.via(cell, "m3", (x, y), TIE_PAD)
    landing = mim.via(cell, "via1", (x, (supply[1] + supply[3]) / 2), pdk.VIA1_AREA)
    cell.paint("m2", (x - TIE_WIDTH / 2, supply[1], x + TIE_WIDTH / 2, tie[3] + pdk.M2_OVER_VIA2))
    cell.paint("m1", (landing[0] - pdk.VIA1_OVER_END, landing[1],
                      landing[2] + pdk.VIA1_OVER_END, landing[3]))

    # ports
    pads = {above_layer: above, below_layer: below}
    cell.port(TOP, "m5", pads[5])
    cell.port(BOTTOM, "m4", pads[4])
    cell.port(SUPPLY, "m1", supply)
    return cell


def site(cell: magic.Layout, box: magic.Box, stacked: bool) -> None:
    x0, y0, x1, y1 = box
    inset = pdk.CAP2_OVER_CONTACT
    cell.paint("mimcap2", box)
    if not stacked:
        cell.paint("mim2cc", (x0 + inset, y0 + inset, x1 - inset, y1 - inset))
        return
    cell.paint("mimcap", box)
    for layer, low, high in stripes(x0 + inset, x1 - inset):
        cell.paint(layer, (low, y0 + inset, high, y1 - inset))


def centred(x: float, y: float, width: float, height: float) -> magic.Box:
    return (x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def contacts(cell: magic.Layout, box: magic.Box, lowest: int, highest: int) -> None:
    """Every metal from lowest to highest on box, with via arrays between."""
    for level in range(lowest, highest + 1):
        cell.paint(LAYERS[level], box)
    for level in range(lowest, highest):
        inset = pdk.M5_OVER_VIA4 if level == 4 else VIA_INSET
        cell.paint(VIAS[level], (box[0] + inset, box[1] + inset, box[2] - inset, box[3] - inset))


def island(cell: magic.Layout, box: magic.Box, lowest: int) -> None:
    """A via4 on a metal4 island with via arrays under it down to metal lowest."""
    cell.paint("via4", box)
    for level in range(lowest, 4):
        cell.paint(LAYERS[level], box)
        cell.paint(VIAS[level], (box[0] + VIA_INSET, box[1] + VIA_INSET,
                           box[2] - VIA_INSET, box[3] - VIA_INSET))


def mim2_exits(cell: magic.Layout, centre: float, sites: tuple[float, float],
               span: float) -> None:
    low_y, high_y = sites
    over = pdk.CAP2_OVER_TOP

    # bottom plate down through via3 to the metal3 exit
    pad_high = low_y - pdk.VIA3_OFF_CAP2 + VIA_INSET
    pad = (centre - span / 2, pad_high - PAD_HEIGHT, centre + span / 2, pad_high)
    contacts(cell, pad, 3, 4)
    cell.paint("m3", (pad[0], low_y - EXIT_GAP / 2, pad[2], pad[3]))

    # top plate down through a metal4 island to the metal3 exit
    box = centred(centre, high_y + CLEARANCE + pdk.VIA4_SIDE / 2, span, pdk.VIA4_SIDE)
    island(cell, box, 3)
    cell.paint("m5", (box[0] - pdk.M5_OVER_VIA4, high_y - over,
                      box[2] + pdk.M5_OVER_VIA4, box[3] + pdk.M5_OVER_VIA4))
    cell.paint("m3", (box[0], box[1], box[2], high_y + EXIT_GAP / 2))


def stacked_exits(cell: magic.Layout, centre: float, sites: tuple[float, float],
                  span: float) -> None:
    low_y, high_y = sites
    over = pdk.CAP2_OVER_TOP

    # metal5 and metal3 plates through a metal4 island to the metal2 exit
    box = centred(centre, low_y - CLEARANCE - pdk.VIA4_SIDE / 2, span, pdk.VIA4_SIDE)
    island(cell, box, 2)
    cell.paint("m5", (box[0] - pdk.M5_OVER_VIA4, box[1] - pdk.M5_OVER_VIA4,
                      box[2] + pdk.M5_OVER_VIA4, low_y + over))
    cell.paint("m3", (box[0], box[1], box[2], low_y))
    cell.paint("m2", (box[0], low_y - EXIT_GAP / 2, box[2], box[3]))

    # metal4 plate up to a metal3 pad and the metal2 exit
    pad = (centre - span / 2, high_y + CLEARANCE, centre + span / 2, high_y + CLEARANCE + PAD_HEIGHT)
    cell.paint("m4", (pad[0], high_y, pad[2], pad[3]))
    contacts(cell, pad, 2, 4)
    cell.paint("m2", (pad[0], pad[1], pad[2], high_y + EXIT_GAP / 2))
