# ----------------------------------------------------------------------
# mim.py                    cap_mim_m3_1 unit array with dummy ring
# ----------------------------------------------------------------------

from dataclasses import asdict, dataclass

from yanbal import magic, pdk
from yanbal.primitives import mirror, render
from yanbal.primitives.nfet import token

BENCH = "mim_array.sp.j2"
MODEL = "sky130_fd_pr__cap_mim_m3_1"
SUPPLY = "VSS"

# ----------------------------------------------------------------------
# Array geometry, um
# ----------------------------------------------------------------------

MIN_SIDE_UM = 2.0                   # smallest size of the kit's model
MAX_SIDE_UM = 30.0                  # largest size of the kit's model
GAP_X = 1.6                         # capm.11 1.34 with the bottom plate
GAP_Y = 2.2                         # capm.11 1.34 with the via2 tab
TAB_DEPTH = 0.7                     # bottom plate below the cap, via2 inside
VIA2_OFF_CAP = 0.25                 # capm.8 0.1
VIA4_OFF_CAP = 0.3                  # via4 pad above the column
EXIT_M2_WIDTH = 0.5                 # VSS tie, via1 and via2 pads
TOP_BUS = 1.4                       # metal4 bus holding a via4
BOTTOM_BUS = 0.8                    # metal1 bus holding a via1 row
BUS_GAP = 0.6                       # met4.5b 0.4 for wide metal
RING_TO_BUS = 1.0


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class MimArray:
    width_um: float = 2.0
    length_um: float = 2.0
    rows: int = 1
    columns: int = 7
    groups: tuple[tuple[str, int], ...] = (("BIT0", 1), ("BIT1", 2), ("BIT2", 4))
    name: str = ""

    def __post_init__(self):
        for parameter, value in (("width_um", self.width_um), ("length_um", self.length_um)):
            if not MIN_SIDE_UM <= value <= MAX_SIDE_UM:
                raise ValueError(f"{parameter} {value} lies outside the kit's {MIN_SIDE_UM} to "
                                 f"{MAX_SIDE_UM} um")
        if self.rows < 1 or self.columns < 1:
            raise ValueError(f"grid: rows {self.rows} and columns {self.columns} must be at least 1")
        if not self.groups:
            raise ValueError("groups is empty, an array needs at least one group")
        names = [name for name, _ in self.groups]
        if len(set(names)) != len(names):
            raise ValueError(f"groups: names repeat in {names}")
        for name, units in self.groups:
            if not mirror.PORT_NAME.match(name):
                raise ValueError(f"groups: '{name}' is not a port name (capitals and digits)")
            if not isinstance(units, int) or units < 1:
                raise ValueError(f"groups: group {name} has {units} units, at least 1 is needed")
            if units % self.rows:
                raise ValueError(f"groups: group {name} of {units} units does not fill whole "
                                 f"columns of {self.rows} rows")
        needed = sum(units // self.rows for _, units in self.groups)
        if needed > self.columns:
            raise ValueError(f"grid: {self.columns} columns are too few, the groups take {needed}")
        self.placement()

    @property
    def cell(self) -> str:
        if self.name:
            return self.name
        counts = "_".join(str(units) for _, units in self.groups)
        return (f"yanbal_mim_w{token(self.width_um)}_l{token(self.length_um)}"
                f"_g{self.rows}x{self.columns}_u{counts}")

    @property
    def ports(self) -> list[str]:
        return [port for name, _ in self.groups for port in plates(name)] + [SUPPLY]

    @property
    def device(self) -> "MimArray":
        return self

    @property
    def spares(self) -> int:
        return self.columns - sum(units // self.rows for _, units in self.groups)

    def placement(self) -> list[int | None]:
        """Group of each active column, None for a spare dummy column."""
        counts = [units // self.rows for _, units in self.groups]
        spare = [self.spares] if self.spares else []
        slots = mirror.placement(counts + spare)
        for (name, _), offset in zip(self.groups, mirror.offsets(slots, len(counts))):
            if abs(offset) > 0.5 + 1e-9:
                raise mirror.PlacementError(
                    f"groups: {name} cannot be centred, its centroid lies {abs(offset):.2f} "
                    "column pitches off the array's centre")
        return [None if group == len(counts) else group for group in slots]

    def settings(self) -> dict:
        return asdict(self)


def plates(group: str) -> list[str]:
    return [f"{group}_TOP", f"{group}_BOTTOM"]


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def netlist(array: MimArray) -> str:
    dummies = (array.rows + 2) * (array.columns + 2) - sum(units for _, units in array.groups)
    return render("mim.sp.j2", array=array, model=MODEL, dummies=dummies,
                  generator="yanbal.primitives.mim")


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------
# Sites stand on a grid with one ring of dummy sites around the active
# ones. Each active column belongs to one group. Its bottom plates share
# a metal3 strip that drops through a via2 to a metal2 exit under the
# dummy row, and its top plates share a metal4 strip that rises through a
# via4 to a metal5 exit over the dummy row. The dummies' plates are tied
# together on metal3 and metal4 along the ring and go to VSS.

def layout_tcl(array: MimArray) -> str:
    return draw(array).tcl()


def draw(array: MimArray) -> magic.Layout:
    cell = magic.Layout(array.cell)
    width, length = array.width_um, array.length_um
    pitch_x, pitch_y = width + GAP_X, length + GAP_Y
    columns, rows = array.columns + 2, array.rows + 2
    owners = [None] + array.placement() + [None]

    def cap(i: int, j: int) -> magic.Box:
        return (i * pitch_x, j * pitch_y, i * pitch_x + width, j * pitch_y + length)

    # units
    for i in range(columns):
        for j in range(rows):
            x0, y0, x1, y1 = cap(i, j)
            cell.paint("mimcap", (x0, y0, x1, y1))
            cell.paint("mimcc", (x0 + pdk.CAP_OVER_CONTACT, y0 + pdk.CAP_OVER_CONTACT,
                                 x1 - pdk.CAP_OVER_CONTACT, y1 - pdk.CAP_OVER_CONTACT))

    # dummy ring and spare columns on metal3 and metal4
    left, bottom = cap(0, 0)[:2]
    right, top = cap(columns - 1, rows - 1)[2:]
    ring = [(left, bottom, right, bottom + length), (left, top - length, right, top),
            (left, bottom, left + width, top), (right - width, bottom, right, top)]
    ring += [(cap(i, 0)[0], bottom, cap(i, 0)[2], top)
             for i in range(1, columns - 1) if owners[i] is None]
    for x0, y0, x1, y1 in ring:
        cell.paint("m3", (x0 - pdk.BOTTOM_OVER_CAP, y0 - pdk.BOTTOM_OVER_CAP,
                          x1 + pdk.BOTTOM_OVER_CAP, y1 + pdk.BOTTOM_OVER_CAP))
        cell.paint("m4", (x0 + pdk.CAP_OVER_TOP, y0 + pdk.CAP_OVER_TOP, x1 - pdk.CAP_OVER_TOP, y1 - pdk.CAP_OVER_TOP))
    for i in range(columns - 1):
        for j in (0, rows - 1):
            via(cell, "via3", ((cap(i, j)[2] + cap(i + 1, j)[0]) / 2, (cap(i, j)[1] + cap(i, j)[3]) / 2),
                pdk.VIA3_SIDE)
    for j in range(rows - 1):
        for i in [0, columns - 1] + [i for i in range(1, columns - 1) if owners[i] is None]:
            via(cell, "via3", ((cap(i, j)[0] + cap(i, j)[2]) / 2, (cap(i, j)[3] + cap(i, j + 1)[1]) / 2),
                pdk.VIA3_SIDE)

    # active columns
    exits = {}
    for i, owner in enumerate(owners):
        if owner is None:
            continue
        x0, y0 = cap(i, 1)[:2]
        x1, y1 = cap(i, rows - 2)[2:]
        centre = (x0 + x1) / 2
        cell.paint("m3", (x0 - pdk.BOTTOM_OVER_CAP, y0 - TAB_DEPTH, x1 + pdk.BOTTOM_OVER_CAP, y1 + pdk.BOTTOM_OVER_CAP))
        cell.paint("m4", (x0 + pdk.CAP_OVER_TOP, y0 + pdk.CAP_OVER_TOP,
                          x1 - pdk.CAP_OVER_TOP, y1 + VIA4_OFF_CAP + pdk.VIA4_SIDE))
        exit_width = width - 2 * pdk.BOTTOM_OVER_CAP
        via2 = bar(cell, "via2", (centre, y0 - VIA2_OFF_CAP - pdk.VIA2_SIDE / 2), exit_width, pdk.VIA2_SIDE)
        via4 = via(cell, "via4", (centre, y1 + VIA4_OFF_CAP + pdk.VIA4_SIDE / 2), pdk.VIA4_SIDE)
        exits[i] = (owner, centre, via2, via4)

    # buses above and below
    groups = len(array.groups)
    reach = max(pdk.M5_WIDTH, width / 2)
    first = min(centre for _, centre, _, _ in exits.values()) - reach
    last = max(centre for _, centre, _, _ in exits.values()) + reach
    top_buses, bottom_buses = [], []
    for group in range(groups):
        low = top + pdk.BOTTOM_OVER_CAP + RING_TO_BUS + group * (TOP_BUS + BUS_GAP)
        top_buses.append((first, low, last, low + TOP_BUS))
        high = bottom - pdk.BOTTOM_OVER_CAP - RING_TO_BUS - group * (BOTTOM_BUS + BUS_GAP)
        bottom_buses.append((first, high - BOTTOM_BUS, last, high))
        cell.paint("m4", top_buses[-1])
        cell.paint("m1", bottom_buses[-1])

    # exits to their own buses
    for owner, centre, via2, via4 in exits.values():
        exit_width = via2[2] - via2[0]
        bus = top_buses[owner]
        landing = via(cell, "via4", (centre, (bus[1] + bus[3]) / 2), pdk.VIA4_SIDE)
        cell.paint("m5", (centre - pdk.M5_WIDTH / 2, via4[1] - pdk.M5_OVER_VIA4,
                          centre + pdk.M5_WIDTH / 2, landing[3] + pdk.M5_OVER_VIA4))
        bus = bottom_buses[owner]
        bar(cell, "via1", (centre, (bus[1] + bus[3]) / 2), exit_width, pdk.VIA1_AREA)
        cell.paint("m2", (centre - exit_width / 2 - pdk.M2_OVER_VIA2, bus[1],
                          centre + exit_width / 2 + pdk.M2_OVER_VIA2, via2[3] + pdk.M2_OVER_VIA2))

    # dummies to VSS below the buses
    supply_high = bottom_buses[-1][1] - BUS_GAP
    supply = (left - pdk.BOTTOM_OVER_CAP, supply_high - BOTTOM_BUS, right + pdk.BOTTOM_OVER_CAP, supply_high)
    cell.paint("m1", supply)
    x = (cap(0, 0)[2] + cap(1, 0)[0]) / 2
    tie = via(cell, "via2", (x, (cap(0, 0)[1] + cap(0, 0)[3]) / 2), pdk.VIA2_SIDE)
    landing = via(cell, "via1", (x, (supply[1] + supply[3]) / 2), pdk.VIA1_AREA)
    cell.paint("m2", (x - EXIT_M2_WIDTH / 2, supply[1], x + EXIT_M2_WIDTH / 2, tie[3] + pdk.M2_OVER_VIA2))
    cell.paint("m1", (landing[0] - pdk.VIA1_OVER_END, landing[1],
                      landing[2] + pdk.VIA1_OVER_END, landing[3]))

    # ports
    for (name, _), top_bus, bottom_bus in zip(array.groups, top_buses, bottom_buses):
        top_name, bottom_name = plates(name)
        cell.port(top_name, "m4", top_bus)
        cell.port(bottom_name, "m1", bottom_bus)
    cell.port(SUPPLY, "m1", supply)
    return cell


def via(cell: magic.Layout, layer: str, centre: tuple[float, float], side: float) -> magic.Box:
    return bar(cell, layer, centre, side, side)


def bar(cell: magic.Layout, layer: str, centre: tuple[float, float], width: float,
        height: float) -> magic.Box:
    x, y = centre
    box = (x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    cell.paint(layer, box)
    return box
