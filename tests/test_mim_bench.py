# ----------------------------------------------------------------------
# test_mim_bench.py         MIM array bench figures against hand values
# ----------------------------------------------------------------------

import math
import re
import tomllib
from pathlib import Path

import pytest

from test_benches import deck_with_cell, deck_with_stand_in
from yanbal import build, inventory, pdk, spice
from yanbal.primitives import ring

ROOT     = Path(__file__).resolve().parent.parent
CASES    = Path(__file__).parent / "cases" / "mim"
SIGNOFF  = ROOT / "signoff" / "primitives.toml"

FREQUENCY_HZ = 2.4e9
OMEGA        = 2 * math.pi * FREQUENCY_HZ

STAND_INS = {
    "trim_known.sp":            "mim_trim",
    "trim_worse_early.sp":      "mim_trim",
    "trim_worse_late.sp":       "mim_trim",
    "trim_past_limit.sp":       "mim_trim",
    "trim_low_q.sp":            "mim_trim",
    "trim_ideal.sp":            "mim_trim",
    "trim_open_bit0.sp":        "mim_trim",
    "coupling_known.sp":        "mim_coupling",
    "coupling_high_esr.sp":     "mim_coupling",
    "coupling_open_bottom.sp":  "mim_coupling",
}

# plates fF, series ohm, top and bottom to VSS fF
TRIM_KNOWN = {
    "bit0":  (10.0,    100.0,  1.5,   2.5),
    "bit1":  (20.6,    50.0,   3.0,   5.0),
    "bit2":  (39.4,    25.0,   6.0,   10.0),
}
COUPLING_KNOWN = (4000.0, 1.5, 40.0, 400.0)


def figures_of(item) -> list[str]:
    names = []
    for group, _ in item.inner.groups:
        names += [f"{kind}_{group.lower()}_{unit}" for kind, unit in
                  (("c", "ff"), ("top", "ff"), ("bottom", "ff"), ("esr", "ohm"))]
    return names + ["c_unit_ff", "ratio_error_pct"]


def top_admittance(plates_ff: float, series_ohm: float, top_ff: float) -> complex:
    """Admittance at the top plate, 2.4 GHz, the other plates grounded."""
    plates = 1 / (series_ohm + 1 / (1j * OMEGA * plates_ff * 1e-15))
    return plates + 1j * OMEGA * top_ff * 1e-15


def signoff_row(name: str) -> dict:
    with open(SIGNOFF, "rb") as file:
        rows = tomllib.load(file)["spec"]
    return next(row for row in rows if row["name"] == name)


@pytest.fixture(scope="module")
def decks(tmp_path_factory) -> dict[str, str]:
    folder = tmp_path_factory.mktemp("benches")
    build.benches(folder)
    return {name: (folder / f"{name}.sp").read_text() for name in inventory.MIMS}


def stand_in(decks: dict[str, str], case: str, folder: Path,
             expected: list[str] | None = None) -> dict[str, float]:
    bench = STAND_INS[case]
    text = spice.run(deck_with_stand_in(decks[bench], CASES / case), folder, case.removesuffix(".sp"))
    return spice.parse(text, figures_of(inventory.MIMS[bench]) + (expected or []))


# ----------------------------------------------------------------------
# Stand-ins: name, ports and parts
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case, bench", STAND_INS.items())
def test_stand_in_matches_its_cell(case, bench):
    lines = (CASES / case).read_text().splitlines()
    item = inventory.MIMS[bench]
    assert lines[0].startswith("* Test stand-in")
    subckt = next(line.split() for line in lines if line.startswith(".subckt"))
    assert subckt[1:] == [item.cell, *item.ports]

    # ideal capacitors and resistors only
    parts = [line for line in lines if line and line[0] not in "*."]
    assert parts and all(line[0] in "CR" for line in parts)


# ----------------------------------------------------------------------
# Capacitance, plate parasitics, ESR and Q
# ----------------------------------------------------------------------

