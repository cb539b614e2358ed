# ----------------------------------------------------------------------
# test_mim.py               MIM array parameters, placement and geometry
# ----------------------------------------------------------------------

import math
import re
from collections import Counter

import pytest

from layout_tcl import encloses, labels, painted
from yanbal import inventory, magic
from yanbal.primitives import mim, mirror, ring

INSTANCE = re.compile(r"^X([A-Z][A-Z0-9]*)_(\d+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+)$", re.MULTILINE)
DUMMY = re.compile(r"^XD(\d+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+)$", re.MULTILINE)

# rules, um
BOTTOM_OVER_CAP_MIN      = 0.14     # capm.3
CAP_OVER_CONTACT_MIN     = 0.08     # capm.4
VIA2_TO_CAP_MIN          = 0.1      # capm.8
VIA3_TO_CAP_MIN          = 0.08     # capm.5
METAL3_TO_OTHER_CAP_MIN  = 1.34     # capm.11
METAL5_SPACE_MIN         = 1.6      # met5.2

GRIDS = {
    "a1_b2_g1x3":      dict(rows=1, columns=3,  groups=(("A", 1), ("B", 2))),
    "a1_b2_spares":    dict(rows=1, columns=5,  groups=(("A", 1), ("B", 2))),
    "trim":            dict(rows=1, columns=7,  groups=(("BIT0", 1), ("BIT1", 2), ("BIT2", 4))),
    "four_bits":       dict(rows=1, columns=16, groups=(("BIT0", 1), ("BIT1", 2), ("BIT2", 4),
                                                        ("BIT3", 8))),
    "two_rows":        dict(rows=2, columns=4,  groups=(("A", 2), ("B", 4))),
    "three_rows":      dict(rows=3, columns=7,  groups=(("A", 3), ("B", 6), ("C", 12))),
    "coupling":        dict(rows=4, columns=5,  groups=(("C", 20),)),
}
SPARES = mim.MimArray(width_um=3.0, length_um=5.0, rows=2, columns=4, groups=(("A", 2), ("B", 4)))
DRAWN = {
    "mim_trim":       inventory.MIMS["mim_trim"].inner,
    "mim_coupling":   inventory.MIMS["mim_coupling"].inner,
    "spares":         SPARES,
}
SMALL = mim.MimArray(width_um=2.0, length_um=2.0, rows=1, columns=3, groups=(("A", 1), ("B", 2)))





def overlaps(a, b) -> bool:
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def distance(a, b) -> float:
    """Edge-to-edge distance of two boxes, zero where they touch."""
    dx = max(0.0, b[0] - a[2], a[0] - b[2])
    dy = max(0.0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def owned_caps(tcl: str, array: mim.MimArray) -> dict[tuple[float, ...], str | None]:
    """Each mimcap box with its group, None for a dummy."""
    caps = painted(tcl, "mimcap")
    xs = sorted({box[0] for box in caps})
    ys = sorted({box[1] for box in caps})
    columns = [None] + [None if slot is None else array.groups[slot][0]
                        for slot in array.placement()] + [None]
    assert len(xs) == len(columns) and len(ys) == array.rows + 2
    return {box: None if ys.index(box[1]) in (0, len(ys) - 1) else columns[xs.index(box[0])]
            for box in caps}


def write(folder, **values) -> None:
    array = mim.MimArray(**values)
    (folder / f"{array.cell}.spice").write_text(mim.netlist(array))
    magic.draw(mim.draw(array), folder)


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

@pytest.mark.parametrize("values, parameter", [
    (dict(width_um=1.9),                                    "width_um"),
    (dict(width_um=30.5),                                   "width_um"),
    (dict(length_um=1.9),                                   "length_um"),
    (dict(length_um=30.5),                                  "length_um"),
    (dict(rows=0),                                          "grid"),
    (dict(columns=0),                                       "grid"),
    (dict(groups=()),                                       "groups"),
    (dict(groups=(("A", 0),)),                              "groups"),
    (dict(rows=2, columns=4, groups=(("A", 2), ("B", 3))),  "groups"),
    (dict(columns=2, groups=(("A", 1), ("B", 2))),          "grid"),
    (dict(groups=(("A", 2), ("A", 2))),                     "groups"),
], ids=["narrow", "wide", "short", "long", "no_rows", "no_columns", "no_groups", "empty_group",
        "part_column", "few_columns", "repeated_name"])
def test_array_refuses_bad_parameters(values, parameter, tmp_path):
    with pytest.raises(ValueError, match=parameter):
        write(tmp_path, **values)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("width_um, length_um", [(2.0, 30.0), (30.0, 2.0)])
def test_array_accepts_the_kit_limits(width_um, length_um):
    array = mim.MimArray(width_um=width_um, length_um=length_um)
    assert (array.width_um, array.length_um) == (width_um, length_um)


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(GRIDS))
def test_placement_centres_groups_by_column(name):
    array = mim.MimArray(**GRIDS[name])
    owners = array.placement()
    assert len(owners) == array.columns

    # whole columns for each group
    for group, (_, units) in enumerate(array.groups):
        assert owners.count(group) * array.rows == units
    spare = array.columns - sum(units for _, units in array.groups) // array.rows
    assert owners.count(None) == spare == array.spares

    # centroids within half a column pitch
    centre = (array.columns - 1) / 2
    for group, (group_name, _) in enumerate(array.groups):
        mine = [column for column, owner in enumerate(owners) if owner == group]
        assert abs(sum(mine) / len(mine) - centre) <= 0.5 + 1e-9, group_name


