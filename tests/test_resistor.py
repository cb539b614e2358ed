# ----------------------------------------------------------------------
# test_resistor.py          poly resistor arrays, views and bench
# ----------------------------------------------------------------------

import re
from pathlib import Path

import numpy
import pytest

from layout_tcl import encloses, labelled, painted
from test_benches import deck_with_cell
from yanbal import inventory, magic, pdk, spice
from yanbal.primitives import resistor, ring

CASES = Path(__file__).parent / "cases" / "resistor"

UNIT      = re.compile(r"^XR(\d+)_(\d+) (\S+) (\S+) (\S+) (\S+) l=(\S+)$", re.MULTILINE)
DUMMY     = re.compile(r"^XD\d+ (\S+) (\S+) (\S+) (\S+) l=(\S+)$", re.MULTILINE)
EXTRACTED = re.compile(r"^X\d+ (\S+) (\S+) (\S+) (\S+) l=(\S+)", re.MULTILINE)

# signed-off sizes, an LNA load and a bias resistor
RINGS = inventory.RESISTORS
SIZES = {bench: item.inner for bench, item in RINGS.items()}
FIGURES = ["r_ohm", "r_cold_ohm", "r_hot_ohm", "tempco_ppm_per_k", "noise_ratio"]

SHAPES = [("high", 1, 1), ("high", 1, 4), ("xhigh", 4, 1), ("xhigh", 3, 2), ("high", 2, 3)]

# kit generator defaults, ohm/sq and ohm um a head
SHEET_OHM   = {"high": 319.8, "xhigh": 2000.0}
HEAD_OHM_UM = {"high": 194.82, "xhigh": 188.2}

# The xhigh model narrows the 0.35 um body to 0.271 um, which puts a
# 2 um unit 16 % above the generator's hand value.
HAND_TOLERANCE = {"high": 0.10, "xhigh": 0.20}

# xhigh body coefficients of the kit's model at 2000 ohm/sq
XHIGH_TC1    = -1.47e-3 - 5e-7 * 2000
XHIGH_TC2    = 2.7e-6
XHIGH_TNOM_C = 25


def units_between(edges: list[tuple[str, str]], first: str = "A", second: str = "B") -> float:
    """Resistance between two nets of a network of unit resistors."""
    names = sorted({net for edge in edges for net in edge})
    index = {net: number for number, net in enumerate(names)}
    laplacian = numpy.zeros((len(names), len(names)))
    for one, other in edges:
        i, j = index[one], index[other]
        laplacian[i, i] += 1
        laplacian[j, j] += 1
        laplacian[i, j] -= 1
        laplacian[j, i] -= 1
    drive = numpy.zeros(len(names))
    drive[index[first]], drive[index[second]] = 1, -1
    return float(drive @ numpy.linalg.pinv(laplacian) @ drive)


def hand_ohm(array: resistor.ResistorArray) -> float:
    # The kit's res_recalc divides both heads by the width with the body.
    unit = (SHEET_OHM[array.kind] * array.length_um + 2 * HEAD_OHM_UM[array.kind]) \
        / pdk.STRIPE_WIDTH
    return unit * array.series / array.parallel


def tempco_ppm_per_k(tc1: float, tc2: float, tnom_c: float) -> float:
    def ratio(temp_c: float) -> float:
        return 1 + tc1 * (temp_c - tnom_c) + tc2 * (temp_c - tnom_c) ** 2
    return (ratio(125) - ratio(-40)) / ratio(27) / 165 * 1e6


def bench_deck(bench: str) -> str:
    item = RINGS[bench]
    return spice.render(resistor.BENCH, bench=bench, cell=item.cell, ports=item.ports,
                        device=item.device)


def write(folder: Path, **values) -> None:
    array = resistor.ResistorArray(**values)
    (folder / f"{array.cell}.spice").write_text(resistor.netlist(array))
    magic.draw(resistor.draw(array), folder)


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

