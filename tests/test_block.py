# ----------------------------------------------------------------------
# test_block.py             LNA block, bias chain, trim and model
# ----------------------------------------------------------------------

import re
from dataclasses import replace

import pytest

from yanbal import build, calibrate, lna, sizing, spice
from yanbal.primitives import switch

FOLDER = build.ROOT / "build" / "test_block"
BLOCK = lna.Lna()
CORNERS = ("tt", "ss_hot", "ff_cold")
SPEC = sizing.specification()
CS_TOLERANCE = 0.10                 # CS current at 1000b against the sizing
CG_TOLERANCE = 0.05                 # CG current against the sizing
SIZED_COMPENSATION_UNITS = 12       # the sized core with the bank at 100b


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def test_committed_block_netlist_matches_source():
    committed = (build.ROOT / "netlists" / "lna.spice").read_text()
    assert committed == lna.netlist(BLOCK)


def test_block_ports_in_order():
    text = lna.netlist(BLOCK)
    assert re.search(r"^\.subckt lna (.*)$", text, re.MULTILINE).group(1).split() == lna.BLOCK_PORTS


def test_block_holds_no_ideal_element_and_no_multiplier():
    body = lna.netlist(BLOCK)
    assert not re.search(r"\bm\s*=", body, re.IGNORECASE)
    for line in body.splitlines():
        if line and line[0].upper() in "RCLVIEGFHB":
            pytest.fail(f"ideal element in the block: {line}")


def test_every_part_of_the_block_is_signed_off():
    listed = {item.cell for item in build.cells().values()}
    assert {part.cell for part in BLOCK.parts().values()} <= listed


def test_default_block_uses_the_signed_off_dac():
    assert BLOCK.dac == build.DAC
    assert BLOCK.parts()["dac"] == build.MIRRORS["mirror_dac"]
    assert dict(BLOCK.dac.groups)["CG"] == BLOCK.core.cg_bias_units


def test_switch_cells_follow_the_weights():
    text = lna.netlist(BLOCK)
    for bit in range(lna.DAC_BITS):
        assert len(re.findall(rf"^XSDAC{bit}_\d+ DAC_BIT{bit} IBCS DAC{bit} VSS ", text,
                              re.MULTILINE)) == 2 ** bit
    for bit in range(lna.TRIM_BITS):
        assert len(re.findall(rf"^XSTRIM{bit}_\d+ TRIM_BIT{bit} VSS PTRIM{bit} VSS ", text,
                              re.MULTILINE)) == 2 ** bit


def test_trim_bank_sits_on_the_compensated_output():
    text = lna.netlist(BLOCK)
    line = re.search(r"^XTRIM (.*)$", text, re.MULTILINE).group(1).split()
    assert line[0:6:2] == [BLOCK.core.compensation_on] * lna.TRIM_BITS


def test_dac_current_from_unit_ratios():
    assert BLOCK.cs_current_a(lna.DEFAULT_DAC_CODE) == pytest.approx(256.25e-6)
    assert BLOCK.cs_current_a(0) == pytest.approx(56.25e-6)
    assert BLOCK.cg_current_a == pytest.approx(218.75e-6)


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, value", [
    ("dac_fixed_units", 0), ("dac_lsb_units", 0), ("dac_lsb_units", 2.5), ("dac_fixed_units", True),
    ("trim_side_um", 1.9), ("trim_side_um", 30.1), ("trim_side_um", float("nan")),
    ("trim_side_um", "3"), ("dac_switch", "switch_dac"), ("core", None)])
def test_block_refuses_an_illegal_size_before_writing(tmp_path, name, value):
    with pytest.raises(ValueError, match=name):
        (tmp_path / "lna.spice").write_text(lna.netlist(lna.Lna(**{name: value})))
    assert not any(tmp_path.iterdir())


def test_block_takes_sizes_just_inside_the_bounds():
    for values in ({"dac_fixed_units": 1, "dac_lsb_units": 2}, {"trim_side_um": 2.0},
                   {"trim_side_um": 30.0}):
        assert lna.netlist(lna.Lna(**values))


def test_block_refuses_a_dac_that_cannot_be_centred():
    with pytest.raises(ValueError, match="dac_lsb_units"):
        lna.Lna(dac_fixed_units=1, dac_lsb_units=1)


def test_block_refuses_a_cascode_it_cannot_bias():
    with pytest.raises(ValueError, match="cascode_bodies"):
        lna.Lna(core=replace(lna.Core(), cascode_bodies=1))


def test_core_refuses_an_odd_finger_count_before_writing(tmp_path):
    with pytest.raises(ValueError, match="cs_fingers"):
        (tmp_path / "lna.spice").write_text(lna.netlist(lna.Lna(core=lna.Core(cs_fingers=51))))
    assert not any(tmp_path.iterdir())


def test_dac_current_refuses_a_code_past_the_bits():
    for code in (-1, 16, 8.0):
        with pytest.raises(ValueError, match="code"):
            BLOCK.cs_current_a(code)
    assert BLOCK.cs_current_a(15) == pytest.approx(431.25e-6)


