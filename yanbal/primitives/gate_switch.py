# ----------------------------------------------------------------------
# gate_switch.py            gate switch of a PMOS mirror bit group
# ----------------------------------------------------------------------

from dataclasses import asdict, dataclass

from yanbal import magic, pdk
from yanbal.primitives import mos, render
from yanbal.primitives.nfet import token

BENCH = "gate_switch_bench.sp.j2"
PORTS = ["GATE", "REF", "CTRL", "VDD", "VSS"]
MIN_BUS_WIDTH_UM = pdk.VIA1_AREA    # a via1 pad lands on every bus


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class GateSwitch:
    finger_width_um: float = 0.5
    length_um: float = 0.15
    fingers: int = 2
    dummies: int = 1
    bus_width_um: float = 0.3

    def __post_init__(self):
        mos.check_size(self.finger_width_um, self.length_um, self.fingers, self.dummies)
        if self.bus_width_um < MIN_BUS_WIDTH_UM:
            raise ValueError(f"bus_width_um {self.bus_width_um} is below the {MIN_BUS_WIDTH_UM} um "
                             "via pad")

    @property
    def cell(self) -> str:
        return (f"yanbal_gateswitch_w{token(self.finger_width_um)}_l{token(self.length_um)}"
                f"_f{self.fingers}_d{self.dummies}")

    @property
    def ports(self) -> list[str]:
        return list(PORTS)

    @property
    def device(self) -> "GateSwitch":
        return self

    def settings(self) -> dict:
        return asdict(self)


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def netlist(item: GateSwitch) -> str:
    return render("gate_switch.sp.j2", item=item, nmos=mos.NMOS.model, pmos=mos.PMOS.model,
                  generator="yanbal.primitives.gate_switch")


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------
# The NMOS row sits at the bottom with its p-tap strip below it. The PMOS
# row is drawn the same way and turned upside down above it, so that the
# drains of both rows meet on one metal1 bus in the middle and the n-well
# and its n-tap strip lie at the top. The two gate straps form one
# metal2 column on the left.

def layout_tcl(item: GateSwitch) -> str:
    return draw(item).tcl()


def draw(item: GateSwitch) -> magic.Layout:
    cell = magic.Layout(item.cell)
    bus = item.bus_width_um

    # rows drawn apart
    nmos = magic.Layout(f"{item.cell}_nmos")
    pmos = magic.Layout(f"{item.cell}_pmos")
    rows = {}
    for layout, kind in ((nmos, mos.NMOS), (pmos, mos.PMOS)):
        rows[kind.name] = mos.draw_row(layout, kind, item.finger_width_um, item.length_um,
                                       item.fingers, item.dummies, bus)
    lower, upper = rows["n"], rows["p"]

    # drain stripes up to the middle bus
    for layout, row in ((nmos, lower), (pmos, upper)):
        for index in row.drains:
            x = row.column_x(index)
            layout.paint("m1", (x - row.stripe, 0, x + row.stripe, row.drain_low + bus))

    # PMOS source bus to its n-tap at both ends
    source, tap = upper.source_bus, upper.tap_metal
    pmos.paint("m1", (source[0], tap[3], source[0] + bus, source[1]))
    pmos.paint("m1", (tap[2] - bus, tap[3], tap[2], source[1]))

    # rows placed, the PMOS row turned over
    top = lower.drain_low + upper.drain_low + bus
    for layer, box in nmos.boxes:
        cell.paint(layer, box)
    for layer, box in pmos.boxes:
        cell.paint(layer, turned(box, top))

    # drain bus and joined gate straps
    gate_bus = (lower.source_bus[0], lower.drain_low, lower.source_bus[2], lower.drain_low + bus)
    cell.paint("m1", gate_bus)
    strap = (lower.strap[0], lower.strap[1], lower.strap[2], turned(upper.strap, top)[3])
    cell.paint("m2", strap)

    # ports
    boxes = {
        "GATE": ("m1", gate_bus),
        "REF":  ("m1", lower.source_bus),
        "CTRL": ("m2", strap),
        "VDD":  ("m1", turned(upper.tap_metal, top)),
        "VSS":  ("m1", lower.tap_metal),
    }
    for name in item.ports:
        cell.port(name, *boxes[name])
    return cell


def turned(box: magic.Box, top: float) -> magic.Box:
    """A box of the PMOS row mirrored about y = top / 2."""
    x0, y0, x1, y1 = box
    return (x0, top - y1, x1, top - y0)
