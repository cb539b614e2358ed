# ----------------------------------------------------------------------
# test_mirror.py            mirror placement, netlist and layout
# ----------------------------------------------------------------------

import re
from collections import Counter
from dataclasses import replace

import pytest

from layout_tcl import encloses, labelled, labels, painted
from yanbal import inventory, magic, pdk
from yanbal.primitives import mirror, mos

INSTANCE = re.compile(r"^X([A-Z][A-Z0-9]*)_(\d+)_(\d+) (\S+) (\S+) (\S+) (\S+) (\S+) ",
                      re.MULTILINE)
DUMMY = re.compile(r"^XD\d+ (\S+) (\S+) (\S+) (\S+) (\S+) ", re.MULTILINE)

GROUP_LISTS = [[4, 4], [8, 16, 1, 2, 4, 8], [4, 1, 1], [2, 3, 5], [6, 1, 2]]
SMALL = dict(finger_width_um=1.0, length_um=0.5, unit_fingers=2, reference_units=2,
             groups=(("A", 1), ("B", 2)))
WIDE_UNIT = mirror.Mirror(finger_width_um=1.0, length_um=0.5, unit_fingers=4, reference_units=2,
                          groups=(("A", 1), ("B", 2)))
BITS = ("BIT0", "BIT1", "BIT2", "BIT3")
UNGATED_DAC = replace(inventory.DAC, gated=())
UNGATED_DAC_WIDE = replace(inventory.DAC_WIDE, gated=())
DRAWN = {"mirror_turn": inventory.MIRRORS["mirror_turn"], "dac": UNGATED_DAC,
         "dac_wide": UNGATED_DAC_WIDE, "wide_unit": WIDE_UNIT}

# gated mirrors: both DACs with switched bits, and a minimum-length row of
# four-finger units with an ungated group between gated ones
GATED_DAC = inventory.DAC
GATED_SMALL = mirror.Mirror(finger_width_um=1.0, length_um=0.15, unit_fingers=4, reference_units=2,
                            groups=(("A", 1), ("B", 2), ("C", 2)), gated=("A", "C"))
GATED = {"dac": GATED_DAC, "dac_wide": inventory.DAC_WIDE, "small": GATED_SMALL}
DACS = {"dac": (GATED_DAC, UNGATED_DAC), "dac_wide": (inventory.DAC_WIDE, UNGATED_DAC_WIDE)}





def write(folder, **values) -> None:
    device = mirror.Mirror(**values)
    (folder / f"{device.cell}.spice").write_text(mirror.netlist(device))
    magic.draw(mirror.draw(device), folder)


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

@pytest.mark.parametrize("counts", GROUP_LISTS, ids=str)
def test_placement_centres_and_spreads_groups(counts):
    names = ["REF"] + [f"G{index}" for index in range(1, len(counts))]
    slots = mirror.placement(counts)
    assert mirror.place(counts, names) == slots

    # every slot used once
    assert len(slots) == sum(counts)
    assert all(0 <= group < len(counts) for group in slots)
    assert [slots.count(group) for group in range(len(counts))] == counts

    # centroids within half a pitch
    assert all(abs(offset) <= 0.5 + 1e-9 for offset in mirror.offsets(slots, len(counts)))

    # no large group in one block
    for group, units in enumerate(counts):
        mine = [slot for slot, owner in enumerate(slots) if owner == group]
        if units >= 4:
            assert mine[-1] - mine[0] + 1 > units, f"group {names[group]} sits in one block"


def test_placement_refuses_uncentred_group():
    with pytest.raises(mirror.PlacementError, match="groups: B cannot be centred"):
        mirror.place([2, 1, 1, 1], ["REF", "A", "B", "C"])
    with pytest.raises(mirror.PlacementError, match="groups: B"):
        mirror.Mirror(reference_units=2, groups=(("A", 1), ("B", 1), ("C", 1)))


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