# ----------------------------------------------------------------------
# DAC at every code
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def dac_tables() -> dict[str, list[calibrate.DacPoint]]:
    text = (build.ROOT / "netlists" / "lna.spice").read_text()
    assert text == lna.netlist(BLOCK)
    return {corner: calibrate.dac_table(calibrate.standalone(corner, text, FOLDER / "dac" / corner))
            for corner in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
def test_cs_current_rises_at_every_code(dac_tables, corner):
    currents = [point.cs_a for point in dac_tables[corner]]
    assert all(high > low for low, high in zip(currents, currents[1:]))


@pytest.mark.parametrize("corner", CORNERS)
def test_cs_current_at_the_default_code_against_the_sizing(dac_tables, corner):
    found = dac_tables[corner][lna.DEFAULT_DAC_CODE].cs_a
    assert found == pytest.approx(BLOCK.cs_current_a(lna.DEFAULT_DAC_CODE), rel=CS_TOLERANCE)


@pytest.mark.parametrize("corner", CORNERS)
def test_cg_current_against_the_sizing(dac_tables, corner):
    for point in dac_tables[corner]:
        assert point.cg_a == pytest.approx(BLOCK.cg_current_a, rel=CG_TOLERANCE)


@pytest.mark.parametrize("corner", CORNERS)
def test_supply_rises_with_the_code(dac_tables, corner):
    supply = [point.supply_ma for point in dac_tables[corner]]
    assert supply[0] < supply[lna.DEFAULT_DAC_CODE] < supply[-1]


def test_dac_with_the_narrow_switch_folds_over(tmp_path):
    # the 1 um switch limits at 25 uA with its source at the replica's gate
    narrow = switch.Switch(finger_width_um=1.0, length_um=0.15, fingers=2, dummies=1)
    found = calibrate.dac_table(calibrate.standalone(
        "ss_hot", lna.netlist(lna.Lna(dac_switch=narrow)), tmp_path))
    steps = [high.cs_a - low.cs_a for low, high in zip(found, found[1:])]
    least = BLOCK.cs_current_a(1) - BLOCK.cs_current_a(0)
    assert min(steps) < 0.5 * least


def test_dac_table_fails_on_a_missing_current(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda *args, **values: "cs_0_a = 5e-05\n")
    with pytest.raises(spice.SpiceError, match="cg_0_a"):
        calibrate.dac_table(calibrate.standalone(
            "tt", (build.ROOT / "netlists" / "lna.spice").read_text(), tmp_path))


# ----------------------------------------------------------------------
# Extracted parts
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def views() -> dict[str, str]:
    sized = replace(BLOCK.core, compensation_units=SIZED_COMPENSATION_UNITS)
    items = list(BLOCK.parts().values()) + list(sized.parts().values())
    return build.extract(items, FOLDER / "cells")


def effective_ff(views: dict[str, str], folder, rows: list[str], names: list[str]) -> dict:
    """Capacitance at fop into nodes driven by 1 V of ac, at tt."""
    frequency = SPEC.fop
    control = [".control", f"ac lin 1 {frequency} {frequency}"]
    for name in names:
        control += [f"let {name}_ff = imag(-i(v{name})) / (2 * pi * {frequency}) * 1e15",
                    f"print {name}_ff"]
    deck = "\n".join(["trim bank against the sized compensation", spice.header("tt"),
                      *dict.fromkeys(views.values()), "Vdd vdd 0 dc {vdd}", *rows, *control,
                      ".endc", ".end"])
    return spice.parse(spice.run(deck, folder, "bank"), [f"{name}_ff" for name in names])


def test_fixed_compensation_and_bank_match_the_sized_core(views):
    parts = BLOCK.parts()
    sized = replace(BLOCK.core, compensation_units=SIZED_COMPENSATION_UNITS).parts()
    trim, closed = parts["trim"].cell, parts["trim_switch"].cell
    rows = ["Vbank bank 0 dc 0 ac 1", f"Xfixed bank 0 0 {parts['compensation'].cell}",
            f"Xtrim bank t0 bank t1 bank t2 0 {trim}"]
    for bit in range(lna.TRIM_BITS):
        gate = "vdd" if (lna.DEFAULT_TRIM_CODE >> bit) & 1 else "0"
        rows += [f"Xs{bit}_{index} t{bit} 0 {gate} 0 {closed}" for index in range(2 ** bit)]
    rows += ["Vsized sized 0 dc 0 ac 1", f"Xsized sized 0 0 {sized['compensation'].cell}",
             "Vunit unit 0 dc 0 ac 1", f"Xunit unit 0 0 {parts['compensation'].cell}"]
    found = effective_ff(views, FOLDER / "bank", rows, ["bank", "sized", "unit"])
    assert abs(found["bank_ff"] - found["sized_ff"]) < 0.5 * found["unit_ff"]


# ----------------------------------------------------------------------
# Block against the sympy model
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def against_model(views):
    # block on extracted parts, and the model at the block's own bias
    chosen = calibrate.standalone("tt", lna.netlist(BLOCK, views), FOLDER / "model")
    point, = calibrate.dac_table(chosen, codes=[lna.DEFAULT_DAC_CODE])
    block = calibrate.simulate("ac", chosen)
    core = replace(BLOCK.core, compensation_units=SIZED_COMPENSATION_UNITS)
    operating = sizing.core_run(core, sizing.Bias(point.cg_a, point.cs_a), SPEC, "tt",
                                FOLDER / "model", views)
    parts = sizing.characterise(core, operating, SPEC, "tt", FOLDER / "model", views)
    model = sizing.Model(parts, SPEC, compensation_on=core.compensation_on)
    return block, sizing.balance_figures(model, SPEC.fop), operating


def test_block_gain_against_the_model(against_model):
    block, model, _ = against_model
    assert block["gain_diff_db"] == pytest.approx(model["gain_diff_db"], abs=0.5)


def test_block_balance_against_the_model(against_model):
    block, model, _ = against_model
    assert block["gain_imb_db"] == pytest.approx(abs(model["gain_imb_signed_db"]), abs=0.3)
    assert block["phase_imb_deg"] == pytest.approx(model["phase_imb_deg"], abs=1.5)



def test_core_bench_supply_against_the_block(against_model):
    # the same bias in both, the block's chain in its own supply
    block, _, operating = against_model
    assert operating["supply_ma"] == pytest.approx(block["idd_ma"], abs=0.1)
