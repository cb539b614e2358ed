# ----------------------------------------------------------------------
# mirror.py                 ratioed interdigitated current mirror
# ----------------------------------------------------------------------

import re
from dataclasses import asdict, dataclass

from yanbal import magic, pdk
from yanbal.primitives import mos, render
from yanbal.primitives.nfet import token

BENCH = "mirror_ratio.sp.j2"
REFERENCE = "REF"
SUPPLIES = {"n": "VSS", "p": "VDD"}
PORT_NAME = re.compile(r"[A-Z][A-Z0-9]*$")
BIT_NAME = re.compile(r"BIT(\d+)$")
GATE = "G"                          # prefix of a gated group's gate port


class PlacementError(ValueError):
    pass


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Mirror:
    polarity: str = "n"
    finger_width_um: float = 2.0
    length_um: float = 1.0
    unit_fingers: int = 2
    reference_units: int = 4
    groups: tuple[tuple[str, int], ...] = (("OUT", 4),)
    dummies: int = 1
    bus_width_um: float = 0.4
    gated: tuple[str, ...] = ()
    name: str = ""

    def __post_init__(self):
        kind = mos.polarity(self.polarity)
        mos.check_size(self.finger_width_um, self.length_um, self.unit_fingers, self.dummies,
                       "unit_fingers")
        if self.reference_units < 1:
            raise ValueError(f"reference_units is {self.reference_units}, a mirror needs at least 1")
        if not self.groups:
            raise ValueError("groups is empty, a mirror needs at least one output group")
        names = [name for name, _ in self.groups]
        if isinstance(self.gated, str):
            raise ValueError(f"gated: give a tuple of group names, not the string '{self.gated}'")
        for name, units in self.groups:
            if not PORT_NAME.match(name) or name in (REFERENCE, SUPPLIES[kind.name]):
                raise ValueError(f"groups: '{name}' is not a free port name (capitals and digits)")
            if not isinstance(units, int) or units < 1:
                raise ValueError(f"groups: group {name} has {units} units, at least 1 is needed")
        if len(set(names)) != len(names):
            raise ValueError(f"groups: names repeat in {names}")
        for name in self.gated:
            if name not in names:
                raise ValueError(f"gated: '{name}' is not a group of the mirror")
            if GATE + name in names:
                raise ValueError(f"gated: the gate port {GATE + name} of {name} is also a group")
        if len(set(self.gated)) != len(self.gated):
            raise ValueError(f"gated: names repeat in {list(self.gated)}")
        if self.bus_width_um < pdk.VIA1_AREA:
            raise ValueError(f"bus_width_um {self.bus_width_um} is below the {pdk.VIA1_AREA} um via pad")
        place(self.counts, self.names)

    @property
    def names(self) -> list[str]:
        return [REFERENCE] + [name for name, _ in self.groups]

    @property
    def counts(self) -> list[int]:
        return [self.reference_units] + [units for _, units in self.groups]

    @property
    def supply(self) -> str:
        return SUPPLIES[self.polarity]

    @property
    def model(self) -> str:
        return mos.polarity(self.polarity).model

    @property
    def cell(self) -> str:
        if self.name:
            return self.name
        counts = "_".join(str(units) for _, units in self.groups)
        indices = [str(position) for position, (name, _) in enumerate(self.groups, 1)
                   if name in self.gated]
        gated = f"_g{'_'.join(indices)}" if indices else ""
        return (f"yanbal_{self.polarity}mirror_w{token(self.finger_width_um)}_l{token(self.length_um)}"
                f"_f{self.unit_fingers}_r{self.reference_units}_o{counts}_d{self.dummies}{gated}")

    @property
    def gated_groups(self) -> list[str]:
        """Gated groups in group order, the order of their gate ports."""
        return [name for name, _ in self.groups if name in self.gated]

    @property
    def ports(self) -> list[str]:
        return ([self.supply, REFERENCE] + [name for name, _ in self.groups]
                + [GATE + name for name in self.gated_groups])

    def gate(self, group: str) -> str:
        """The net on the gates of a group's units."""
        return GATE + group if group in self.gated else REFERENCE

    @property
    def device(self) -> "Mirror":
        return self

    @property
    def bits(self) -> list[tuple[str, int]]:
        """Groups named BIT0, BIT1, ... when they weigh 1, 2, 4 ... least units."""
        found = sorted((int(match.group(1)), name, units) for name, units in self.groups
                       if (match := BIT_NAME.match(name)))
        if not found or [bit for bit, _, _ in found] != list(range(len(found))):
            return []
        least = found[0][2]
        if any(units != least << bit for bit, _, units in found):
            return []
        return [(name, units) for _, name, units in found]

    def settings(self) -> dict:
        return asdict(self)


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------
# Odd groups take one unit each in the slots nearest the row's centre,
# the smallest group first. The rest go in pairs mirrored about the
# centre, each group spread evenly from the centre outward.

