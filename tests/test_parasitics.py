# ----------------------------------------------------------------------
# test_parasitics.py        drawn parasitics against the extracted parts
# ----------------------------------------------------------------------

import re
import shutil

import numpy
import pytest

from yanbal import build, lna, magic, parasitics, spice
from yanbal.primitives import module_of, nfet, ring, switch

CORE = lna.Core()
PARTS = CORE.parts()
CELLS = {part.cell: part for part in PARTS.values()}
FOLDER = build.ROOT / "build" / "test_parasitics"

# Port capacitance to VSS, this view against the extracted one. The nfets
# and MIM arrays agree within 1.1 %. The poly resistor heads part them by
# up to 25 %: this view gives a head's edges as poly, under the local
# interconnect that covers it, where Magic counts the head as local
# interconnect twice, area and edges.
TOLERANCE = {"nfet": 0.05, "mim": 0.05, "resistor": 0.30}

# the run of the issue
S11_CORNER = "ss_hot"
IBCG_A = 218.75e-6
IBCS_A = 222e-6
S11_AGREEMENT_DB = 0.2


@pytest.fixture(scope="module")
def extracted() -> dict[str, str]:
    shutil.rmtree(FOLDER, ignore_errors=True)
    return build.extract(list(PARTS.values()), FOLDER)


@pytest.fixture(scope="module")
def views() -> dict[str, str]:
    return {cell: parasitics.view(part) for cell, part in CELLS.items()}


def kind(cell: str) -> str:
    family = cell.split("_")[1]
    return family if family in TOLERANCE else "resistor"


def subckt_line(text: str, cell: str) -> str:
    found = re.search(rf"^\.subckt {cell} .*$", text, re.M)
    assert found, f"no subcircuit {cell}"
    return found.group(0)


# ----------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------

# Drains sit at 0.9 V: at zero drain-source voltage the kit's nfet model
# is not symmetric in drain and source, and Magic orients half of the
# fingers the other way round.
DRAIN_V = {"D": 0.9}


def port_capacitance_ff(cell: str, ports: list[str], netlist: str, folder) -> dict[str, float]:
    """Capacitance of each port to VSS at 1 MHz, the other ports held."""
    supply = "VSS" if "VSS" in ports else "B"
    driven = [port for port in ports if port != supply]
    lines = [f"{cell} port capacitance", spice.header("tt"), netlist]
    for one in driven:
        for port in ports:
            lines.append(f"V{one}_{port} {one}_{port} 0 dc {DRAIN_V.get(port, 0)} "
                         f"ac {1 if port == one else 0}")
        lines.append(f"X{one} {' '.join(f'{one}_{port}' for port in ports)} {cell}")
    lines += [".options klu", ".control", "ac lin 1 1e6 1e6"]
    for one in driven:
        lines += [f"let c_{one}_ff = imag(i(v{one}_{supply})) / (2 * pi * 1e6) * 1e15",
                  f"print c_{one}_ff"]
    lines += [".endc", ".end"]
    found = spice.parse(spice.run("\n".join(lines), folder, "ports"),
                        [f"c_{one}_ff".lower() for one in driven])
    return {one: found[f"c_{one}_ff".lower()] for one in driven}


CORE_BENCH = """\
* supply, bias currents and the 50 ohm port with its DC block
Vdd     vdd   0     dc {vdd}
Ibcg    vdd   ibcg  dc {ibcg_a}
Ibcs    vdd   ibcs  dc {ibcs_a}
Vsource emf   0     dc 0  ac 1
Rsource emf   port  {rsrc} noisy=0
Cblock  port  in    1u

Xdut    vdd 0 in outp outn ibcg ibcs {cell}
Cloadp  outp  0     {cload}
Cloadn  outn  0     {cload}

* every 100 MHz from fmin to fmax
.options klu
.control
ac lin {points} {fmin} {fmax}
let zin = v(in) / (-i(vsource))
let gamma = (zin - {rsrc}) / (zin + {rsrc})
let s11_worst_db = vecmax(db(gamma))
print s11_worst_db
.endc
.end
"""


def worst_s11_db(cell_views: dict[str, str], folder) -> float:
    corner = spice.corner(S11_CORNER)
    fmin, fmax = corner.param("fmin"), corner.param("fmax")
    bench = CORE_BENCH.format(vdd=corner.vdd, ibcg_a=IBCG_A, ibcs_a=IBCS_A, rsrc=corner.param("rsrc"),
                              cell=lna.CELL, cload=corner.param("cload"), fmin=fmin, fmax=fmax,
                              points=round((fmax - fmin) / 100e6) + 1)
    deck = "\n".join([f"{lna.CELL} input match at {S11_CORNER}", spice.header(S11_CORNER),
                      lna.netlist(CORE, cell_views), bench])
    return spice.parse(spice.run(deck, folder, "core"), ["s11_worst_db"])["s11_worst_db"]