@pytest.mark.parametrize("values, parameter", [
    (dict(unit_fingers=3),                          "unit_fingers"),
    (dict(length_um=0.145),                         "length_um"),
    (dict(groups=()),                               "groups"),
    (dict(groups=(("A", 0),)),                      "groups"),
    (dict(groups=(("A", 2), ("A", 2))),             "groups"),
    (dict(groups=(("REF", 4),)),                    "groups"),
    (dict(polarity="q"),                            "polarity"),
    (dict(gated=("X",)),                            "gated"),
    (dict(gated=("OUT", "OUT")),                    "gated"),
    (dict(groups=(("A", 2), ("GA", 2)), gated=("A",)), "gated"),
    (dict(gated="OUT"),                             "gated"),
], ids=["odd_fingers", "short_length", "no_groups", "empty_group", "repeated_name", "ref_name",
        "polarity", "gated_unknown", "gated_repeat", "gate_port_clash", "gated_string"])
def test_mirror_refuses_bad_parameters(values, parameter, tmp_path):
    with pytest.raises(ValueError, match=parameter):
        write(tmp_path, **values)
    assert list(tmp_path.iterdir()) == []


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

@pytest.mark.parametrize("polarity, model", [("n", "sky130_fd_pr__nfet_01v8"),
                                             ("p", "sky130_fd_pr__pfet_01v8")])
def test_netlist_instances_every_finger(polarity, model):
    device = mirror.Mirror(polarity=polarity, reference_units=8,
                           groups=(("FIXED", 16), ("BIT0", 1), ("BIT1", 2), ("BIT2", 4)))
    text = mirror.netlist(device)
    supply = device.supply
    found = INSTANCE.findall(text)

    # one instance a finger
    for name, units in zip(device.names, device.counts):
        mine = [line for line in found if line[0] == name]
        assert len(mine) == units * device.unit_fingers
        indices = {(int(unit), int(finger)) for _, unit, finger, *_ in mine}
        assert indices == {(unit + 1, finger + 1) for unit in range(units)
                           for finger in range(device.unit_fingers)}
        assert all(line[3:] == (name, "REF", supply, supply, model) for line in mine)
    assert len(found) == sum(device.counts) * device.unit_fingers
    assert " m=" not in text

    # dummies tied to the supply
    dummies = DUMMY.findall(text)
    assert len(dummies) == 2 * device.dummies
    assert all(line == (supply,) * 4 + (model,) for line in dummies)

    # port order
    assert f".subckt {device.cell} {' '.join(device.ports)}\n" in text
    assert device.ports == [supply, "REF", "FIXED", "BIT0", "BIT1", "BIT2"]
    assert device.cell.endswith("_d1")


@pytest.mark.parametrize("name", sorted(DACS))
def test_netlist_gated_groups_on_own_gates(name):
    device, ungated = DACS[name]
    text = mirror.netlist(device)
    found = INSTANCE.findall(text)

    # gate of each finger
    for name, units in zip(device.names, device.counts):
        mine = [line for line in found if line[0] == name]
        assert len(mine) == units * device.unit_fingers
        gate = f"G{name}" if name in BITS else "REF"
        assert device.gate(name) == gate
        assert all(line[3:5] == (name, gate) for line in mine), name

    # ports and name
    assert device.ports == ["VDD", "REF", "FIXED", *BITS, "CG", *(f"G{bit}" for bit in BITS)]
    assert f".subckt {device.cell} {' '.join(device.ports)}\n" in text
    assert device.gated == BITS
    assert device.cell == ungated.cell + "_g2_3_4_5"

    # gated names in any order
    shuffled = replace(device, gated=("BIT3", "BIT1", "BIT0", "BIT2"))
    assert shuffled.ports == device.ports and shuffled.cell == device.cell


@pytest.mark.parametrize("name", sorted(DACS))
def test_netlist_ungated_unchanged_by_gates(name):
    device, ungated = DACS[name]
    text = mirror.netlist(ungated)
    assert all(line[4] == "REF" for line in INSTANCE.findall(text))
    assert "GBIT" not in text and "gates on" not in text
    assert mirror.netlist(replace(device, gated=())) == text


def test_dacs_differ_in_fixed_and_bit_groups_alone():
    fitted, wide = inventory.DAC, inventory.DAC_WIDE
    assert fitted.cell != wide.cell
    assert replace(wide, groups=fitted.groups) == fitted
    assert dict(fitted.groups)["CG"] == dict(wide.groups)["CG"]


