# ----------------------------------------------------------------------
# test_mimstack.py          stacked and MiM2 coupling arrays and benches
# ----------------------------------------------------------------------

import math
import re
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from layout_tcl import encloses, labels, painted
from test_benches import deck_with_cell, deck_with_stand_in
from yanbal import build, inventory, magic, pdk, spice
from yanbal.primitives import mimstack, module_of, ring

ROOT    = Path(__file__).resolve().parent.parent
CASES   = Path(__file__).parent / "cases" / "coupling"
SIGNOFF = ROOT / "signoff" / "primitives.toml"

INSTANCE = re.compile(r"^X(S|D)(\d+)(?:_(\d))? (\S+) (\S+) (\S+) w=(\S+) l=(\S+)$", re.MULTILINE)
FIGURES = ["c_ff", "model_ff", "model_error_pct", "top_per_pf", "bottom_per_pf", "esr_ohm"]
OMEGA = 2 * math.pi * 2.4e9

# rules, um
CAP_OVER_CONTACT_MIN   = 0.08       # capm.4 less via3.4
CAP2_OVER_CONTACT_MIN  = 0.01       # cap2m.4 less via4.4
PLATE_OVER_CAP_MIN     = 0.14       # capm.3 and cap2m.3
M5_OVER_CONTACT_MIN    = 0.12       # met5.3 less via4.4
VIA3_TO_CAP_MIN        = 0.08       # capm.5 and cap2m.8
VIA4_TO_CAP2_MIN       = 0.01       # cap2m.5 less via4.4
VIA2_TO_CAP_MIN        = 0.1        # capm.8 less via2.4

STACK = inventory.COUPLINGS["mim_stack"].inner
MIM2 = inventory.COUPLINGS["mim2_coupling"].inner
DRAWN = {
    "mim_stack":      STACK,
    "mim2_coupling":  MIM2,
    "stack_small":    mimstack.StackArray(kind="stack", width_um=2.0, length_um=2.0, rows=1, columns=2),
    "stack_long":     mimstack.StackArray(kind="stack", width_um=30.0, length_um=3.0, rows=2, columns=1),
    "mim2_small":     mimstack.StackArray(kind="mim2", width_um=2.0, length_um=2.0, rows=1, columns=1),
}
STAND_INS = {
    "mim1_known.sp":        "coupling_mim1",
    "mim2_known.sp":        "coupling_mim2",
    "stack_known.sp":       "coupling_stack",
    "stack_past_limit.sp":  "coupling_stack",
    "stack_open.sp":        "coupling_stack",
}

# stand-in plates pF, series ohm, top and bottom to VSS fF, units pF
KNOWN = {
    "mim1_known.sp":   (4.2,  1.0, 40.0, 120.0, 4.0),
    "mim2_known.sp":   (4.1,  0.8, 20.0, 40.0,  4.0),
    "stack_known.sp":  (3.15, 1.2, 30.0, 15.0,  3.0),
}


