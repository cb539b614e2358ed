# ----------------------------------------------------------------------
# mos.py                    finger rows of nfet_01v8 and pfet_01v8
# ----------------------------------------------------------------------

from dataclasses import dataclass, field

from yanbal import magic, pdk

Box = magic.Box


# ----------------------------------------------------------------------
# Polarities
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Polarity:
    name: str
    model: str
    diffusion: str
    contact: str
    tap: str
    tap_contact: str
    well: str | None
    bar_gap: float


# The PMOS bar sits 0.16 um off the diffusion, so its poly contacts
# keep 0.235 um from the P diffusion (licon.9 with psdm.5a).
NMOS = Polarity("n", "sky130_fd_pr__nfet_01v8", "ndiff", "ndc", "psd", "psc", None, 0.15)
PMOS = Polarity("p", "sky130_fd_pr__pfet_01v8", "pdiff", "pdc", "nsd", "nsc", "nwell", 0.16)
POLARITIES = {polarity.name: polarity for polarity in (NMOS, PMOS)}


def polarity(name: str) -> Polarity:
    if name not in POLARITIES:
        raise ValueError(f"polarity '{name}' is not one of {', '.join(POLARITIES)}")
    return POLARITIES[name]


def check_size(finger_width_um: float, length_um: float, fingers: int, dummies: int,
               fingers_name: str = "fingers") -> None:
    if fingers < 2 or fingers % 2:
        raise ValueError(f"{fingers_name} must be even and at least 2, so both ends are source")
    if dummies < 0:
        raise ValueError("dummies must not be negative")
    if finger_width_um < pdk.MIN_FINGER_WIDTH_UM:
        raise ValueError(f"finger_width_um {finger_width_um} is below the {pdk.MIN_FINGER_WIDTH_UM} um "
                         "of the kit's model bins")
    if length_um < pdk.POLY_WIDTH:
        raise ValueError(f"length_um {length_um} is below the {pdk.POLY_WIDTH} um minimum")


# ----------------------------------------------------------------------
# Row geometry
# ----------------------------------------------------------------------
# Source and drain columns alternate along one diffusion, starting and
# ending on source. Dummies sit at both ends with their gates on the
# source. Gates are joined by poly bars above and below the diffusion,
# strapped on metal2 at the left. Sources go down to a metal1 bus, and a
# tap strip under that bus contacts the body.
#
# A row of gate nets has no top bar. Its bottom bar is cut between
# fingers of different nets and contacted once a drain column. Net 0
# keeps the strapped metal2 row, and each further net has a row of its
# own below it, in net order.

@dataclass
class Row:
    pitch: float
    columns: int
    first_active: int
    last_active: int
    stripe: float
    gate_rows: dict[str, tuple[float, float]]
    drain_low: float
    bus_gap: float
    strap: Box
    source_bus: Box
    tap_metal: Box
    well: Box | None
    gate_buses: list[Box] = field(default_factory=list)

    def column_x(self, index: int) -> float:
        return index * self.pitch

    def role(self, index: int) -> str:
        if self.first_active <= index <= self.last_active:
            return "S" if (index - self.first_active) % 2 == 0 else "D"
        return "S"

    @property
    def drains(self) -> list[int]:
        return [index for index in range(self.columns + 1) if self.role(index) == "D"]


def check_gates(gates: list[int], fingers: int) -> int:
    """Number of gate nets, refusing a list that splits a drain."""
    if len(gates) != fingers:
        raise ValueError(f"gates: {len(gates)} nets for {fingers} fingers")
    if any(not isinstance(net, int) or net < 0 for net in gates):
        raise ValueError("gates: nets are numbered from 0")
    if any(gates[finger] != gates[finger + 1] for finger in range(0, fingers, 2)):
        raise ValueError("gates: the two fingers of a drain column are on different nets")
    missing = sorted(set(range(1, max(gates) + 1)) - set(gates))
    if missing:
        raise ValueError(f"gates: nets {missing} have no finger")
    return max(gates) + 1