def extracted_ohm(netlist: str, net: str, places: list[int]) -> float:
    """Magic's wiring from a port to its devices' terminals of equal currents, by dissipation."""
    wires, taps = [], []
    for line in netlist.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("Rw") and fields[1].split("__")[0] == net:
            wires.append((fields[1], fields[2], float(fields[3])))
        elif fields and fields[0].startswith("X") and len({n.split("__")[0] for n in fields[1:4]}) > 1:
            taps += [fields[place] for place in places if fields[place].split("__")[0] == net]
    names = sorted({node for a, b, _ in wires for node in (a, b)} | set(taps))
    index = {name: k for k, name in enumerate(names)}
    conductance = numpy.zeros((len(names), len(names)))
    for a, b, ohm in wires:
        i, j = index[a], index[b]
        conductance[[i, j], [i, j]] += 1 / ohm
        conductance[[i, j], [j, i]] -= 1 / ohm
    current = numpy.zeros(len(names))
    for tap in taps:
        current[index[tap]] += 1 / len(taps)
    free = [k for k in range(len(names)) if k != index[net]]
    voltage = numpy.linalg.solve(conductance[numpy.ix_(free, free)], current[free])
    return float(current[free] @ voltage)


def view_ohm(text: str, net: str) -> float:
    found = re.search(rf"^R\d+ {net} {net}_1 (\S+)$", text, re.M)
    assert found, f"no resistor on {net}"
    return float(found.group(1))


# ----------------------------------------------------------------------
# Views of each part kind
# ----------------------------------------------------------------------

@pytest.mark.parametrize("cell", sorted(CELLS))
def test_view_keeps_the_schematic_ports_and_runs(views, cell, tmp_path):
    part = CELLS[cell]
    schematic = module_of(part).netlist(part)
    assert subckt_line(views[cell], cell) == subckt_line(schematic, cell)
    ports = part.ports
    deck = "\n".join([f"{cell} parse", spice.header("tt"), views[cell],
                      *(f"V{port} n_{port} 0 dc 0" for port in ports),
                      f"X1 {' '.join(f'n_{port}' for port in ports)} {cell}",
                      ".options klu", ".control", "op", "let done = 1", "print done", ".endc", ".end"])
    assert spice.parse(spice.run(deck, tmp_path, "parse"), ["done"])["done"] == 1


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_port_capacitance_agrees_with_extraction(views, extracted, cell, tmp_path):
    part = CELLS[cell]
    mine = port_capacitance_ff(cell, part.ports, views[cell], tmp_path / "view")
    theirs = port_capacitance_ff(cell, part.ports, extracted[cell], tmp_path / "extracted")
    schematic = port_capacitance_ff(cell, part.ports, module_of(part).netlist(part),
                                    tmp_path / "schematic")
    tolerance = TOLERANCE[kind(cell)]
    for port in mine:
        assert mine[port] > schematic[port], f"{port} gains no parasitics"
        assert mine[port] == pytest.approx(theirs[port], rel=tolerance), \
            f"{port}: {mine[port]:.3f} fF here, {theirs[port]:.3f} fF extracted"


@pytest.mark.parametrize("name", ["cg_body", "cs_replica"])
def test_fet_resistance_agrees_with_extraction(views, extracted, name):
    cell = PARTS[name].cell
    for net, places in (("G", [2]), ("D", [1, 3]), ("S", [1, 3])):
        assert view_ohm(views[cell], net) == pytest.approx(
            extracted_ohm(extracted[cell], net, places), rel=0.1), net


def test_mim_plate_resistance_agrees_with_extraction(views, extracted):
    cell = PARTS["coupling"].cell
    for net, places in (("C_TOP", [1]), ("C_BOTTOM", [2])):
        assert view_ohm(views[cell], net) == pytest.approx(
            extracted_ohm(extracted[cell], net, places), rel=0.1), net


def test_resistor_heads_leave_the_contact_to_the_model(views, extracted):
    # Magic adds the head contact, which the kit's model holds already
    cell = PARTS["bias_cg"].cell
    mine, theirs = view_ohm(views[cell], "A"), extracted_ohm(extracted[cell], "A", [1, 2])
    assert 0 < mine < theirs / 2


def test_junctions_split_as_magic_splits_them(views, extracted):
    cell = PARTS["cg_body"].cell
    text = views[cell]
    assert "ad=0.2175 as=0.2175 pd=1.79 ps=1.79" in text
    assert re.search(r"^XD1 S S S VSS \S+ w=1.5 l=0.15 ad=0.435 as=0 pd=3.58 ps=0$", text, re.M)

    # totals per net
    def totals(netlist: str) -> dict[str, float]:
        found = {"D": 0.0, "S": 0.0}
        for line in netlist.splitlines():
            if line.startswith("X"):
                fields = line.split()
                values = dict(field.split("=") for field in fields if "=" in field)
                found[fields[1].split("__")[0].removesuffix("_1")] += float(values["ad"])
                found[fields[3].split("__")[0].removesuffix("_1")] += float(values["as"])
        return found

    assert totals(text) == pytest.approx(totals(extracted[cell]))


