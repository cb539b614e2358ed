# ----------------------------------------------------------------------
# test_rings.py             guard-ring geometry, ports and netlists
# ----------------------------------------------------------------------

import re

import pytest

from layout_tcl import bounds, encloses, painted
from yanbal import inventory, magic, pdk
from yanbal.primitives import mirror, module_of, nfet, ring


INSIDE = (0.0, 0.0, 10.0, 6.0)
WIDTH = 0.41
SMALL_NFET = nfet.Nfet(finger_width_um=1.0, length_um=0.15, fingers=2, dummies=1)
RINGS = {
    "ptap": inventory.RINGS["ring_nfet_rf"],
    "ntap": inventory.MIRRORS["mirror_dac"],
    "dnw":  inventory.RINGS["ring_switch_trim"],
}
WELL_MIRROR = mirror.Mirror(groups=(("WELL", 4),))
TAPS = {"ptap": ["psd"], "ntap": ["nsd"], "dnw": ["psd", "nsd"]}





def hole(sides) -> tuple[float, ...]:
    """Inner edges of a frame of four sides."""
    outer = bounds(sides)
    left = max(box[2] for box in sides if box[0] == outer[0] and box[1] == outer[1]
               and box[3] == outer[3])
    right = min(box[0] for box in sides if box[2] == outer[2] and box[1] == outer[1]
                and box[3] == outer[3])
    bottom = max(box[3] for box in sides if box[1] == outer[1] and box[0] == outer[0]
                 and box[2] == outer[2])
    top = min(box[1] for box in sides if box[3] == outer[3] and box[0] == outer[0]
              and box[2] == outer[2])
    return (left, bottom, right, top)


def gapped(sides, gap_um: float = 0.5):
    """The bottom side cut in two at its middle."""
    x0, y0, x1, y1 = sides[0]
    middle = (x0 + x1) / 2
    return [(x0, y0, middle - gap_um / 2, y1), (middle + gap_um / 2, y0, x1, y1)] + sides[1:]


# ----------------------------------------------------------------------
# Closed-loop test
# ----------------------------------------------------------------------

def test_frame_is_closed():
    ring.check_closed(ring.frame(INSIDE, WIDTH), INSIDE)


def side_missing(sides):
    return sides[:3]


def side_short(sides):
    x0, y0, x1, y1 = sides[2]
    return sides[:2] + [(x0, y0, x1, y1 - WIDTH - 0.2)] + sides[3:]


@pytest.mark.parametrize("spoil", [gapped, side_missing, side_short],
                         ids=["cut", "missing", "short_of_corner"])
def test_open_frames_are_refused(spoil):
    with pytest.raises(ring.RingError):
        ring.check_closed(spoil(ring.frame(INSIDE, WIDTH)), INSIDE)


def test_draw_refuses_gapped_ring(monkeypatch, tmp_path):
    item = ring.Ring(kind="ptap", inner=SMALL_NFET, tie="B", port="VSS")
    inner = ring.inner_layout(item)
    whole = ring.frame
    monkeypatch.setattr(ring, "frame", lambda inside, width: gapped(whole(inside, width)))
    with pytest.raises(ring.RingError, match="gap"):
        magic.draw(ring.draw(item, inner), tmp_path)
    assert list(tmp_path.iterdir()) == []


# ----------------------------------------------------------------------
# Drawn rings
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kind", sorted(RINGS))
def test_drawn_taps_close_around_inner_cell(kind):
    item = RINGS[kind]
    assert item.kind == kind
    content = ring.inner_layout(item).bbox()
    tcl = ring.layout_tcl(item)

    # each tap ring around the one inside it
    inside = content
    for layer in TAPS[kind]:
        taps = painted(tcl, layer)
        assert len(taps) == 4
        ring.check_closed(taps, inside)
        assert encloses(hole(taps), inside)
        inside = bounds(taps)
    assert encloses(hole(painted(tcl, TAPS[kind][0])), content, item.clearance_um)


def test_ntap_well_encloses_ring():
    tcl = ring.layout_tcl(RINGS["ntap"])
    well, = painted(tcl, "nwell")
    assert encloses(well, bounds(painted(tcl, "nsd")), pdk.WELL_OVER_TAP)


def test_dnw_well_overlaps_deep_well_edge():
    item = RINGS["dnw"]
    content = ring.inner_layout(item).bbox()
    tcl = ring.layout_tcl(item)
    deep, = painted(tcl, "dnwell")
    wells = painted(tcl, "nwell")

    # deep well under the cell
    assert encloses(deep, content)
    assert encloses(deep, bounds(painted(tcl, "psd")))

    # nwell ring over the deep well edge
    ring.check_closed(wells, hole(wells))
    assert encloses(hole(wells), bounds(painted(tcl, "psd")))
    assert encloses(bounds(wells), deep, 0.4)
    assert encloses(deep, hole(wells), 1.03)
    assert encloses(bounds(wells), bounds(painted(tcl, "nsd")))


# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------
# The ntap ring ties the mirror's first port, VDD, so it shows whether
# the labels keep the port order when the tied port is not last.

@pytest.mark.parametrize("kind", ["ptap", "ntap", "dnw"])
def test_ports_rename_tie_in_order(kind):
    item = RINGS[kind]
    renamed = [item.port if name == item.tie else name for name in item.inner.ports]
    assert item.ports == renamed + (["WELL"] if kind == "dnw" else [])
    assert re.findall(r"label (\S+) FreeSans", ring.layout_tcl(item)) == item.ports


@pytest.mark.parametrize("values, parameter", [
    (dict(kind="pwell"),                                "kind"),
    (dict(tie="VDD"),                                   "tie"),
    (dict(port="D"),                                    "port"),
    (dict(kind="dnw", inner=WELL_MIRROR, tie="VSS"),    "port"),
    (dict(kind="dnw", port="WELL"),                     "port"),
    (dict(clearance_um=0.45),                           "clearance_um"),
], ids=["kind", "tie", "port_taken", "inner_well", "port_well", "clearance"])
def test_ring_refuses_bad_parameters(values, parameter):
    settings = dict(kind="ptap", inner=SMALL_NFET, tie="B", port="VSS") | values
    with pytest.raises(ValueError, match=parameter):
        ring.Ring(**settings)


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kind", sorted(RINGS))
def test_netlist_instances_inner_cell_once(kind):
    item = RINGS[kind]
    text = ring.netlist(item)
    inner = item.inner
    renamed = [item.port if name == item.tie else name for name in inner.ports]
    assert f".subckt {item.cell} {' '.join(item.ports)}\n" in text
    assert text.count(f".subckt {inner.cell} {' '.join(inner.ports)}\n") == 1
    assert re.findall(r"^Xinner .*$", text, re.MULTILINE) == \
        [f"Xinner {' '.join(renamed)} {inner.cell}"]
    assert module_of(inner).netlist(inner).strip() in text


# ----------------------------------------------------------------------
# Bridge to the ring
# ----------------------------------------------------------------------

def bridge_setup(tie: str):
    inner = nfet.draw(SMALL_NFET)
    sides = ring.frame(ring.grow(inner.bbox(), 0.5), ring.TAP_WIDTH)
    layer, box = inner.port_boxes[tie]
    return magic.Layout("bridge"), inner, layer, box, sides


def test_bridge_joins_tap_port_to_ring():
    cell, inner, layer, box, sides = bridge_setup("B")
    ring.bridge(cell, inner, layer, box, sides)
    (_, path), = cell.boxes
    assert path[1] <= ring.metal(sides[0])[1] and path[3] == box[1]


def test_bridge_refuses_port_off_metal1():
    cell, inner, layer, box, sides = bridge_setup("G")
    assert layer == "m2"
    with pytest.raises(ring.RingError, match="tie: .* m2"):
        ring.bridge(cell, inner, layer, box, sides)
    assert cell.boxes == []


def test_bridge_refuses_crossing_metal1():
    cell, inner, layer, box, sides = bridge_setup("D")
    with pytest.raises(ring.RingError, match="tie: .* crosses metal1"):
        ring.bridge(cell, inner, layer, box, sides)
    assert cell.boxes == []


# ----------------------------------------------------------------------
# Magic runs
# ----------------------------------------------------------------------
# The ring cell is flattened before extraction, so the inner devices
# and the ring taps meet in one cell and share net names.

def test_magic_dnw_ring_isolates_switch_body(tmp_path):
    item = inventory.RINGS["ring_switch_trim"]
    inner = ring.inner_layout(item)
    magic.draw(inner, tmp_path)
    magic.draw(ring.draw(item, inner), tmp_path)
    magic.run(f"load {item.cell}\nselect top cell\nflatten flat_cell\nload flat_cell\n"
              "extract all\next2spice lvs\next2spice\nquit -noprompt\n", tmp_path, "extract")
    text = (tmp_path / "flat_cell.spice").read_text()
    substrate, = re.findall(r'^substrate "(\S+)"', (tmp_path / "flat_cell.ext").read_text(),
                            re.MULTILINE)
    devices = re.findall(r"^X\d+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__nfet_01v8 ", text,
                         re.MULTILINE)
    assert len(devices) == item.inner.fingers + 2 * item.inner.dummies
    assert {bulk for *_, bulk in devices} == {item.port}

    # Magic names the substrate after a tap ring that touches it, so
    # a body on the substrate would show here as BODY.
    assert item.port != substrate
    assert re.search(rf"^\.subckt flat_cell {' '.join(item.ports)}$", text, re.MULTILINE)
