# ----------------------------------------------------------------------
# test_benches.py           primitive bench figures against second runs
# ----------------------------------------------------------------------

from pathlib import Path

import numpy
import pytest

from yanbal import build, inventory, spice
from yanbal.primitives import module_of

CASES = Path(__file__).parent / "cases" / "benches"
RF = inventory.NFETS["nfet_rf"]
SHORT = inventory.NFETS["nfet_rf_short"]
TRIM = inventory.SWITCHES["switch_trim"]


def deck_with_cell(deck: str, cell_netlist: str, corner: str = "tt") -> str:
    title, body = deck.split("\n", 1)
    return "\n".join([title, spice.header(corner), cell_netlist, body])


def deck_with_stand_in(deck: str, stand_in: Path) -> str:
    """A bench deck around a test stand-in of ideal parts, without the kit."""
    title, body = deck.split("\n", 1)
    return "\n".join([title, ".param vdd = 1.8", stand_in.read_text(), body])


def bench(name: str, folder) -> dict[str, float]:
    item = inventory.primitives()[name]
    deck = (folder / "benches" / f"{name}.sp")
    build.benches(folder / "benches")
    text = spice.run(deck_with_cell(deck.read_text(), module_of(item).netlist(item)),
                     folder / "run", name)
    return spice.parse(text)


def sweep(lines: str, item, folder, name: str) -> numpy.ndarray:
    deck = "\n".join([f"{name} second run", spice.header("tt"), module_of(item).netlist(item),
                      lines, ".end", ""])
    spice.run(deck, folder / name, name)
    columns = numpy.loadtxt(folder / name / "table.txt", ndmin=2)
    return columns[:, 1::2]


# ----------------------------------------------------------------------
# nfet: Id and gm/Id against a DC sweep
# ----------------------------------------------------------------------

def test_nfet_id_and_gm_id_against_dc_sweep(tmp_path):
    figures = bench("nfet_rf", tmp_path)
    table = sweep("""
Vdrain  drain  0  dc 0.9
Vgate   gate   0  dc 0.7
Xdut    drain gate 0 0  """ + RF.cell + """
.options klu
.control
dc vgate 0.695 0.705 0.005
let id_a = -i(vdrain)
wrdata table.txt v(gate) id_a
.endc""", RF, tmp_path, "nfet_sweep")
    (vgs_low, id_low), (vgs_mid, id_mid), (vgs_high, id_high) = table
    gm_a_per_v = (id_high - id_low) / (vgs_high - vgs_low)
    assert vgs_mid == pytest.approx(0.7)
    assert figures["id_ua"] == pytest.approx(id_mid * 1e6, rel=0.005)
    assert figures["gm_id_per_v"] == pytest.approx(gm_a_per_v / id_mid, rel=0.02)
    assert figures["gm_us"] == pytest.approx(gm_a_per_v * 1e6, rel=0.02)


# ----------------------------------------------------------------------
# nfet: Rg and gate capacitance against a known RC
# ----------------------------------------------------------------------

def test_nfet_gate_impedance_of_a_known_rc(tmp_path):
    build.benches(tmp_path / "benches")
    deck = (tmp_path / "benches" / "nfet_rf_short.sp").read_text()
    figures = spice.parse(spice.run(deck_with_stand_in(deck, CASES / "rc_gate.spice"),
                                    tmp_path / "run", "rc"),
                          ["id_ua", "rg_ohm", "cgate_ff"])

    # 20 ohm and 150 fF in series, 0.9 V over 9 kohm
    assert figures["rg_ohm"] == pytest.approx(20, rel=1e-3)
    assert figures["cgate_ff"] == pytest.approx(150, rel=1e-3)
    assert figures["id_ua"] == pytest.approx(100, rel=1e-3)


# ----------------------------------------------------------------------
# switch: Ron against a DC slope, Coff against a ramp
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def trim_figures(tmp_path_factory):
    return bench("switch_trim", tmp_path_factory.mktemp("trim"))


def test_switch_ron_against_dc_slope(tmp_path, trim_figures):
    figures = trim_figures
    table = sweep("""
Vdon    drain_on  0  dc 0
Vctrl   ctrl_on   0  dc 1.8
Xon     drain_on 0 ctrl_on 0  """ + TRIM.cell + """
.options klu
.control
dc vdon 0 0.02 0.005
let id_a = -i(vdon)
wrdata table.txt v(drain_on) id_a
.endc""", TRIM, tmp_path, "switch_slope")
    slope_ohm = 1 / numpy.polyfit(table[:, 0], table[:, 1], 1)[0]
    assert figures["ron_ohm"] == pytest.approx(slope_ohm, rel=0.03)
    assert figures["ron_coff_fs"] == pytest.approx(figures["ron_ohm"] * figures["coff_ff"], rel=1e-4)


def test_switch_coff_against_ramp_charge(tmp_path, trim_figures):
    figures = trim_figures
    table = sweep("""
Vdoff   drain_off  0  pwl(0 0 1n 0 2n 0.01)
Xoff    drain_off 0 0 0  """ + TRIM.cell + """
.options klu
.control
tran 10p 2n
let current = -i(vdoff)
wrdata table.txt time current
.endc""", TRIM, tmp_path, "switch_ramp")
    ramp = (table[:, 0] > 1.4e-9) & (table[:, 0] < 1.9e-9)
    slew_v_per_s = 0.01 / 1e-9
    coff_ff = numpy.mean(table[ramp, 1]) / slew_v_per_s * 1e15

    # The kit's model gives 12 % more charge on a ramp than its ac
    # capacitance at this bias, at every frequency from 1 MHz to 10 GHz.
    assert figures["coff_ff"] == pytest.approx(coff_ff, rel=0.15)


# ----------------------------------------------------------------------
# Missing cell
# ----------------------------------------------------------------------

def test_bench_without_its_cell_fails(tmp_path):
    build.benches(tmp_path)
    deck = (tmp_path / "switch_trim.sp").read_text()
    title, body = deck.split("\n", 1)
    with pytest.raises(spice.SpiceError):
        spice.run("\n".join([title, spice.header("tt"), body]), tmp_path / "run")


# ----------------------------------------------------------------------
# Solver of every deck
# ----------------------------------------------------------------------
# Every deck template selects KLU before its control section, the
# include of the LNA decks' circuit aside.

TEMPLATES = Path(__file__).resolve().parent.parent / "benches"


def test_every_deck_template_selects_klu():
    decks = [path for path in sorted(TEMPLATES.glob("*.sp.j2")) if ".control" in path.read_text()]
    assert len(decks) >= 15
    missing = [path.name for path in decks
               if ".options klu" not in path.read_text().split(".control", 1)[0].splitlines()]
    assert not missing