# ----------------------------------------------------------------------
# Layout Tcl
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(DRAWN))
def test_tcl_fingers_labels_and_drain_vias(name):
    device = DRAWN[name]
    tcl = mirror.layout_tcl(device)
    diffusion = {"n": "ndiff", "p": "pdiff"}[device.polarity]

    # fingers and dummies over the diffusion
    (x0, y0, x1, y1), = painted(tcl, diffusion)
    fingers = [box for box in painted(tcl, "poly")
               if box[1] < y0 and box[3] > y1 and x0 < box[0] and box[2] < x1]
    assert len(fingers) == device.unit_fingers * sum(device.counts) + 2 * device.dummies

    # labels in port order
    assert re.findall(r"label (\S+) FreeSans", tcl) == device.ports
    buses = labelled(tcl)

    # each drain on its own group's bus
    slots = mirror.place(device.counts, device.names)
    stripes = sorted(box for box in painted(tcl, "m1") if box[1] == y0 and box[3] > y1)
    drains_a_unit = device.unit_fingers // 2
    assert len(stripes) == len(slots) * drains_a_unit
    vias = painted(tcl, "via1")
    for index, stripe in enumerate(stripes):
        owner = device.names[slots[index // drains_a_unit]]
        x = (stripe[0] + stripe[2]) / 2
        landed = [bus for bus, box in buses.items() if bus in device.names
                  for via in vias if abs((via[0] + via[2]) / 2 - x) < 1e-6 and encloses(box, via)]
        assert landed == [owner], f"drain stripe at x {x} um lands on {landed}, not {owner}"
        assert stripe[3] >= buses[owner][3] - 1e-6


def gate_pieces(tcl: str, polarity: str) -> list[tuple[float, ...]]:
    """Poly bars under the diffusion, dummy bars included, left to right."""
    (_, y0, _, _), = painted(tcl, {"n": "ndiff", "p": "pdiff"}[polarity])
    return sorted(box for box in painted(tcl, "poly") if box[3] < y0)


def unit_nets(device: mirror.Mirror) -> list[str]:
    return [device.gate(device.names[group]) for group in mirror.place(device.counts, device.names)]


@pytest.mark.parametrize("name", sorted(GATED))
def test_tcl_gated_ports_labelled_on_metal(name):
    device = GATED[name]
    tcl = mirror.layout_tcl(device)
    found = labels(tcl)
    assert re.findall(r"label (\S+) FreeSans", tcl) == device.ports
    for group in device.gated:
        layer, box = found[device.gate(group)]
        assert layer == "m2", group
        assert box[2] - box[0] > box[3] - box[1]

    # REF where the diode's strap meets its bus, left of the row
    diffusion, = painted(tcl, {"n": "ndiff", "p": "pdiff"}[device.polarity])
    layer, box = found["REF"]
    assert layer == "m2" and box[2] < diffusion[0]


@pytest.mark.parametrize("name", sorted(GATED))
def test_tcl_gated_bar_cut_between_nets(name):
    device = GATED[name]
    tcl = mirror.layout_tcl(device)
    pieces = gate_pieces(tcl, device.polarity)

    # one piece a run of units on one net, one a side for the dummies
    nets = unit_nets(device)
    runs = 1 + sum(1 for left, right in zip(nets, nets[1:]) if left != right)
    assert len(pieces) == runs + 2
    assert runs > len(device.gated) + 1

    # pieces apart by poly.2, and no bar above the diffusion
    for left, right in zip(pieces, pieces[1:]):
        assert right[0] - left[2] >= pdk.POLY_SPACE - 1e-6, f"bar pieces at {left} and {right}"
    (_, _, _, y1), = painted(tcl, {"n": "ndiff", "p": "pdiff"}[device.polarity])
    assert not [box for box in painted(tcl, "poly") if box[1] > y1]


@pytest.mark.parametrize("name", sorted(GATED))
def test_tcl_gated_pads_land_on_own_net(name):
    device = GATED[name]
    tcl = mirror.layout_tcl(device)
    buses = labelled(tcl)
    gate_ports = [device.gate(group) for group in device.gated]
    (_, y0, _, y1), = painted(tcl, {"n": "ndiff", "p": "pdiff"}[device.polarity])
    drains = [(box[0] + box[2]) / 2 for box in painted(tcl, "m1") if box[1] == y0 and box[3] > y1]
    cuts = sorted(painted(tcl, "pc"))
    contacts = [box for box in cuts if any(abs((box[0] + box[2]) / 2 - x) < 1e-6 for x in drains)]
    drains_a_unit = device.unit_fingers // 2
    nets = unit_nets(device)
    assert len(contacts) == len(drains) == len(nets) * drains_a_unit

    # one via a contact, on the net of its unit
    vias = [via for via in painted(tcl, "via1") if via[3] < 0]
    strapped = max(via[1] for via in vias)
    for index, contact in enumerate(contacts):
        net = nets[index // drains_a_unit]
        x = (contact[0] + contact[2]) / 2
        mine = [via for via in vias if abs((via[0] + via[2]) / 2 - x) < 1e-6]
        assert len(mine) == 1, f"gate contact at x {x} um has {len(mine)} vias"
        landed = [port for port in gate_ports if encloses(buses[port], mine[0])]
        if net == "REF":
            assert landed == [] and mine[0][1] == strapped
        else:
            assert landed == [net]

    # poly contacts apart by the nitride rule, the dummy bars' included
    assert len(cuts) == len(contacts) + 2
    for left, right in zip(cuts, cuts[1:]):
        assert right[0] - left[2] >= pdk.NPC_APART - 1e-6, f"poly contacts at {left} and {right}"


@pytest.mark.parametrize("gates, message", [
    ([0, 0, 1],          "3 nets for 4 fingers"),
    ([0, 1, 1, 1],       "different nets"),
    ([0, 0, 2, 2],       r"nets \[1\] have no finger"),
    ([0, 0, -1, -1],     "numbered from 0"),
], ids=["short", "split_drain", "missing_net", "negative"])
def test_row_refuses_bad_gate_nets(gates, message):
    with pytest.raises(ValueError, match=message):
        mos.draw_row(magic.Layout("row"), mos.NMOS, 1.0, 0.15, 4, 1, 0.4, gates=gates)


def test_tcl_pmos_well_encloses_row():
    tcl = mirror.layout_tcl(UNGATED_DAC)
    well, = painted(tcl, "nwell")
    diffusion, = painted(tcl, "pdiff")
    tap, = painted(tcl, "nsd")
    assert encloses(well, diffusion) and encloses(well, tap)


# ----------------------------------------------------------------------
# Magic runs
# ----------------------------------------------------------------------

def extracted(device: mirror.Mirror, folder) -> list[tuple[str, ...]]:
    """Drain, gate, source and bulk of every device Magic extracts."""
    magic.draw(mirror.draw(device), folder)
    magic.run(f"load {device.cell}\nextract all\next2spice lvs\next2spice\nquit -noprompt\n",
              folder, "extract")
    text = (folder / f"{device.cell}.spice").read_text()
    return re.findall(rf"^X\d+ (\S+) (\S+) (\S+) (\S+) {device.model} ", text, re.MULTILINE)


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_magic_extracts_every_unit(polarity, tmp_path):
    device = mirror.Mirror(polarity=polarity, **SMALL)
    supply = device.supply
    devices = extracted(device, tmp_path)
    dummies = [d for d in devices if d[:3] == (supply,) * 3]
    active = [d for d in devices if d[:3] != (supply,) * 3]
    assert len(dummies) == 2 * device.dummies
    assert all(gate == "REF" for _, gate, _, _ in active)
    assert all(bulk == supply for *_, bulk in devices)

    # one terminal on the supply, the other the drain
    drains = Counter()
    for first, _, second, _ in active:
        assert supply in (first, second) and first != second
        drains[second if first == supply else first] += 1
    assert drains == {name: units * device.unit_fingers
                      for name, units in zip(device.names, device.counts)}


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_magic_extracts_gated_units(polarity, tmp_path):
    device = mirror.Mirror(polarity=polarity, gated=("A",), **SMALL)
    supply = device.supply
    devices = extracted(device, tmp_path)
    active = [d for d in devices if d[:3] != (supply,) * 3]

    # each drain with its group's gate
    gates = Counter()
    for first, gate, second, _ in active:
        drain = second if first == supply else first
        gates[(drain, gate)] += 1
    assert gates == {(name, device.gate(name)): units * device.unit_fingers
                     for name, units in zip(device.names, device.counts)}
    assert device.gate("A") == "GA" and device.gate("B") == "REF"