def overlaps(a, b) -> bool:
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def touches(a, b) -> bool:
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def distance(a, b) -> float:
    dx = max(0.0, b[0] - a[2], a[0] - b[2])
    dy = max(0.0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def pieces(boxes: list) -> list[list]:
    """Boxes grouped into the pieces of metal they form."""
    groups = []
    for box in boxes:
        joined = [group for group in groups if any(touches(box, other) for other in group)]
        merged = [box] + [other for group in joined for other in group]
        groups = [group for group in groups if group not in joined] + [merged]
    return groups


def write(folder, **values) -> None:
    array = mimstack.StackArray(**values)
    (folder / f"{array.cell}.spice").write_text(mimstack.netlist(array))
    magic.draw(mimstack.draw(array), folder)


def signoff_row(name: str) -> dict:
    rows = tomllib.loads(SIGNOFF.read_text())["spec"]
    return next(row for row in rows if row["name"] == name)


# ----------------------------------------------------------------------
# Parameters, ports and cell names
# ----------------------------------------------------------------------

@pytest.mark.parametrize("values, parameter", [
    (dict(kind="mim1"),     "kind"),
    (dict(width_um=1.9),    "width_um"),
    (dict(width_um=30.5),   "width_um"),
    (dict(length_um=1.9),   "length_um"),
    (dict(length_um=30.5),  "length_um"),
    (dict(rows=0),          "rows"),
    (dict(columns=0),       "columns"),
    (dict(rows=1.5),        "rows"),
], ids=["kind", "narrow", "wide", "short", "long", "no_rows", "no_columns", "part_row"])
def test_array_refuses_bad_parameters(values, parameter, tmp_path):
    with pytest.raises(ValueError, match=parameter):
        write(tmp_path, **values)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("kind", mimstack.KINDS)
@pytest.mark.parametrize("side_um", [2.0, 30.0])
def test_array_accepts_the_kit_limits(kind, side_um):
    array = mimstack.StackArray(kind=kind, width_um=side_um, length_um=side_um)
    assert mimstack.draw(array).ports == ["C_TOP", "C_BOTTOM", "VSS"]


def test_ports_and_cell_names():
    assert STACK.cell == "yanbal_mimstack_w10_l10_g2x5"
    assert MIM2.cell == "yanbal_mim2_w10_l10_g4x5"
    assert mimstack.StackArray(kind="mim2", width_um=2.5, length_um=3.0, rows=1, columns=2).cell \
        == "yanbal_mim2_w2p5_l3_g1x2"
    for item in inventory.COUPLINGS.values():
        assert item.ports == item.inner.ports == ["C_TOP", "C_BOTTOM", "VSS"]
        assert re.findall(r"label (\S+) FreeSans", ring.layout_tcl(item)) == item.ports


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(DRAWN))
def test_netlist_plate_order_per_device(name):
    array = DRAWN[name]
    text = mimstack.netlist(array)
    found = INSTANCE.findall(text)
    active = [line for line in found if line[0] == "S"]
    dummies = [line for line in found if line[0] == "D"]

    # MiM1 top plate on C_BOTTOM, MiM2 top plate on C_TOP
    expected = {"stack": {"1": ("C_BOTTOM", "C_TOP", mimstack.MIM1),
                          "2": ("C_TOP", "C_BOTTOM", mimstack.MIM2)},
                "mim2":  {"": ("C_TOP", "C_BOTTOM", mimstack.MIM2)}}[array.kind]
    assert Counter(line[2] for line in active) == {part: array.sites for part in expected}
    assert all(line[3:6] == expected[line[2]] for line in active)

    # dummies on VSS
    sites = (array.rows + 2) * (array.columns + 2)
    assert len(dummies) == (sites - array.sites) * len(expected)
    assert all(line[3:5] == ("VSS", "VSS") for line in dummies)
    assert all((float(w), float(l)) == (array.width_um, array.length_um) for *_, w, l in found)
    assert f".subckt {array.cell} C_TOP C_BOTTOM VSS\n" in text
    assert " m=" not in text


def test_magic_extracts_each_plate_order(tmp_path):
    array = DRAWN["stack_small"]
    magic.draw(mimstack.draw(array), tmp_path)
    magic.run(f"load {array.cell}\nextract all\next2spice lvs\next2spice\nquit -noprompt\n",
              tmp_path, "extract")
    text = (tmp_path / f"{array.cell}.spice").read_text()
    devices = Counter(re.findall(r"^X\d+ (\S+) (\S+) (\S+) ", text, re.MULTILINE))
    dummies = (array.rows + 2) * (array.columns + 2) - array.sites
    assert devices == {("C_BOTTOM", "C_TOP", mimstack.MIM1): array.sites,
                       ("C_TOP", "C_BOTTOM", mimstack.MIM2): array.sites,
                       ("VSS", "VSS", mimstack.MIM1): dummies,
                       ("VSS", "VSS", mimstack.MIM2): dummies}