def draw_row(cell: magic.Layout, kind: Polarity, width: float, length: float, fingers: int,
             dummies: int, bus: float, gate_row: float = pdk.VIA1_AREA,
             gates: list[int] | None = None) -> Row:
    half_contact = pdk.LICON / 2
    pitch = length + 2 * pdk.GATE_TO_LICON_CENTRE
    columns = fingers + 2 * dummies
    first_active = dummies
    last_active = dummies + fingers
    nets = 1 if gates is None else check_gates(gates, fingers)
    bus_gap = 0.3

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
    diffusion = (column_x(0) - edge, 0, column_x(columns) + edge, width)
    cell.paint(kind.diffusion, diffusion)
    stripe = half_contact + pdk.M1_OVER_MCON
    for index in range(columns + 1):
        x = column_x(index)
        cell.paint(kind.contact, (x - half_contact, pdk.DIFF_OVER_LICON,
                                  x + half_contact, width - pdk.DIFF_OVER_LICON))
        cell.paint("li", (x - half_contact, pdk.DIFF_OVER_LICON - pdk.LI_OVER_LICON_END,
                          x + half_contact, width - pdk.DIFF_OVER_LICON + pdk.LI_OVER_LICON_END))
        cell.paint("mcon", (x - half_contact, pdk.DIFF_OVER_LICON,
                            x + half_contact, width - pdk.DIFF_OVER_LICON))

    # gate rows, poly bar with contacts
    # The bar sits off the diffusion, clear of the stripe li (li.3) and
    # of the metal1 pads above the stripes (m1.2).
    bar_gap = kind.bar_gap
    bar_height = pdk.LICON + 2 * pdk.POLY_OVER_LICON_END
    row_low = width + bar_gap + pdk.POLY_OVER_LICON_END
    row_high = row_low + pdk.LICON
    rows = {"top": (row_low, row_high),
            "bottom": (width - row_high, width - row_low)}
    if gates is not None:
        del rows["top"]
    gate_left = finger_x(first_active) - length / 2
    gate_right = finger_x(last_active - 1) + length / 2
    for index in range(columns):
        x = finger_x(index)
        if first_active <= index < last_active and gates is None:
            cell.paint("poly", (x - length / 2, -bar_gap - bar_height,
                                x + length / 2, width + bar_gap + bar_height))
        else:
            cell.paint("poly", (x - length / 2, -bar_gap - bar_height,
                                x + length / 2, width + pdk.GATE_EXTENSION))

    # dummy bars, gates to source
    dummy_cuts = []
    for start, stop, outer in ((0, first_active, 0), (last_active, columns, columns)):
        if start == stop:
            continue
        low, high = rows["bottom"]
        left = min(finger_x(start) - length / 2, finger_x(start) - half_contact - pdk.POLY_OVER_LICON)
        right = max(finger_x(stop - 1) + length / 2, finger_x(stop - 1) + half_contact + pdk.POLY_OVER_LICON)
        cuts = (left + pdk.POLY_OVER_LICON, right - pdk.POLY_OVER_LICON)
        dummy_cuts.append(cuts)
        cell.paint("poly", (left, low - pdk.POLY_OVER_LICON_END, right, high + pdk.POLY_OVER_LICON_END))
        cell.paint("pc", (cuts[0], low, cuts[1], high))
        x = column_x(outer)
        cell.paint("li", (min(x - half_contact, cuts[0] - pdk.LI_OVER_LICON_END), low,
                          max(x + half_contact, cuts[1] + pdk.LI_OVER_LICON_END), high))
        cell.paint("li", (x - half_contact, low, x + half_contact, pdk.DIFF_OVER_LICON))

    # active bars
    # Contacts of the bottom bar keep pdk.NPC_APART from those of the dummy
    # bars beside it: Magic merges nitride cuts closer than 0.26 um and
    # leaves 0.26 to 0.27 um as an npc.2 fault.
    if gates is None:
        cut_left = {side: gate_left + pdk.POLY_OVER_LICON for side in rows}
        cut_right = {side: gate_right - pdk.POLY_OVER_LICON for side in rows}
        if dummy_cuts:
            cut_left["bottom"] = max(cut_left["bottom"], dummy_cuts[0][1] + pdk.NPC_APART)
            cut_right["bottom"] = min(cut_right["bottom"], dummy_cuts[-1][0] - pdk.NPC_APART)
        for side, (low, high) in rows.items():
            cell.paint("poly", (gate_left, low - pdk.POLY_OVER_LICON_END,
                                gate_right, high + pdk.POLY_OVER_LICON_END))
            cell.paint("pc", (cut_left[side], low, cut_right[side], high))
        cell.paint("li", (column_x(first_active) - half_contact, rows["top"][0],
                          column_x(last_active) + half_contact, rows["top"][1]))
        cell.paint("li", (cut_left["bottom"] - pdk.LI_OVER_LICON_END, rows["bottom"][0],
                          cut_right["bottom"] + pdk.LI_OVER_LICON_END, rows["bottom"][1]))
    else:
        # cut bar, one contact a drain column
        # The cuts lie two pitches apart, 0.71 um or more between them,
        # and the outer ones 0.49 um or more from the dummy bars' cuts.
        low, high = rows["bottom"]
        start = 0
        for finger in range(fingers):
            if finger + 1 == fingers or gates[finger + 1] != gates[finger]:
                cell.paint("poly", (finger_x(first_active + start) - length / 2,
                                    low - pdk.POLY_OVER_LICON_END,
                                    finger_x(first_active + finger) + length / 2,
                                    high + pdk.POLY_OVER_LICON_END))
                start = finger + 1
        for index in range(first_active + 1, last_active, 2):
            x = column_x(index)
            cell.paint("pc", (x - half_contact, low, x + half_contact, high))
            cell.paint("li", (x - half_contact - pdk.LI_OVER_LICON_END, low,
                              x + half_contact + pdk.LI_OVER_LICON_END, high))

    # gate pads and metal2 rows
    pads = {"top": [i for i in range(first_active, last_active + 1) if role(i) == "S"],
            "bottom": [i for i in range(first_active, last_active + 1) if role(i) == "D"]}
    via_half = pdk.VIA1_AREA / 2
    row_half = max(via_half, gate_row / 2)
    bottom_centre = sum(rows["bottom"]) / 2
    net_centres = [bottom_centre - net * (2 * row_half + pdk.M2_SPACE) for net in range(nets)]
    gate_rows = {}
    for side, (low, high) in rows.items():
        centre = (low + high) / 2
        for index in pads[side]:
            x = column_x(index)
            via = centre if gates is None else net_centres[gates[index - first_active]]
            cell.paint("mcon", (x - half_contact, low, x + half_contact, high))
            cell.paint("m1", (x - via_half - pdk.VIA1_OVER_END, via - via_half,
                              x + via_half + pdk.VIA1_OVER_END, centre + via_half))
            cell.paint("via1", (x - via_half, via - via_half, x + via_half, via + via_half))
        gate_rows[side] = (centre - row_half, centre + row_half)

    # source stripes and bus
    # Without the top bar, the drain buses start one gap above the diffusion.
    drain_low = gate_rows["top"][1] + bus_gap if gates is None else width + bus_gap
    source_high = net_centres[-1] - row_half - bus_gap
    stripe_left = column_x(0) - stripe
    stripe_right = column_x(columns) + stripe
    for index in range(columns + 1):
        if role(index) == "S":
            x = column_x(index)
            cell.paint("m1", (x - stripe, source_high - bus, x + stripe, width))
    source_bus = (stripe_left, source_high - bus, stripe_right, source_high)
    cell.paint("m1", source_bus)

    # gate strap on metal2
    strap_right = stripe_left - bus_gap
    strap_left = strap_right - bus
    row_right = column_x(last_active) + via_half + pdk.VIA1_OVER_END
    for low, high in gate_rows.values():
        cell.paint("m2", (strap_left, low, row_right, high))
    strap_high = max(high for _, high in gate_rows.values())
    strap = (strap_left, gate_rows["bottom"][0], strap_right, strap_high)
    cell.paint("m2", strap)
    gate_buses = [(strap_left, gate_rows["bottom"][0], row_right, gate_rows["bottom"][1])]

    # one metal2 row a further net, over its own drain columns
    for net in range(1, nets):
        mine = [column_x(index) for index in pads["bottom"] if gates[index - first_active] == net]
        gate_buses.append((mine[0] - via_half - pdk.VIA1_OVER_END, net_centres[net] - row_half,
                           mine[-1] + via_half + pdk.VIA1_OVER_END, net_centres[net] + row_half))
        cell.paint("m2", gate_buses[-1])

    # body tap strip
    tap_high = source_high - bus - bus_gap - pdk.DIFF_TO_TAP
    tap_low = tap_high - pdk.LICON - 2 * pdk.TAP_OVER_LICON
    tap_left = strap_left
    tap_right = stripe_right
    inner = pdk.TAP_OVER_LICON
    contact = (tap_left + inner, tap_low + inner, tap_right - inner, tap_high - inner)
    tap_metal = (tap_left + inner - pdk.M1_OVER_MCON_END, tap_low + inner - pdk.M1_OVER_MCON,
                 tap_right - inner + pdk.M1_OVER_MCON_END, tap_high - inner + pdk.M1_OVER_MCON)
    cell.paint(kind.tap, (tap_left, tap_low, tap_right, tap_high))
    cell.paint(kind.tap_contact, contact)
    cell.paint("li", (contact[0], contact[1] - pdk.LI_OVER_LICON_END,
                      contact[2], contact[3] + pdk.LI_OVER_LICON_END))
    cell.paint("mcon", contact)
    cell.paint("m1", tap_metal)

    # well around diffusion and tap
    well = None
    if kind.well:
        well = (min(diffusion[0] - pdk.WELL_OVER_DIFFUSION, tap_left - pdk.WELL_OVER_TAP),
                tap_low - pdk.WELL_OVER_TAP,
                max(diffusion[2] + pdk.WELL_OVER_DIFFUSION, tap_right + pdk.WELL_OVER_TAP),
                width + pdk.WELL_OVER_DIFFUSION)
        cell.paint(kind.well, well)

    return Row(pitch, columns, first_active, last_active, stripe, gate_rows, drain_low, bus_gap,
               strap, source_bus, tap_metal, well, gate_buses)