def placement(counts: list[int]) -> list[int]:
    total = sum(counts)
    centre = (total - 1) / 2
    slots: list[int | None] = [None] * total
    nearest = sorted(range(total), key=lambda slot: (abs(slot - centre), slot))

    # single units
    odd = sorted((group for group, units in enumerate(counts) if units % 2),
                 key=lambda group: (counts[group], group))
    for group, slot in zip(odd, nearest):
        slots[slot] = group

    # mirrored pairs
    free = [slot for slot in nearest if slots[slot] is None and slot < centre]
    wanted = [units // 2 for units in counts]
    given = [0] * len(counts)
    for position, slot in enumerate(free, 1):
        group = max(range(len(counts)),
                    key=lambda g: (wanted[g] * position / len(free) - given[g], -g))
        given[group] += 1
        slots[slot] = slots[total - 1 - slot] = group
    return [int(group) for group in slots]


def offsets(slots: list[int], groups: int) -> list[float]:
    """Centroid of each group from the row's centre, in unit pitches."""
    centre = (len(slots) - 1) / 2
    found = []
    for group in range(groups):
        mine = [slot for slot, owner in enumerate(slots) if owner == group]
        found.append(sum(mine) / len(mine) - centre)
    return found


def place(counts: list[int], names: list[str]) -> list[int]:
    slots = placement(counts)
    for name, offset in zip(names, offsets(slots, len(counts))):
        if abs(offset) > 0.5 + 1e-9:
            raise PlacementError(f"groups: {name} cannot be centred, its centroid lies "
                                 f"{abs(offset):.2f} unit pitches off the row's centre")
    return slots


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def netlist(mirror: Mirror) -> str:
    return render("mirror.sp.j2", mirror=mirror, generator="yanbal.primitives.mirror")


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

def layout_tcl(mirror: Mirror) -> str:
    return draw(mirror).tcl()


def draw(mirror: Mirror) -> magic.Layout:
    cell = magic.Layout(mirror.cell)
    kind = mos.polarity(mirror.polarity)
    slots = place(mirror.counts, mirror.names)
    bus = mirror.bus_width_um

    # gate net of each finger, 0 the reference
    gates = None
    if mirror.gated:
        nets = [mirror.gated_groups.index(name) + 1 if name in mirror.gated else 0
                for name in mirror.names]
        gates = [nets[group] for group in slots for _ in range(mirror.unit_fingers)]
    row = mos.draw_row(cell, kind, mirror.finger_width_um, mirror.length_um,
                       mirror.unit_fingers * len(slots), mirror.dummies, bus, gates=gates)
    left = row.column_x(row.first_active) - row.stripe
    right = row.column_x(row.last_active) + row.stripe

    # one metal2 bus a group, the reference lowest
    buses = []
    for group in range(len(mirror.counts)):
        low = row.drain_low + group * (bus + row.bus_gap)
        buses.append((row.strap[0] if group == 0 else left, low, right, low + bus))
        cell.paint("m2", buses[-1])

    # drain stripes up to their own bus
    via_half = pdk.VIA1_AREA / 2
    for index in row.drains:
        group = slots[(index - row.first_active) // mirror.unit_fingers]
        x = row.column_x(index)
        top = buses[group][3]
        centre = (buses[group][1] + top) / 2
        cell.paint("m1", (x - row.stripe, 0, x + row.stripe, top))
        cell.paint("m1", (x - via_half - pdk.VIA1_OVER_END, centre - via_half,
                          x + via_half + pdk.VIA1_OVER_END, centre + via_half))
        cell.paint("via1", (x - via_half, centre - via_half, x + via_half, centre + via_half))

    # reference diode, gate strap up to its bus
    cell.paint("m2", (row.strap[0], row.strap[1], row.strap[2], buses[0][3]))

    # source bus to body tap at both ends
    source, tap = row.source_bus, row.tap_metal
    cell.paint("m1", (source[0], tap[3], source[0] + bus, source[1]))
    cell.paint("m1", (tap[2] - bus, tap[3], tap[2], source[1]))

    # ports
    # A gated mirror labels REF where the diode's strap meets its bus, as
    # the gate ports are joined to REF outside the cell. The reference
    # current drops about 0.5 mV along the DAC's bus, and a label further
    # along would shift the gated groups' current alone, by 0.6 %.
    if mirror.gated:
        buses[0] = (row.strap[0], buses[0][1], row.strap[2], buses[0][3])
    cell.port(mirror.supply, "m1", tap)
    for name, box in zip(mirror.names, buses):
        cell.port(name, "m2", box)
    for name, box in zip(mirror.gated_groups, row.gate_buses[1:]):
        cell.port(mirror.gate(name), "m2", box)
    return cell