# ----------------------------------------------------------------------
# Layout Tcl
# ----------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [(0.0, 1.6), (0.0, 2.0), (0.0, 9.6), (1.0, 30.6)])
def test_stripes_fill_the_site(low, high):
    found = mimstack.stripes(low, high)
    assert found[0][1] == low and found[-1][2] == pytest.approx(high)
    assert [layer for layer, _, _ in found] == ["mim2cc", "mimcc"] * (len(found) // 2)
    for (layer, start, end), (_, after, _) in zip(found, found[1:] + [(None, math.inf, None)]):
        least = pdk.MIM2CC_WIDTH if layer == "mim2cc" else pdk.MIMCC_WIDTH
        assert end - start >= least - 1e-9
        assert after - end >= pdk.CONTACTS_APART - 1e-9 or after == math.inf


@pytest.mark.parametrize("name", sorted(DRAWN))
def test_tcl_contacts_never_cross(name):
    tcl = mimstack.layout_tcl(DRAWN[name])
    first, second = painted(tcl, "mimcc"), painted(tcl, "mim2cc")
    caps = painted(tcl, "mimcap2")
    assert len(caps) == (DRAWN[name].rows + 2) * (DRAWN[name].columns + 2)
    for contact in first:
        assert any(encloses(cap, contact, CAP_OVER_CONTACT_MIN) for cap in caps), contact
        nearest = min(distance(contact, other) for other in second)
        assert nearest >= pdk.CONTACTS_APART - 1e-6, f"mimcc at {contact} {nearest:.3f} um off mim2cc"


@pytest.mark.parametrize("name", sorted(DRAWN))
def test_tcl_enclosures_per_rule(name):
    array = DRAWN[name]
    tcl = mimstack.layout_tcl(array)
    stacked = array.kind == "stack"
    caps2, caps = painted(tcl, "mimcap2"), painted(tcl, "mimcap")
    assert caps == (caps2 if stacked else [])

    # plates and contacts
    for layer, cap_layer, contact, by in (("m4", "mimcap2", "mim2cc", CAP2_OVER_CONTACT_MIN),
                                          ("m3", "mimcap", "mimcc", CAP_OVER_CONTACT_MIN)):
        for cap in painted(tcl, cap_layer):
            assert any(encloses(plate, cap, PLATE_OVER_CAP_MIN) for plate in painted(tcl, layer)), cap
        for box in painted(tcl, contact):
            assert any(encloses(cap, box, by) for cap in painted(tcl, cap_layer)), box
    for box in painted(tcl, "mim2cc"):
        assert any(encloses(top, box, M5_OVER_CONTACT_MIN) for top in painted(tcl, "m5")), box

    # vias off the caps
    for layer, cap_layer, space in (("via2", "mimcap", VIA2_TO_CAP_MIN),
                                    ("via3", "mimcap", VIA3_TO_CAP_MIN),
                                    ("via3", "mimcap2", VIA3_TO_CAP_MIN),
                                    ("via4", "mimcap2", VIA4_TO_CAP2_MIN)):
        for via in painted(tcl, layer):
            for cap in painted(tcl, cap_layer):
                assert distance(via, cap) >= space - 1e-6, f"{layer} at {via} near {cap_layer} {cap}"


@pytest.mark.parametrize("name", sorted(DRAWN))
def test_tcl_clearances_of_unrelated_metal(name):
    array = DRAWN[name]
    tcl = mimstack.layout_tcl(array)

    # capm.11, cap2m.11 and met5.2 by pieces of metal
    for layer, cap_layer, space in (("m3", "mimcap", pdk.M3_TO_OTHER_CAP),
                                    ("m4", "mimcap2", pdk.M4_TO_OTHER_CAP2)):
        metal = painted(tcl, layer) + painted(tcl, "via3") + painted(tcl, "via4" if layer == "m4" else "via2")
        for piece in pieces(metal):
            for cap in painted(tcl, cap_layer):
                if not any(overlaps(box, cap) for box in piece):
                    gap = min(distance(box, cap) for box in piece)
                    assert gap >= space - 1e-6, f"{layer} lies {gap:.3f} um from {cap_layer} {cap}"
    found = pieces(painted(tcl, "m5"))
    for index, first in enumerate(found):
        for second in found[index + 1:]:
            gap = min(distance(a, b) for a in first for b in second)
            assert gap >= pdk.M5_SPACE - 1e-6, f"metal5 pieces {gap:.3f} um apart"

    # port layers
    assert {port: layer for port, (layer, _) in labels(tcl).items()} == \
        {"C_TOP": "m5", "C_BOTTOM": "m4", "VSS": "m1"}


# ----------------------------------------------------------------------
# Benches: decks
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def decks(tmp_path_factory) -> dict[str, str]:
    folder = tmp_path_factory.mktemp("benches")
    build.benches(folder)
    return {path.stem: path.read_text() for path in folder.glob("*.sp")}


def test_every_bench_keeps_its_template(decks):
    for bench, item in inventory.benched().items():
        assert f"from {build.bench_template(item)}\n" in decks[bench], bench
    for bench, item in inventory.COUPLING_BENCHES.items():
        deck = decks[bench]
        assert deck.startswith(f"{item.cell} ") and "from coupling_array.sp.j2\n" in deck
        models = Counter(re.findall(r"^Xkit\d+ first second (\S+) w=10.0 l=10.0$", deck, re.MULTILINE))
        assert models == Counter(model for model, _, _ in mimstack.kit_devices(item.device))


@pytest.mark.parametrize("bench", sorted(inventory.COUPLING_BENCHES))
def test_schematic_equals_its_kit_devices(tmp_path, decks, bench):
    item = inventory.COUPLING_BENCHES[bench]
    text = spice.run(deck_with_cell(decks[bench], module_of(item).netlist(item)), tmp_path, bench)
    figures = spice.parse(text, FIGURES)
    assert figures["c_ff"] == pytest.approx(figures["model_ff"], rel=1e-6)
    assert figures["model_ff"] == pytest.approx(4120.9, rel=1e-3)
    assert figures["model_error_pct"] == pytest.approx(0, abs=1e-4)


# ----------------------------------------------------------------------
# Benches: stand-ins of known parts
# ----------------------------------------------------------------------

def stand_in(decks: dict[str, str], case: str, folder: Path) -> dict[str, float]:
    deck = deck_with_stand_in(decks[STAND_INS[case]], CASES / case)
    return spice.parse(spice.run(deck, folder, case.removesuffix(".sp")), FIGURES)


@pytest.mark.parametrize("case, bench", STAND_INS.items())
def test_stand_in_matches_its_cell(case, bench):
    lines = (CASES / case).read_text().splitlines()
    item = inventory.COUPLING_BENCHES[bench]
    assert lines[0].startswith("* Test stand-in")
    subckts = [line.split() for line in lines if line.startswith(".subckt")]
    assert subckts[-1][1:] == [item.cell, *item.ports]
    parts = [line for line in lines if line and line[0] not in "*."]
    assert parts and all(line[0] in "CR" for line in parts)


@pytest.mark.parametrize("case", sorted(KNOWN))
def test_figures_of_known_parts(tmp_path, decks, case):
    plates_pf, series_ohm, top_ff, bottom_ff, units_pf = KNOWN[case]
    figures = stand_in(decks, case, tmp_path)
    admittance = 1 / (series_ohm + 1 / (1j * OMEGA * plates_pf * 1e-12)) + 1j * OMEGA * top_ff * 1e-15
    assert figures["c_ff"]            == pytest.approx(plates_pf * 1000, rel=1e-6)
    assert figures["model_ff"]        == pytest.approx(units_pf * 1000, rel=1e-6)
    assert figures["model_error_pct"] == pytest.approx((plates_pf / units_pf - 1) * 100, rel=1e-5)
    assert figures["top_per_pf"]      == pytest.approx(top_ff / plates_pf, rel=1e-6)
    assert figures["bottom_per_pf"]   == pytest.approx(bottom_ff / plates_pf, rel=1e-6)
    assert figures["esr_ohm"]         == pytest.approx((1 / admittance).real, rel=1e-6)


def test_model_error_past_the_signoff_limit(tmp_path, decks):
    row = signoff_row("coupling_stack_model_error")
    assert row["figure"] == "coupling_stack.model_error_pct"
    assert row["cell"] == inventory.COUPLINGS["mim_stack"].cell
    figures = stand_in(decks, "stack_past_limit.sp", tmp_path)
    assert figures["model_error_pct"] == pytest.approx(7.05, rel=1e-5)
    assert row["max"] < figures["model_error_pct"] < row["max"] + 0.1


def test_open_plates_fail(tmp_path, decks):
    with pytest.raises(spice.SpiceError, match="divide"):
        stand_in(decks, "stack_open.sp", tmp_path)


def test_bench_without_its_cell_fails(tmp_path, decks):
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        spice.run(decks["coupling_stack"], tmp_path, "coupling_stack")


def test_missing_figure_fails(tmp_path, decks):
    text = spice.run(deck_with_stand_in(decks["coupling_stack"], CASES / "stack_known.sp"),
                     tmp_path, "stack_known")
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("esr_ohm"))
    with pytest.raises(spice.SpiceError, match="esr_ohm"):
        spice.parse(cut, FIGURES)