@pytest.mark.parametrize("values, parameter", [
    (dict(kind="low"),                "kind"),
    (dict(length_um=0.5),             "length_um"),
    (dict(length_um=1.002),           "length_um"),
    (dict(series=0),                  "series"),
    (dict(parallel=0),                "parallel"),
    (dict(dummies=-1),                "dummies"),
], ids=["kind", "below_minimum", "off_grid", "no_series", "no_parallel", "negative_dummies"])
def test_array_refuses_bad_parameters(values, parameter, tmp_path):
    with pytest.raises(ValueError, match=parameter):
        write(tmp_path, **values)
    assert list(tmp_path.iterdir()) == []


def test_settings_and_ports():
    array = SIZES["resistor_load"]
    assert array.settings() == {"kind": "high", "length_um": 1.0, "series": 1, "parallel": 4,
                                "dummies": 1, "name": ""}
    assert array.ports == ["A", "B", "VSS"]
    assert RINGS["resistor_load"].ports == ["A", "B", "VSS"]
    assert resistor.ResistorArray(name="yanbal_rload").cell == "yanbal_rload"


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kind, series, parallel", SHAPES, ids=str)
def test_netlist_instances_every_unit(kind, series, parallel):
    array = resistor.ResistorArray(kind=kind, length_um=1.5, series=series, parallel=parallel,
                                   dummies=2)
    text = resistor.netlist(array)
    units = UNIT.findall(text)

    # one instance a unit, body on VSS
    assert len(units) == series * parallel
    assert {(int(string), int(unit)) for string, unit, *_ in units} == \
        {(string + 1, unit + 1) for string in range(parallel) for unit in range(series)}
    assert all(line[4:] == ("VSS", array.model, "1.5") for line in units)
    assert all("VSS" not in line[2:4] for line in units)
    assert " m=" not in text

    # dummies with both ends on VSS
    dummies = DUMMY.findall(text)
    assert len(dummies) == 2 * array.dummies
    assert all(line == ("VSS", "VSS", "VSS", array.model, "1.5") for line in dummies)

    # strings of series units between A and B, in parallel
    edges = [(line[2], line[3]) for line in units]
    assert units_between(edges) == pytest.approx(series / parallel)
    for string in range(parallel):
        mine = [(line[2], line[3]) for line in units if int(line[0]) == string + 1]
        assert units_between(mine) == pytest.approx(series)
    assert f".subckt {array.cell} A B VSS\n" in text


# ----------------------------------------------------------------------
# Layout Tcl
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kind, series, parallel", SHAPES, ids=str)
def test_tcl_stripes_heads_and_vss(kind, series, parallel):
    array = resistor.ResistorArray(kind=kind, length_um=0.8, series=series, parallel=parallel)
    tcl = resistor.layout_tcl(array)
    body = resistor.BODIES[kind]
    other = resistor.BODIES["xhigh" if kind == "high" else "high"]

    # stripes of the kit width, spaced by poly.2
    stripes = sorted(painted(tcl, body))
    assert not painted(tcl, other)
    assert len(stripes) == array.units + 2 * array.dummies
    assert all(box[2] - box[0] == pytest.approx(pdk.STRIPE_WIDTH) for box in stripes)
    assert all(box[3] - box[1] == pytest.approx(0.8 - pdk.LENGTH_OFFSET) for box in stripes)
    gaps = [right[0] - left[2] for left, right in zip(stripes, stripes[1:])]
    assert min(gaps) >= resistor.STRIPE_SPACE - 1e-6

    # a head on each end of each stripe
    heads = painted(tcl, "xpc")
    assert len(heads) == 2 * len(stripes)
    for stripe in stripes:
        mine = sorted(box for box in heads if box[0] == stripe[0] and box[2] == stripe[2])
        assert [box[3] - box[1] for box in mine] == pytest.approx([pdk.HEAD_LENGTH] * 2)
        bottom, top = sorted(mine, key=lambda box: box[1])
        assert bottom[3] == pytest.approx(stripe[1]) and top[1] == pytest.approx(stripe[3])
        for head in mine:
            assert any(encloses(head, cut) for cut in painted(tcl, "mcon"))
            assert any(encloses(pad, cut) for pad in painted(tcl, "m1")
                       for cut in painted(tcl, "mcon") if encloses(head, cut))

    # labels in port order, VSS the lowest metal1
    assert re.findall(r"label (\S+) FreeSans", tcl) == ["A", "B", "VSS"]
    ports = labelled(tcl)
    vss = ports["VSS"]
    assert vss in painted(tcl, "m1")
    assert all(box[1] >= vss[1] for box in painted(tcl, "m1"))
    assert vss[3] < min(box[1] for box in heads)

    # one via a string end, each on its own bus
    vias = painted(tcl, "via1")
    assert len(vias) == 2 * parallel
    assert sum(encloses(ports["A"], via) for via in vias) == parallel
    assert sum(encloses(ports["B"], via) for via in vias) == parallel


