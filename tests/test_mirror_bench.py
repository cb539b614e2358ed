# ----------------------------------------------------------------------
# test_mirror_bench.py      mirror bench figures against hand values
# ----------------------------------------------------------------------

import tomllib
from dataclasses import replace
from pathlib import Path

import numpy
import pytest

from test_benches import deck_with_cell, deck_with_stand_in
from yanbal import build, inventory, lna, spice
from yanbal.primitives import ring

ROOT     = Path(__file__).resolve().parent.parent
CASES    = Path(__file__).parent / "cases" / "mirror"
SIGNOFF  = ROOT / "signoff" / "primitives.toml"

REFERENCE_A = 50e-6

# hand sizes of the fitted DAC of the block and of the wide DAC
DAC_PORTS           = ["VDD", "REF", "FIXED", "BIT0", "BIT1", "BIT2", "BIT3", "CG",
                       "GBIT0", "GBIT1", "GBIT2", "GBIT3"]
DAC_REFERENCE_UNITS = 8
DAC_UNITS           = {"fixed": 16, "bit0": 2, "bit1": 4, "bit2": 8, "bit3": 16, "cg": 26}
WIDE_UNITS          = {"fixed": 10, "bit0": 4, "bit1": 8, "bit2": 16, "bit3": 32, "cg": 26}
BENCH_UNITS         = {"mirror_dac": DAC_UNITS, "mirror_dac_wide": WIDE_UNITS}
UNIT_UA             = REFERENCE_A * 1e6 / DAC_REFERENCE_UNITS
LSB_UA              = UNIT_UA * DAC_UNITS["bit0"]
NOMINAL_UA          = UNIT_UA * (DAC_UNITS["fixed"] + DAC_UNITS["bit3"])
WIDE_LSB_UA         = UNIT_UA * WIDE_UNITS["bit0"]
WIDE_NOMINAL_UA     = UNIT_UA * (WIDE_UNITS["fixed"] + WIDE_UNITS["bit3"])

DAC_FIGURES = ["reference_v", *(f"ratio_{group}" for group in DAC_UNITS), "ratio_error_pct",
               "dac_nominal_error_pct", "dac_span_low", "dac_span_high",
               "dac_step_min_lsb", "dac_monotonic",
               *(f"rout_{group}_kohm" for group in DAC_UNITS)]
FIGURES = {
    "mirror_turn":     ["reference_v", "ratio_out", "ratio_error_pct", "rout_out_kohm"],
    "mirror_dac":      DAC_FIGURES,
    "mirror_dac_wide": DAC_FIGURES,
}
DAC_BENCHES = ("mirror_dac", "mirror_dac_wide")


def ungated(bench: str) -> ring.Ring:
    """The DAC of a bench as it was before its bits were switched on their gates."""
    item = inventory.MIRRORS[bench]
    return ring.Ring(kind="ntap", inner=replace(item.inner, gated=()), tie="VDD", port="VDD")


STAND_INS = {
    "turn_ratio.sp":          "mirror_turn",
    "turn_past_limit.sp":     "mirror_turn",
    "dac_fitted_codes.sp":    "mirror_dac",
    "dac_codes.sp":           "mirror_dac_wide",
    "dac_worse_early.sp":     "mirror_dac_wide",
    "dac_worse_late.sp":      "mirror_dac_wide",
    "dac_non_monotonic.sp":   "mirror_dac_wide",
    "dac_open_reference.sp":  "mirror_dac_wide",
}


@pytest.fixture(scope="module")
def decks(tmp_path_factory) -> dict[str, str]:
    folder = tmp_path_factory.mktemp("benches")
    build.benches(folder)
    return {name: (folder / f"{name}.sp").read_text() for name in inventory.MIRRORS}


def ungated_deck(bench: str) -> str:
    item = ungated(bench)
    return spice.render(build.bench_template(item), bench=bench, cell=item.cell,
                        ports=item.ports, device=item.device)


def stand_in(decks: dict[str, str], case: str, folder: Path) -> dict[str, float]:
    bench = STAND_INS[case]
    text = spice.run(deck_with_stand_in(decks[bench], CASES / case), folder, case.removesuffix(".sp"))
    return spice.parse(text, FIGURES[bench])


# ----------------------------------------------------------------------
# Stand-ins: name, ports and parts
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case, bench", STAND_INS.items())
def test_stand_in_matches_its_cell(case, bench):
    lines = (CASES / case).read_text().splitlines()
    item = inventory.MIRRORS[bench]
    assert lines[0].startswith("* Test stand-in")
    subckt = next(line.split() for line in lines if line.startswith(".subckt"))
    assert subckt[1:] == [item.cell, *item.ports]

    # ideal sources and resistors only
    parts = [line for line in lines if line and line[0] not in "*."]
    assert parts and all(line[0] in "IR" for line in parts)