# ----------------------------------------------------------------------
# Hand values
# ----------------------------------------------------------------------

def capacitance_ff(layout: magic.Layout) -> dict[tuple[str, ...], float]:
    raster = parasitics.rasterise(layout)
    parasitics.name_ports(raster, layout)
    raster.names.append("SUB")
    found = parasitics.capacitances(raster, len(raster.names) - 1)
    return {tuple(sorted((raster.names[a], raster.names[b]))): value
            for (a, b), value in found.items()}


def test_lone_plate_holds_area_and_perimeter():
    cell = magic.Layout("plate")
    cell.paint("m3", (0, 0, 10, 10))
    cell.port("A", "m3", (0, 0, 10, 10))
    assert capacitance_ff(cell) == pytest.approx({("A", "SUB"): (100 * 12.37 + 40 * 40.99) / 1000})


def lines_apart(space_um: float) -> magic.Layout:
    cell = magic.Layout("lines")
    for name, x in (("A", 0.0), ("B", 0.2 + space_um)):
        cell.paint("m1", (x, 0, x + 0.2, 10))
        cell.port(name, "m1", (x, 0, x + 0.2, 10))
    return cell


def test_lines_couple_by_their_sidewall():
    found = capacitance_ff(lines_apart(0.5))
    assert found[("A", "B")] == pytest.approx(44.0 * 10 / (0.5 + 0.25) / 1000)


def test_lines_couple_up_to_the_halo():
    assert capacitance_ff(lines_apart(7.9))[("A", "B")] > 0
    assert ("A", "B") not in capacitance_ff(lines_apart(8.1))


def test_plate_over_plate_couples_by_area_and_fringe():
    cell = magic.Layout("stack")
    cell.paint("m3", (0, 0, 10, 10))
    cell.paint("m4", (1, 1, 9, 9))
    cell.port("A", "m3", (0, 0, 10, 10))
    cell.port("B", "m4", (1, 1, 9, 9))
    fringe = 70.52 * 32 * 0.6366 * numpy.arctan(0.02 * 84.03 * 1.0)
    assert capacitance_ff(cell)[("A", "B")] == pytest.approx((64 * 84.03 + fringe) / 1000)


# ----------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------

@pytest.mark.parametrize("item", [None, "cg_body", 3.0, switch.Switch(),
                                  ring.Ring(kind="ptap", inner=switch.Switch(), tie="VSS", port="VSS")])
def test_view_refuses_what_the_core_does_not_hold(item):
    with pytest.raises(TypeError):
        parasitics.view(item)


def test_view_refuses_rings_other_than_ptap():
    with pytest.raises(ValueError, match="ntap"):
        parasitics.view(ring.Ring(kind="ntap", inner=lna.replica(4), tie="B", port="VDD"))


def test_raster_refuses_unknown_layers():
    cell = magic.Layout("odd")
    cell.paint("m1", (0, 0, 1, 1))
    cell.paint("nwell", (0, 0, 1, 1))
    with pytest.raises(ValueError, match="nwell"):
        parasitics.rasterise(cell)


def test_raster_refuses_an_empty_drawing():
    with pytest.raises(ValueError, match="nothing drawn"):
        parasitics.rasterise(magic.Layout("empty"))


def test_ports_on_one_net_are_refused():
    cell = magic.Layout("short")
    cell.paint("m1", (0, 0, 1, 1))
    cell.port("A", "m1", (0, 0, 0.5, 1))
    cell.port("B", "m1", (0.5, 0, 1, 1))
    with pytest.raises(ValueError, match="shorted"):
        parasitics.name_ports(parasitics.rasterise(cell), cell)


def test_drawing_unlike_its_schematic_is_refused(monkeypatch):
    body = nfet.Nfet(finger_width_um=1.5, length_um=0.15, fingers=4, dummies=1)
    more = nfet.Nfet(finger_width_um=1.5, length_um=0.15, fingers=6, dummies=1, name=body.cell)
    draw = nfet.draw
    monkeypatch.setattr(nfet, "draw", lambda device, *rest: draw(more, *rest))
    with pytest.raises(ValueError, match="fingers"):
        parasitics.view(body)


# ----------------------------------------------------------------------
# Input match at ss_hot, extracted parts against these views
# ----------------------------------------------------------------------

def test_core_input_match_agrees_with_extraction(views, extracted, tmp_path):
    s11_extracted_db = worst_s11_db(extracted, tmp_path / "extracted")
    s11_view_db = worst_s11_db(views, tmp_path / "view")
    assert abs(s11_view_db - s11_extracted_db) < S11_AGREEMENT_DB, \
        f"worst S11 {s11_view_db:.3f} dB here, {s11_extracted_db:.3f} dB extracted"