def test_trim_figures_of_known_parts(tmp_path, decks):
    figures = stand_in(decks, "trim_known.sp", tmp_path, ["q_bit0", "q_bit1", "q_bit2"])
    for group, (plates_ff, series_ohm, top_ff, bottom_ff) in TRIM_KNOWN.items():
        admittance = top_admittance(plates_ff, series_ohm, top_ff)
        assert figures[f"c_{group}_ff"]      == pytest.approx(plates_ff, rel=1e-6), group
        assert figures[f"top_{group}_ff"]    == pytest.approx(top_ff, rel=1e-6), group
        assert figures[f"bottom_{group}_ff"] == pytest.approx(bottom_ff, rel=1e-6), group
        esr_ohm = (1 / admittance).real
        q = admittance.imag / admittance.real
        assert figures[f"esr_{group}_ohm"]   == pytest.approx(esr_ohm, rel=1e-6), group
        assert figures[f"q_{group}"]         == pytest.approx(q, rel=1e-6), group

    # mean unit of 70 fF over 7 units, BIT1 3 % high
    assert figures["c_unit_ff"]       == pytest.approx(10.0, rel=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx(3.0, rel=1e-5)


def test_coupling_figures_of_known_parts(tmp_path, decks):
    figures = stand_in(decks, "coupling_known.sp", tmp_path, ["q_c"])
    plates_ff, series_ohm, top_ff, bottom_ff = COUPLING_KNOWN
    admittance = top_admittance(plates_ff, series_ohm, top_ff)
    assert figures["c_c_ff"]          == pytest.approx(plates_ff, rel=1e-6)
    assert figures["top_c_ff"]        == pytest.approx(top_ff, rel=1e-6)
    assert figures["bottom_c_ff"]     == pytest.approx(bottom_ff, rel=1e-6)
    assert figures["esr_c_ohm"]       == pytest.approx((1 / admittance).real, rel=1e-6)
    assert figures["q_c"]             == pytest.approx(admittance.imag / admittance.real, rel=1e-6)
    assert figures["c_unit_ff"]       == pytest.approx(plates_ff / 20, rel=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx(0, abs=1e-6)


def test_ideal_plates_print_no_q(tmp_path, decks):
    bench = spice.run(deck_with_stand_in(decks["mim_trim"], CASES / "trim_ideal.sp"), tmp_path, "ideal")
    figures = spice.parse(bench, figures_of(inventory.MIMS["mim_trim"]))
    assert not [name for name in figures if name.startswith("q_")]
    assert figures["esr_bit0_ohm"]    == pytest.approx(0, abs=1e-9)
    assert figures["c_bit0_ff"]       == pytest.approx(10.0, rel=1e-6)
    assert figures["top_bit0_ff"]     == pytest.approx(1.5, rel=1e-6)
    assert figures["bottom_bit0_ff"]  == pytest.approx(2.5, rel=1e-6)
    with pytest.raises(spice.SpiceError, match="q_bit0"):
        spice.parse(bench, ["q_bit0"])


# ----------------------------------------------------------------------
# Worst group
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case, bit0, bit1, bit2", [
    ("trim_worse_early.sp", 10.4, 19.8, 39.8),
    ("trim_worse_late.sp",   9.9, 20.8, 39.3),
])
def test_ratio_error_takes_the_worst_group(tmp_path, decks, case, bit0, bit1, bit2):
    figures = stand_in(decks, case, tmp_path)
    assert figures["c_bit0_ff"]       == pytest.approx(bit0, rel=1e-6)
    assert figures["c_bit1_ff"]       == pytest.approx(bit1, rel=1e-6)
    assert figures["c_bit2_ff"]       == pytest.approx(bit2, rel=1e-6)
    assert figures["c_unit_ff"]       == pytest.approx(10.0, rel=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx(4.0, rel=1e-5)


# ----------------------------------------------------------------------
# Figures past the signoff limits
# ----------------------------------------------------------------------

def test_ratio_error_past_the_signoff_limit(tmp_path, decks):
    row = signoff_row("mim_trim_ratio")
    assert row["figure"] == "mim_trim.ratio_error_pct"
    assert row["cell"] == inventory.MIMS["mim_trim"].cell

    figures = stand_in(decks, "trim_past_limit.sp", tmp_path)
    assert figures["c_bit0_ff"]       == pytest.approx(10.52, rel=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx(5.2, rel=1e-5)
    assert row["max"] < figures["ratio_error_pct"] < row["max"] + 0.5


def test_esr_past_the_signoff_limit(tmp_path, decks):
    row = signoff_row("mim_coupling_esr")
    assert row["figure"] == "mim_coupling.esr_c_ohm"
    assert row["cell"] == inventory.MIMS["mim_coupling"].cell

    figures = stand_in(decks, "coupling_high_esr.sp", tmp_path)
    admittance = top_admittance(4000.0, 2.6, 40.0)
    assert figures["esr_c_ohm"] == pytest.approx((1 / admittance).real, rel=1e-6)
    assert row["max"] < figures["esr_c_ohm"] < row["max"] + 0.2


def test_q_under_the_signoff_limit(tmp_path, decks):
    row = signoff_row("mim_trim_q")
    assert row["figure"] == "mim_trim.q_bit0"
    assert row["cell"] == inventory.MIMS["mim_trim"].cell

    figures = stand_in(decks, "trim_low_q.sp", tmp_path, ["q_bit0"])
    admittance = top_admittance(10.0, 150.0, 1.0)
    assert figures["q_bit0"] == pytest.approx(admittance.imag / admittance.real, rel=1e-6)
    assert row["min"] - 2 < figures["q_bit0"] < row["min"]


# ----------------------------------------------------------------------
# Missing and garbled cells
# ----------------------------------------------------------------------

@pytest.mark.parametrize("bench", sorted(inventory.MIMS))
def test_bench_without_its_cell_fails(tmp_path, decks, bench):
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        spice.run(decks[bench], tmp_path, bench)


@pytest.mark.parametrize("case", ["trim_open_bit0.sp", "coupling_open_bottom.sp"])
def test_open_plates_fail(tmp_path, decks, case):
    with pytest.raises(spice.SpiceError, match="divide"):
        stand_in(decks, case, tmp_path)


# ----------------------------------------------------------------------
# Schematic: unit capacitance of the kit model
# ----------------------------------------------------------------------

def kit_parameter(name: str) -> float:
    path = pdk.kit().combined_lib.parent / "continuous" / "parameters_cap_nom.spice"
    found = re.search(rf"^\.param {name} = \{{([-+0-9.eE]+)\+corner_factor", path.read_text(),
                      re.MULTILINE)
    assert found, f"{path.name} sets no {name}"
    return float(found.group(1))


@pytest.fixture(scope="module")
def trim_schematic(tmp_path_factory, decks) -> dict[str, float]:
    folder = tmp_path_factory.mktemp("trim_schematic")
    netlist = ring.netlist(inventory.MIMS["mim_trim"])
    text = spice.run(deck_with_cell(decks["mim_trim"], netlist), folder, "mim_trim")
    return spice.parse(text, figures_of(inventory.MIMS["mim_trim"]))


def test_unit_capacitance_of_the_kit_model(trim_schematic):
    array = inventory.MIMS["mim_trim"].inner
    area_ff_per_um2 = kit_parameter("sw_cap_mim_ca") * 1e15
    growth_um = kit_parameter("sw_cap_mim_dw") * 1e6
    unit_ff = area_ff_per_um2 * (array.width_um + growth_um) * (array.length_um + growth_um)
    assert trim_schematic["c_bit0_ff"] == pytest.approx(unit_ff, rel=0.01)
    assert trim_schematic["c_unit_ff"] == pytest.approx(unit_ff, rel=0.01)

    # each group its units
    for group, units in array.groups:
        figure = trim_schematic[f"c_{group.lower()}_ff"]
        assert figure == pytest.approx(units * unit_ff, rel=0.01), group
    assert trim_schematic["ratio_error_pct"] < 1