def test_placement_refuses_uncentred_group():
    with pytest.raises(mirror.PlacementError, match="groups: B cannot be centred"):
        mim.MimArray(rows=1, columns=3, groups=(("A", 1), ("B", 1), ("C", 1)))
    with pytest.raises(mirror.PlacementError, match="groups: C"):
        mim.MimArray(rows=1, columns=5, groups=(("A", 2), ("B", 1), ("C", 1)))


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(DRAWN))
def test_netlist_instances_every_unit(name):
    array = DRAWN[name]
    text = mim.netlist(array)
    found = INSTANCE.findall(text)

    # one instance a unit, top plate first
    for group, units in array.groups:
        mine = [line for line in found if line[0] == group]
        assert sorted(int(line[1]) for line in mine) == list(range(1, units + 1))
        assert all(line[2:5] == (f"{group}_TOP", f"{group}_BOTTOM", mim.MODEL) for line in mine)
    assert len(found) == sum(units for _, units in array.groups)
    assert all((float(w), float(l)) == (array.width_um, array.length_um)
               for *_, w, l in found)
    assert " m=" not in text

    # dummies on VSS
    dummies = DUMMY.findall(text)
    sites = (array.rows + 2) * (array.columns + 2)
    assert len(dummies) == sites - sum(units for _, units in array.groups)
    assert all(line[1:4] == ("VSS", "VSS", mim.MODEL) for line in dummies)
    assert all((float(w), float(l)) == (array.width_um, array.length_um)
               for *_, w, l in dummies)

    # port order
    assert f".subckt {array.cell} {' '.join(array.ports)}\n" in text
    assert array.ports == [plate for group, _ in array.groups
                           for plate in (f"{group}_TOP", f"{group}_BOTTOM")] + ["VSS"]


# ----------------------------------------------------------------------
# Layout Tcl
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(DRAWN))
def test_tcl_sites_contacts_and_bottom_plates(name):
    array = DRAWN[name]
    tcl = mim.layout_tcl(array)
    caps = painted(tcl, "mimcap")
    contacts = painted(tcl, "mimcc")
    metal3 = painted(tcl, "m3")

    # one mimcap a site
    assert len(caps) == (array.rows + 2) * (array.columns + 2)
    assert all(box[2] - box[0] == pytest.approx(array.width_um)
               and box[3] - box[1] == pytest.approx(array.length_um) for box in caps)

    # contact and bottom plate enclosures
    assert len(contacts) == len(caps)
    for cap in caps:
        assert any(encloses(cap, contact, CAP_OVER_CONTACT_MIN) for contact in contacts), cap
        assert any(encloses(plate, cap, BOTTOM_OVER_CAP_MIN) for plate in metal3), cap

    # vias off the caps
    for layer, space in (("via2", VIA2_TO_CAP_MIN), ("via3", VIA3_TO_CAP_MIN)):
        vias = painted(tcl, layer)
        assert vias
        for via in vias:
            nearest = min(distance(via, cap) for cap in caps)
            assert nearest >= space - 1e-6, f"{layer} at {via} lies {nearest:.3f} um from a mimcap"


