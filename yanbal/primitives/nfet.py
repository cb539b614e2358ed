# ----------------------------------------------------------------------
# nfet.py                   multi-finger nfet_01v8 with dummies
# ----------------------------------------------------------------------

from dataclasses import asdict, dataclass

from yanbal import magic, pdk
from yanbal.primitives import mos, render

DEVICE = mos.NMOS.model
BENCH = "nfet_op.sp.j2"


@dataclass(frozen=True)
class Nfet:
    finger_width_um: float = 5.0
    length_um: float = 0.15
    fingers: int = 24
    dummies: int = 2
    bus_width_um: float = 0.5
    gate_row_um: float = pdk.VIA1_AREA
    name: str = ""

    def __post_init__(self):
        mos.check_size(self.finger_width_um, self.length_um, self.fingers, self.dummies)
        if self.gate_row_um < pdk.VIA1_AREA:
            raise ValueError(f"gate_row_um {self.gate_row_um} is below the {pdk.VIA1_AREA} um via pad")

    @property
    def cell(self) -> str:
        if self.name:
            return self.name
        rows = "" if self.gate_row_um == pdk.VIA1_AREA else f"_g{token(self.gate_row_um)}"
        return (f"yanbal_nfet_w{token(self.finger_width_um)}_l{token(self.length_um)}"
                f"_f{self.fingers}_d{self.dummies}{rows}")

    @property
    def ports(self) -> list[str]:
        return ["D", "G", "S", "B"]

    @property
    def device(self) -> "Nfet":
        return self

    def settings(self) -> dict:
        return asdict(self)


def token(value: float) -> str:
    return f"{value:g}".replace(".", "p")


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def port_names(device: Nfet, ports: dict[str, str] | None) -> dict[str, str]:
    names = dict(zip(device.ports, device.ports))
    names.update(ports or {})
    return names


def netlist(device: Nfet, ports: dict[str, str] | None = None, order: list[str] | None = None,
            generator: str = "yanbal.primitives.nfet") -> str:
    names = port_names(device, ports)
    order = order or [names[port] for port in device.ports]
    if sorted(order) != sorted(names.values()):
        raise ValueError(f"port order {order} does not name the ports {sorted(names.values())}")
    return render("nfet.sp.j2", device=device, model=DEVICE, names=names, order=order,
                  generator=generator)


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

def layout_tcl(device: Nfet, ports: dict[str, str] | None = None,
               order: list[str] | None = None) -> str:
    return draw(device, ports, order).tcl()


def draw(device: Nfet, ports: dict[str, str] | None = None,
         order: list[str] | None = None) -> magic.Layout:
    names = port_names(device, ports)
    cell = magic.Layout(device.cell)
    row = mos.draw_row(cell, mos.NMOS, device.finger_width_um, device.length_um, device.fingers,
                       device.dummies, device.bus_width_um, device.gate_row_um)

    # drain stripes and bus
    drains = row.drains
    drain_bus = (row.column_x(drains[0]) - row.stripe, row.drain_low,
                 row.column_x(drains[-1]) + row.stripe, row.drain_low + device.bus_width_um)
    for index in drains:
        x = row.column_x(index)
        cell.paint("m1", (x - row.stripe, 0, x + row.stripe, drain_bus[3]))
    cell.paint("m1", drain_bus)

    # ports
    boxes = {
        names["D"]: ("m1", drain_bus),
        names["G"]: ("m2", row.strap),
        names["S"]: ("m1", row.source_bus),
        names["B"]: ("m1", row.tap_metal),
    }
    for name in order or [names[port] for port in device.ports]:
        cell.port(name, *boxes[name])
    return cell
