# ----------------------------------------------------------------------
# nfet.py                   multi-finger nfet_01v8 with dummies
# ----------------------------------------------------------------------

from dataclasses import asdict, dataclass

from yanbal import magic, pdk
from yanbal.primitives import render

DEVICE = "sky130_fd_pr__nfet_01v8"
BENCH = "nfet_op.sp.j2"


@dataclass(frozen=True)
class Nfet:
    finger_width_um: float = 5.0
    length_um: float = 0.15
    fingers: int = 24
    dummies: int = 2
    bus_width_um: float = 0.5
    name: str = ""

    def __post_init__(self):
        if self.fingers < 2 or self.fingers % 2:
            raise ValueError("fingers must be even and at least 2, so both ends are source")
        if self.dummies < 0:
            raise ValueError("dummies must not be negative")
        if self.finger_width_um < 0.42:
            raise ValueError("finger width below the 0.42 um of the kit's model bins")
        if self.length_um < 0.15:
            raise ValueError("length below the 0.15 um minimum")

    @property
    def cell(self) -> str:
        if self.name:
            return self.name
        return (f"yanbal_nfet_w{token(self.finger_width_um)}_l{token(self.length_um)}"
                f"_f{self.fingers}_d{self.dummies}")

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
    width = device.finger_width_um
    length = device.length_um
    half_contact = pdk.LICON / 2
    pitch = length + 2 * pdk.GATE_TO_LICON_CENTRE
    columns = device.fingers + 2 * device.dummies
    first_active = device.dummies
    last_active = device.dummies + device.fingers

    def column_x(index: int) -> float:
        return index * pitch

    def finger_x(index: int) -> float:
        return (index + 0.5) * pitch

    def role(index: int) -> str:
        if first_active <= index <= last_active:
            return "S" if (index - first_active) % 2 == 0 else "D"
        return "S"

    # diffusion and contacts
    edge = half_contact + pdk.DIFF_OVER_LICON
    cell.paint("ndiff", (column_x(0) - edge, 0, column_x(columns) + edge, width))
    stripe = half_contact + pdk.M1_OVER_MCON
    for index in range(columns + 1):
        x = column_x(index)
        cell.paint("ndc", (x - half_contact, pdk.DIFF_OVER_LICON,
                           x + half_contact, width - pdk.DIFF_OVER_LICON))
        cell.paint("li", (x - half_contact, pdk.DIFF_OVER_LICON - pdk.LI_OVER_LICON_END,
                          x + half_contact, width - pdk.DIFF_OVER_LICON + pdk.LI_OVER_LICON_END))
        cell.paint("mcon", (x - half_contact, pdk.DIFF_OVER_LICON,
                            x + half_contact, width - pdk.DIFF_OVER_LICON))

    # gate rows, poly bar with contacts
    # The bar sits 0.15 um off the diffusion, clear of the stripe li
    # (li.3) and of the metal1 pads above the stripes (m1.2).
    bar_gap = 0.15
    bar_height = pdk.LICON + 2 * pdk.POLY_OVER_LICON_END
    row_low = width + bar_gap + pdk.POLY_OVER_LICON_END
    row_high = row_low + pdk.LICON
    rows = {"top": (row_low, row_high),
            "bottom": (width - row_high, width - row_low)}
    gate_left = finger_x(first_active) - length / 2
    gate_right = finger_x(last_active - 1) + length / 2
    for index in range(columns):
        x = finger_x(index)
        if first_active <= index < last_active:
            cell.paint("poly", (x - length / 2, -bar_gap - bar_height,
                                x + length / 2, width + bar_gap + bar_height))
        else:
            cell.paint("poly", (x - length / 2, -bar_gap - bar_height,
                                x + length / 2, width + pdk.GATE_EXTENSION))
    for side, (low, high) in rows.items():
        cell.paint("poly", (gate_left, low - pdk.POLY_OVER_LICON_END,
                            gate_right, high + pdk.POLY_OVER_LICON_END))
        cell.paint("pc", (gate_left + pdk.POLY_OVER_LICON, low,
                          gate_right - pdk.POLY_OVER_LICON, high))
    cell.paint("li", (column_x(first_active) - half_contact, rows["top"][0],
                      column_x(last_active) + half_contact, rows["top"][1]))
    cell.paint("li", (gate_left + pdk.POLY_OVER_LICON - pdk.LI_OVER_LICON_END, rows["bottom"][0],
                      gate_right - pdk.POLY_OVER_LICON + pdk.LI_OVER_LICON_END, rows["bottom"][1]))

    # dummy gates to source
    for start, stop, outer in ((0, first_active, 0), (last_active, columns, columns)):
        if start == stop:
            continue
        low, high = rows["bottom"]
        left = min(finger_x(start) - length / 2, finger_x(start) - half_contact - pdk.POLY_OVER_LICON)
        right = max(finger_x(stop - 1) + length / 2, finger_x(stop - 1) + half_contact + pdk.POLY_OVER_LICON)
        cell.paint("poly", (left, low - pdk.POLY_OVER_LICON_END, right, high + pdk.POLY_OVER_LICON_END))
        cell.paint("pc", (left + pdk.POLY_OVER_LICON, low, right - pdk.POLY_OVER_LICON, high))
        x = column_x(outer)
        cell.paint("li", (min(x - half_contact, left + pdk.POLY_OVER_LICON - pdk.LI_OVER_LICON_END), low,
                          max(x + half_contact, right - pdk.POLY_OVER_LICON + pdk.LI_OVER_LICON_END), high))
        cell.paint("li", (x - half_contact, low, x + half_contact, pdk.DIFF_OVER_LICON))

    # gate pads and metal2 rows
    pads = {"top": [i for i in range(first_active, last_active + 1) if role(i) == "S"],
            "bottom": [i for i in range(first_active, last_active + 1) if role(i) == "D"]}
    via_half = pdk.VIA1_AREA / 2
    gate_rows = {}
    for side, (low, high) in rows.items():
        centre = (low + high) / 2
        for index in pads[side]:
            x = column_x(index)
            cell.paint("mcon", (x - half_contact, low, x + half_contact, high))
            cell.paint("m1", (x - via_half - pdk.VIA1_OVER_END, centre - via_half,
                              x + via_half + pdk.VIA1_OVER_END, centre + via_half))
            cell.paint("via1", (x - via_half, centre - via_half, x + via_half, centre + via_half))
        gate_rows[side] = (centre - via_half, centre + via_half)

    # source and drain stripes and buses
    bus = device.bus_width_um
    bus_gap = 0.3
    drain_low = gate_rows["top"][1] + bus_gap
    source_high = gate_rows["bottom"][0] - bus_gap
    stripe_left = column_x(0) - stripe
    stripe_right = column_x(columns) + stripe
    drains = [i for i in range(columns + 1) if role(i) == "D"]
    for index in range(columns + 1):
        x = column_x(index)
        if role(index) == "D":
            cell.paint("m1", (x - stripe, 0, x + stripe, drain_low + bus))
        else:
            cell.paint("m1", (x - stripe, source_high - bus, x + stripe, width))
    drain_bus = (column_x(drains[0]) - stripe, drain_low, column_x(drains[-1]) + stripe, drain_low + bus)
    source_bus = (stripe_left, source_high - bus, stripe_right, source_high)
    cell.paint("m1", drain_bus)
    cell.paint("m1", source_bus)

    # gate strap on metal2
    strap_right = stripe_left - bus_gap
    strap_left = strap_right - bus
    row_right = column_x(last_active) + via_half + pdk.VIA1_OVER_END
    cell.paint("m2", (strap_left, gate_rows["top"][0], row_right, gate_rows["top"][1]))
    cell.paint("m2", (strap_left, gate_rows["bottom"][0], row_right, gate_rows["bottom"][1]))
    cell.paint("m2", (strap_left, gate_rows["bottom"][0], strap_right, gate_rows["top"][1]))

    # substrate tap
    tap_high = source_high - bus - bus_gap - pdk.DIFF_TO_TAP
    tap_low = tap_high - pdk.LICON - 2 * pdk.TAP_OVER_LICON
    tap_left = strap_left
    tap_right = stripe_right
    inner = pdk.TAP_OVER_LICON
    contact = (tap_left + inner, tap_low + inner, tap_right - inner, tap_high - inner)
    tap_metal = (tap_left + inner - pdk.M1_OVER_MCON_END, tap_low + inner - pdk.M1_OVER_MCON,
                 tap_right - inner + pdk.M1_OVER_MCON_END, tap_high - inner + pdk.M1_OVER_MCON)
    cell.paint("psd", (tap_left, tap_low, tap_right, tap_high))
    cell.paint("psc", contact)
    cell.paint("li", (contact[0], contact[1] - pdk.LI_OVER_LICON_END,
                      contact[2], contact[3] + pdk.LI_OVER_LICON_END))
    cell.paint("mcon", contact)
    cell.paint("m1", tap_metal)

    # ports
    boxes = {
        names["D"]: ("m1", drain_bus),
        names["G"]: ("m2", (strap_left, gate_rows["bottom"][0], strap_right, gate_rows["top"][1])),
        names["S"]: ("m1", source_bus),
        names["B"]: ("m1", tap_metal),
    }
    for name in order or [names[port] for port in device.ports]:
        cell.port(name, *boxes[name])
    return cell
