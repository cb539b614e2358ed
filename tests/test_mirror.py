# ----------------------------------------------------------------------
# test_mirror.py            mirror placement, netlist and layout
# ----------------------------------------------------------------------

import re
from collections import Counter

import pytest

from layout_tcl import encloses, labelled, painted
from yanbal import build, magic
from yanbal.primitives import mirror

INSTANCE = re.compile(r"^X([A-Z][A-Z0-9]*)_(\d+)_(\d+) (\S+) (\S+) (\S+) (\S+) (\S+) ",
                      re.MULTILINE)
DUMMY = re.compile(r"^XD\d+ (\S+) (\S+) (\S+) (\S+) (\S+) ", re.MULTILINE)

GROUP_LISTS = [[4, 4], [8, 16, 1, 2, 4, 8], [4, 1, 1], [2, 3, 5], [6, 1, 2]]
SMALL = dict(finger_width_um=1.0, length_um=0.5, unit_fingers=2, reference_units=2,
             groups=(("A", 1), ("B", 2)))
WIDE_UNIT = mirror.Mirror(finger_width_um=1.0, length_um=0.5, unit_fingers=4, reference_units=2,
                          groups=(("A", 1), ("B", 2)))
DRAWN = {"mirror_turn": build.MIRRORS["mirror_turn"], "dac": build.DAC, "wide_unit": WIDE_UNIT}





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
], ids=["odd_fingers", "short_length", "no_groups", "empty_group", "repeated_name", "ref_name",
        "polarity"])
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


def test_tcl_pmos_well_encloses_row():
    tcl = mirror.layout_tcl(build.DAC)
    well, = painted(tcl, "nwell")
    diffusion, = painted(tcl, "pdiff")
    tap, = painted(tcl, "nsd")
    assert encloses(well, diffusion) and encloses(well, tap)


# ----------------------------------------------------------------------
# Magic runs
# ----------------------------------------------------------------------

@pytest.mark.parametrize("polarity", ["n", "p"])
def test_magic_extracts_every_unit(polarity, tmp_path):
    device = mirror.Mirror(polarity=polarity, **SMALL)
    magic.draw(mirror.draw(device), tmp_path)
    magic.run(f"load {device.cell}\nextract all\next2spice lvs\next2spice\nquit -noprompt\n",
              tmp_path, "extract")
    text = (tmp_path / f"{device.cell}.spice").read_text()
    supply = device.supply
    devices = re.findall(rf"^X\d+ (\S+) (\S+) (\S+) (\S+) {device.model} ", text, re.MULTILINE)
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