@pytest.mark.parametrize("bench", sorted(RINGS))
def test_ring_joins_vss_straight_down(bench):
    item = RINGS[bench]
    vss = labelled(resistor.layout_tcl(item.inner))["VSS"]
    tcl = ring.layout_tcl(item)
    assert re.findall(r"label (\S+) FreeSans", tcl) == ["A", "B", "VSS"]
    ring_bottom = min(box[1] for box in painted(tcl, "psd"))
    bridges = [box for box in painted(tcl, "m1")
               if box[0] == vss[0] and box[2] == vss[2] and box[3] == vss[1]]
    assert len(bridges) == 1
    assert ring_bottom < bridges[0][1] < ring_bottom + ring.TAP_WIDTH


# ----------------------------------------------------------------------
# Magic extraction
# ----------------------------------------------------------------------

def test_magic_extracts_every_unit(tmp_path):
    array = resistor.ResistorArray(kind="xhigh", length_um=0.51, series=2, parallel=2)
    item = ring.Ring(kind="ptap", inner=array, tie="VSS", port="VSS")
    inner = ring.inner_layout(item)
    magic.draw(inner, tmp_path)
    magic.draw(ring.draw(item, inner), tmp_path)
    magic.run(f"load {item.cell}\nextract all\next2spice lvs\next2spice hierarchy off\n"
              "ext2spice\nquit -noprompt\n", tmp_path, "extract")
    devices = EXTRACTED.findall((tmp_path / f"{item.cell}.spice").read_text())

    # units and dummies, l as drawn, body on the ring
    assert len(devices) == array.units + 2 * array.dummies
    assert all(model == array.model and length == "0.51" for *_, model, length in devices)
    assert all(body == "VSS" for _, _, body, _, _ in devices)
    dummies = [device for device in devices if device[:2] == ("VSS", "VSS")]
    active = [device[:2] for device in devices if device[:2] != ("VSS", "VSS")]
    assert len(dummies) == 2 * array.dummies
    assert all("VSS" not in ends for ends in active)
    assert units_between(active) == pytest.approx(array.series / array.parallel)
    assert sum("A" in ends for ends in active) == array.parallel
    assert sum("B" in ends for ends in active) == array.parallel


# ----------------------------------------------------------------------
# Bench on ideal stand-ins
# ----------------------------------------------------------------------
# The stand-ins need no kit models, which saves about 4 s a run.

def stand_in(case: str, folder: Path, temp_c: float | None = None) -> dict[str, float]:
    title, body = bench_deck("resistor_load").split("\n", 1)
    lines = [title, (CASES / case).read_text(), body]
    if temp_c is not None:
        lines.insert(1, f".temp {temp_c}")
    text = spice.run("\n".join(lines), folder, case.removesuffix(".sp"))
    return spice.parse(text, FIGURES)


@pytest.mark.parametrize("case", ["series_1k.sp", "tempco_1k.sp", "open_a.sp"])
def test_stand_in_matches_its_cell(case):
    lines = (CASES / case).read_text().splitlines()
    item = RINGS["resistor_load"]
    assert lines[0].startswith("* Test stand-in")
    subckt = next(line.split() for line in lines if line.startswith(".subckt"))
    assert subckt[1:] == [item.cell, *item.ports]
    parts = [line for line in lines if line and line[0] not in "*."]
    assert parts and all(line[0] == "R" for line in parts)