@pytest.mark.parametrize("bench, inner", [("mirror_dac", inventory.DAC),
                                           ("mirror_dac_wide", inventory.DAC_WIDE)])
def test_dac_cell_has_the_hand_sizes(bench, inner):
    item = inventory.MIRRORS[bench]
    assert item.inner == inner
    assert item.ports == DAC_PORTS
    assert item.device.reference_units == DAC_REFERENCE_UNITS
    assert {name.lower(): units for name, units in item.device.groups} == BENCH_UNITS[bench]


def test_block_takes_the_fitted_dac():
    assert lna.Lna().dac == inventory.DAC
    assert inventory.MIRRORS["mirror_dac"].cell != inventory.MIRRORS["mirror_dac_wide"].cell


def test_signoff_rows_name_their_dac_cells():
    with open(SIGNOFF, "rb") as file:
        rows = tomllib.load(file)["spec"]
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench in DAC_BENCHES:
            assert row["name"].startswith(bench + "_"), row["name"]
            assert row["cell"] == inventory.MIRRORS[bench].cell, row["name"]

    # span rows on the wide DAC alone
    names = {row["name"] for row in rows}
    assert {"mirror_dac_wide_span_low", "mirror_dac_wide_span_high"} <= names
    assert not names & {"mirror_dac_span_low", "mirror_dac_span_high"}


# ----------------------------------------------------------------------
# Ratios and worst group
# ----------------------------------------------------------------------