@pytest.mark.parametrize("name", sorted(DRAWN))
def test_tcl_bottom_plates_clear_other_groups(name):
    array = DRAWN[name]
    tcl = mim.layout_tcl(array)
    caps = owned_caps(tcl, array)

    # each metal3 box under the caps of one owner
    for plate in painted(tcl, "m3"):
        owners = {owner for cap, owner in caps.items() if overlaps(plate, cap)}
        assert len(owners) == 1, f"metal3 at {plate} lies under caps of {owners}"
        owner, = owners
        for cap, other in caps.items():
            if other != owner:
                gap = distance(plate, cap)
                assert gap >= METAL3_TO_OTHER_CAP_MIN - 1e-6, \
                    f"metal3 of {owner} at {plate} lies {gap:.3f} um from a mimcap of {other}"


@pytest.mark.parametrize("name", sorted(DRAWN))
def test_tcl_exits_labels_and_supply(name):
    array = DRAWN[name]
    tcl = mim.layout_tcl(array)

    # metal5 exits of the active columns
    exits = painted(tcl, "m5")
    assert len(exits) == array.columns - array.spares
    for index, first in enumerate(exits):
        for second in exits[index + 1:]:
            assert distance(first, second) >= METAL5_SPACE_MIN - 1e-6

    # labels in port order
    assert re.findall(r"label (\S+) FreeSans", tcl) == array.ports
    found = labels(tcl)
    assert {port: layer for port, (layer, _) in found.items()} == \
        {port: "m4" if port.endswith("_TOP") else "m1" for port in array.ports}

    # VSS below every other metal1
    _, supply = found["VSS"]
    metal1 = painted(tcl, "m1")
    assert min(box[1] for box in metal1) == supply[1]
    assert all(overlaps(box, supply) or box[1] >= supply[3] for box in metal1)


@pytest.mark.parametrize("name", ["mim_trim", "mim_coupling", "spares"])
def test_tcl_bottom_exits_land_within_their_buses(name):
    array = DRAWN[name]
    tcl = mim.layout_tcl(array)
    metal1 = painted(tcl, "m1")
    for via in painted(tcl, "via1"):
        assert any(encloses(box, via) for box in metal1), f"via1 at {via} overhangs metal1"


@pytest.mark.parametrize("bench", sorted(inventory.MIMS))
def test_ringed_array_keeps_port_order(bench):
    item = inventory.MIMS[bench]
    assert item.ports == item.inner.ports
    assert re.findall(r"label (\S+) FreeSans", ring.layout_tcl(item)) == item.ports


# ----------------------------------------------------------------------
# Magic runs
# ----------------------------------------------------------------------

def test_magic_extracts_every_site(tmp_path):
    magic.draw(mim.draw(SMALL), tmp_path)
    magic.run(f"load {SMALL.cell}\nextract all\next2spice lvs\next2spice\nquit -noprompt\n",
              tmp_path, "extract")
    text = (tmp_path / f"{SMALL.cell}.spice").read_text()
    devices = re.findall(rf"^X\d+ (\S+) (\S+) {mim.MODEL} (.*)$", text, re.MULTILINE)
    assert len(devices) == (SMALL.rows + 2) * (SMALL.columns + 2)
    assert {size for *_, size in devices} == {"l=2 w=2"}

    # plates by group
    plates = Counter((top, bottom) for top, bottom, _ in devices)
    assert plates.pop(("A_TOP", "A_BOTTOM")) == 1
    assert plates.pop(("B_TOP", "B_BOTTOM")) == 2
    assert list(plates) == [("VSS", "VSS")]
    assert re.search(rf"^\.subckt {SMALL.cell} {' '.join(SMALL.ports)}$", text, re.MULTILINE)