@pytest.mark.parametrize("temp_c", [None, 125], ids=["27C", "125C"])
def test_ideal_resistors_give_hand_values(tmp_path, temp_c):
    figures = stand_in("series_1k.sp", tmp_path, temp_c)
    assert figures["r_ohm"]            == pytest.approx(1000, rel=1e-6)
    assert figures["r_cold_ohm"]       == pytest.approx(1000, rel=1e-6)
    assert figures["r_hot_ohm"]        == pytest.approx(1000, rel=1e-6)
    assert figures["tempco_ppm_per_k"] == pytest.approx(0, abs=1e-6)
    assert figures["noise_ratio"]      == pytest.approx(1, rel=0.005)


@pytest.mark.parametrize("temp_c", [None, 125], ids=["27C", "125C"])
def test_tempco_of_a_known_coefficient(tmp_path, temp_c):
    figures = stand_in("tempco_1k.sp", tmp_path, temp_c)
    run_ohm = 1000 * (1 + 1e-3 * ((temp_c or 27) - 27))
    assert figures["r_ohm"]            == pytest.approx(run_ohm, rel=1e-6)
    assert figures["r_cold_ohm"]       == pytest.approx(933, rel=1e-6)
    assert figures["r_hot_ohm"]        == pytest.approx(1098, rel=1e-6)
    assert figures["tempco_ppm_per_k"] == pytest.approx(1000, rel=1e-6)
    assert figures["noise_ratio"]      == pytest.approx(1, rel=0.005)


# ----------------------------------------------------------------------
# Missing cell and garbled output
# ----------------------------------------------------------------------

def test_bench_without_its_cell_fails(tmp_path):
    title, body = bench_deck("resistor_load").split("\n", 1)
    with pytest.raises(spice.SpiceError):
        spice.run("\n".join([title, body]), tmp_path, "no_cell")


def test_open_array_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="divide|number"):
        stand_in("open_a.sp", tmp_path)


@pytest.mark.parametrize("case, message", [("garbled.log", "without a number"),
                                           ("truncated.log", "printed no noise_ratio")])
def test_garbled_output_fails(case, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.parse((CASES / case).read_text(), FIGURES)


# ----------------------------------------------------------------------
# Schematic at tt
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematic")
    found: dict[str, dict[str, float]] = {}

    def figures(bench: str) -> dict[str, float]:
        if bench not in found:
            deck = deck_with_cell(bench_deck(bench), ring.netlist(RINGS[bench]))
            found[bench] = spice.parse(spice.run(deck, folder, bench), FIGURES)
        return found[bench]
    return figures


@pytest.mark.parametrize("bench", sorted(SIZES))
def test_resistance_against_hand_value(schematic, bench):
    array = SIZES[bench]
    tolerance = HAND_TOLERANCE[array.kind]
    assert schematic(bench)["r_ohm"] == pytest.approx(hand_ohm(array), rel=tolerance)


@pytest.mark.parametrize("bench", [
    "resistor_load",
    pytest.param("resistor_bias", marks=pytest.mark.xfail(strict=True, reason=(
        "miss: the kit's res_xhigh_po_0p35 model gives its body almost no thermal noise "
        "in ngspice"))),
])
def test_r4_noise_is_4ktr(schematic, bench):
    assert schematic(bench)["noise_ratio"] == pytest.approx(1, rel=0.02)


# The body holds 98 % of a 2 um xhigh unit, so the array follows it.
@pytest.mark.xfail(strict=True, reason=("miss: ngspice drops the temperature coefficients of the "
                                        "kit's res_xhigh_po_0p35 body, whose value depends on "
                                        "its voltage"))
def test_xhigh_tempco_follows_its_body(schematic):
    body = tempco_ppm_per_k(XHIGH_TC1, XHIGH_TC2, XHIGH_TNOM_C)
    assert schematic("resistor_bias")["tempco_ppm_per_k"] == pytest.approx(body, rel=0.1)