def test_turnaround_ratio_of_a_known_current(tmp_path, decks):
    figures = stand_in(decks, "turn_ratio.sp", tmp_path)
    assert figures["reference_v"]     == pytest.approx(0.5, rel=1e-6)
    assert figures["ratio_out"]       == pytest.approx(51 / 50, rel=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx(2.0, rel=1e-5)
    assert not [name for name in figures if name.startswith("dac_")]


# group currents of dac_codes.sp, uA
DAC_CODES_UA = {"fixed": 61.25, "bit0": 26, "bit1": 50, "bit2": 97, "bit3": 204, "cg": 165.75}


def test_dac_ratios_of_known_currents(tmp_path, decks):
    figures = stand_in(decks, "dac_codes.sp", tmp_path)
    assert figures["reference_v"]     == pytest.approx(0.5, rel=1e-6)
    for group, current_ua in DAC_CODES_UA.items():
        ratio = current_ua / (UNIT_UA * WIDE_UNITS[group])
        assert figures[f"ratio_{group}"] == pytest.approx(ratio, rel=1e-6), group
    assert figures["ratio_fixed"]     == pytest.approx(0.98, rel=1e-6)
    assert figures["ratio_bit0"]      == pytest.approx(1.04, rel=1e-6)
    assert figures["ratio_bit2"]      == pytest.approx(0.97, rel=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx(4.0, rel=1e-5)


@pytest.mark.parametrize("case, bit1, bit3", [
    ("dac_worse_early.sp", 0.95, 1.02),
    ("dac_worse_late.sp",  0.98, 1.05),
])
def test_ratio_error_takes_the_worst_group(tmp_path, decks, case, bit1, bit3):
    figures = stand_in(decks, case, tmp_path)
    assert figures["ratio_bit1"]      == pytest.approx(bit1, rel=1e-6)
    assert figures["ratio_bit3"]      == pytest.approx(bit3, rel=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx(5.0, rel=1e-5)


def test_ratio_error_past_the_signoff_limit(tmp_path, decks):
    with open(SIGNOFF, "rb") as file:
        rows = tomllib.load(file)["spec"]
    row = next(row for row in rows if row["name"] == "mirror_turn_ratio")
    assert row["figure"] == "mirror_turn.ratio_error_pct"
    assert row["cell"] == inventory.MIRRORS["mirror_turn"].cell

    figures = stand_in(decks, "turn_past_limit.sp", tmp_path)
    assert figures["ratio_out"]       == pytest.approx(48.45 / 50, rel=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx(3.1, rel=1e-5)
    assert row["max"] < figures["ratio_error_pct"] < row["max"] + 0.5


# ----------------------------------------------------------------------
# DAC codes
# ----------------------------------------------------------------------

def test_dac_span_nominal_and_least_step(tmp_path, decks):
    figures = stand_in(decks, "dac_codes.sp", tmp_path)
    known = DAC_CODES_UA
    nominal_ua = known["fixed"] + known["bit3"]
    highest_ua = sum(known[group] for group in ("fixed", "bit0", "bit1", "bit2", "bit3"))
    assert figures["dac_nominal_error_pct"] == pytest.approx(
        (nominal_ua / WIDE_NOMINAL_UA - 1) * 100, rel=1e-5)
    assert figures["dac_span_low"]          == pytest.approx(known["fixed"] / nominal_ua, rel=1e-6)
    assert figures["dac_span_high"]         == pytest.approx(highest_ua / nominal_ua, rel=1e-6)

    # least step, code 3 to 4: BIT2 - BIT1 - BIT0
    least_ua = known["bit2"] - known["bit1"] - known["bit0"]
    assert figures["dac_step_min_lsb"]      == pytest.approx(least_ua / WIDE_LSB_UA, rel=1e-6)
    assert figures["dac_step_min_lsb"]      == pytest.approx(0.84, rel=1e-6)
    assert figures["dac_monotonic"]         == 1


# group currents of dac_fitted_codes.sp, uA
FITTED_CODES_UA = {"fixed": 99, "bit0": 13, "bit1": 25, "bit2": 48.5, "bit3": 102, "cg": 162.5}


def test_fitted_dac_nominal_against_its_units_and_least_step(tmp_path, decks):
    figures = stand_in(decks, "dac_fitted_codes.sp", tmp_path)
    known = FITTED_CODES_UA
    for group, current_ua in known.items():
        ratio = current_ua / (UNIT_UA * DAC_UNITS[group])
        assert figures[f"ratio_{group}"] == pytest.approx(ratio, rel=1e-6), group
    assert figures["ratio_error_pct"] == pytest.approx(4.0, rel=1e-5)

    # code 1000b against 32 units of 6.25 uA
    nominal_ua = known["fixed"] + known["bit3"]
    assert NOMINAL_UA == pytest.approx(200.0)
    assert figures["dac_nominal_error_pct"] == pytest.approx((nominal_ua / NOMINAL_UA - 1) * 100,
                                                             rel=1e-5)
    assert figures["dac_span_low"]          == pytest.approx(known["fixed"] / nominal_ua, rel=1e-6)

    # least step, code 3 to 4, in LSBs of 2 units
    least_ua = known["bit2"] - known["bit1"] - known["bit0"]
    assert LSB_UA == pytest.approx(12.5)
    assert figures["dac_step_min_lsb"]      == pytest.approx(least_ua / LSB_UA, rel=1e-6)
    assert figures["dac_step_min_lsb"]      == pytest.approx(0.84, rel=1e-6)
    assert figures["dac_monotonic"]         == 1


def test_dac_non_monotonic(tmp_path, decks):
    figures = stand_in(decks, "dac_non_monotonic.sp", tmp_path)

    # code 7 to 8: BIT3 - BIT2 - BIT1 - BIT0
    assert figures["dac_step_min_lsb"]      == pytest.approx((160 - 175) / WIDE_LSB_UA, rel=1e-6)
    assert figures["dac_step_min_lsb"]      < 0
    assert figures["dac_monotonic"]         == 0
    assert figures["dac_nominal_error_pct"] == pytest.approx(
        ((62.5 + 160) / WIDE_NOMINAL_UA - 1) * 100, rel=1e-5)


# ----------------------------------------------------------------------
# Output resistance
# ----------------------------------------------------------------------

def test_rout_of_known_resistors(tmp_path, decks):
    turn = stand_in(decks, "turn_ratio.sp", tmp_path / "turn")
    dac = stand_in(decks, "dac_codes.sp", tmp_path / "dac")
    assert turn["rout_out_kohm"]   == pytest.approx(700, rel=1e-6)
    assert dac["rout_fixed_kohm"]  == pytest.approx(495, rel=1e-6)
    assert dac["rout_bit0_kohm"]   == pytest.approx(2200, rel=1e-6)
    assert dac["rout_bit1_kohm"]   == pytest.approx(1100, rel=1e-6)
    assert dac["rout_bit2_kohm"]   == pytest.approx(440, rel=1e-6)
    assert dac["rout_bit3_kohm"]   == pytest.approx(220, rel=1e-6)
    assert dac["rout_cg_kohm"]     == pytest.approx(148.076923, rel=1e-6)


# ----------------------------------------------------------------------
# Missing and garbled output
# ----------------------------------------------------------------------

@pytest.mark.parametrize("bench", sorted(inventory.MIRRORS))
def test_bench_without_its_cell_fails(tmp_path, decks, bench):
    title, body = decks[bench].split("\n", 1)
    with pytest.raises(spice.SpiceError):
        spice.run("\n".join([title, spice.header("tt"), body]), tmp_path, bench)


def test_open_reference_fails(tmp_path, decks):
    with pytest.raises(spice.SpiceError, match="divide|number"):
        stand_in(decks, "dac_open_reference.sp", tmp_path)


# ----------------------------------------------------------------------
# Schematic: bench ratios against a second run
# ----------------------------------------------------------------------

@pytest.fixture(scope="module", params=DAC_BENCHES)
def dac_schematic(request, tmp_path_factory,
                  decks) -> tuple[str, dict[str, float], dict[str, float]]:
    bench = request.param
    folder = tmp_path_factory.mktemp(f"{bench}_schematic")
    item = inventory.MIRRORS[bench]
    netlist = ring.netlist(item)

    # bench
    text = spice.run(deck_with_cell(decks[bench], netlist), folder / "bench", bench)
    figures = spice.parse(text, FIGURES[bench])

    # second run
    holds = "\n".join(f"V{group:<6}  {group:<6} 0  dc 0.7" for group in DAC_UNITS)
    currents = " ".join(f"i(v{group})" for group in DAC_UNITS)
    deck = "\n".join([f"{bench} second run", spice.header("tt"), netlist, f"""
Vvdd    vdd    0  dc 1.8
Iin     ref    0  dc 50u
{holds}
Xdac    vdd ref {" ".join(DAC_UNITS)} ref ref ref ref  {item.cell}
.options klu
.control
op
wrdata table.txt {currents}
.endc
.end
"""])
    spice.run(deck, folder / "second", "second")
    columns = numpy.loadtxt(folder / "second" / "table.txt", ndmin=2)[:, 1::2]
    return bench, figures, dict(zip(DAC_UNITS, columns[0]))


def test_dac_ratios_against_second_run(dac_schematic):
    bench, figures, currents = dac_schematic
    for group, units in BENCH_UNITS[bench].items():
        ratio = currents[group] / (REFERENCE_A * units / DAC_REFERENCE_UNITS)
        assert figures[f"ratio_{group}"] == pytest.approx(ratio, rel=0.005), group
        assert figures[f"ratio_{group}"] == pytest.approx(1, rel=0.03), group


def test_dac_codes_against_second_run(dac_schematic):
    bench, figures, currents = dac_schematic
    lsb_a = UNIT_UA * BENCH_UNITS[bench]["bit0"] * 1e-6
    codes = [currents["fixed"] + sum(currents[f"bit{bit}"] for bit in range(4) if code >> bit & 1)
             for code in range(16)]
    assert figures["dac_span_low"]     == pytest.approx(codes[0] / codes[8], rel=0.005)
    assert figures["dac_span_high"]    == pytest.approx(codes[15] / codes[8], rel=0.005)
    assert figures["dac_step_min_lsb"] == pytest.approx(min(numpy.diff(codes)) / lsb_a, rel=0.005)
    assert figures["dac_monotonic"]    == 1


# ----------------------------------------------------------------------
# Gated DAC: gates on the reference, the figures of the ungated DAC
# ----------------------------------------------------------------------

@pytest.mark.parametrize("bench", DAC_BENCHES)
def test_gated_dac_bench_ties_gates_to_the_reference(decks, bench):
    gated_dac = inventory.MIRRORS[bench]
    line, = [line for line in decks[bench].splitlines() if line.startswith("Xdut")]
    outputs = [f"out_{group}" for group in DAC_UNITS]
    assert line.split()[1:] == ["supply", "ref", *outputs, *["ref"] * 4, gated_dac.cell]
    assert gated_dac.ports == DAC_PORTS

    # the rest of the deck as the ungated DAC's
    ungated_text = ungated_deck(bench).replace(ungated(bench).cell, gated_dac.cell)
    gated = [line for line in decks[bench].splitlines()
             if not line.startswith(("Xdut", "* gated"))]
    assert gated == [line for line in ungated_text.splitlines() if not line.startswith("Xdut")]


@pytest.mark.parametrize("bench", DAC_BENCHES)
def test_gated_dac_schematic_equals_ungated(tmp_path, decks, bench):
    found = {}
    for name, item, deck in (("ungated", ungated(bench), ungated_deck(bench)),
                             ("gated", inventory.MIRRORS[bench], decks[bench])):
        text = spice.run(deck_with_cell(deck, ring.netlist(item)), tmp_path / name, name)
        found[name] = spice.parse(text, FIGURES[bench])
    for figure, value in found["ungated"].items():
        assert found["gated"][figure] == pytest.approx(value, rel=1e-6, abs=1e-9), figure
